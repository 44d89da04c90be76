* hbt_case, extracted by Magic
.subckt hbt_case c b1 e1 gnd r
Xq1 c b1 e1 gnd npn13g2 nx=1
X0 c__label0xt1 r gnd rsil l=4.4u w=1u postsim=1
Rw0 c c__label0xt0 2.2
Rw1 c__label0xt0 c__label0xt1 7.2
Rw2 b1 b1__label1xt0 0.4
C0 c__label0xt0 gnd 1.2e-15
.ends hbt_case
