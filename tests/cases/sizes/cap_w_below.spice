* fails: Xc1 w
.subckt sizes a b gnd
Xc1 a gnd cap_cmim w=0.0999u l=5u m=1
Xq1 a b gnd gnd npn13G2 Nx=1
.ends
