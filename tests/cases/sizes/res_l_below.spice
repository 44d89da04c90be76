* fails: Xr1 l
.subckt sizes a b gnd
Xr1 a b gnd rsil w=1u l=99.9n m=1 b=0
Xq1 a b gnd gnd npn13G2 Nx=1
.ends
