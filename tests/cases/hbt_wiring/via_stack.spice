* hbt_case, extracted by Magic
.subckt hbt_case c b1 e1 gnd
Xq1 c b1 e1 gnd npn13g2 nx=1
X0 c__label0xt1 gnd cap_cmim w=5u l=5u
Rw0 c c__label0xt0 0.8
Rw1 c__label0xt0 c__label0xt1 0.3
.ends hbt_case
