* fails: Xc1 l
.subckt sizes a b gnd
Xc1 a gnd cap_cmim w=5u l=1.0001m m=1
Xq1 a b gnd gnd npn13G2 Nx=1
.ends
