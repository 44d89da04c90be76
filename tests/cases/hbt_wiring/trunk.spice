* hbt_case, extracted by Magic
.subckt hbt_case c b1 e1 b2 e2 gnd
Xq1 c b1 e1 gnd npn13g2 nx=1
Xq2 c b2 e2 gnd npn13g2 nx=1
X0 c__label0xt2 gnd__label5xt0 gnd rsil l=4u w=1u postsim=1
Rw0 c c__label0xt0 2.1
Rw1 c c__label0xt1 1.4
Rw2 c__label0xt0 c__label0xt2 1.2
Rw3 b1 b1__label1xt0 0.4
C0 c__label0xt1 gnd 1.2e-15
C1 c__label0xt0 c__label0xt1 1e-16
.ends hbt_case
