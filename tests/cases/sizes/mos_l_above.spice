* fails: Xm1 l
.subckt sizes a b gnd
Xm1 a b gnd gnd sg13_lv_pmos w=1u l=1.0001m ng=1 m=1
Xq1 a b gnd gnd npn13G2 Nx=1
.ends
