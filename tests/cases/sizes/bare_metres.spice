* fails: Xm1 w
.subckt sizes a b gnd
Xm1 a b gnd gnd sg13_lv_nmos w=10 l=0.13u ng=1 m=1
Xq1 a b gnd gnd npn13G2 Nx=1
.ends
