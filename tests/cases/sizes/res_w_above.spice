* fails: Xr1 w
.subckt sizes a b gnd
Xr1 a b gnd rppd w=1000.1u l=1u m=1 b=0
Xq1 a b gnd gnd npn13G2 Nx=1
.ends
