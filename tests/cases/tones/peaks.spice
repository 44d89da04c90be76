* peak stand-in for ppa5g: the tanh stage beside two npn13G2 and two sg13_lv_pmos whose terminals
* are held by ideal sources; xq1 and xm1 see the greater voltages (vce 1.3 V, |vds| 1.5 V)
.subckt ppa5g inp inn outp outn vcc gnd
.param a=4 vs=1.5
rinp inp gnd 50
rinn inn gnd 50
bp yp gnd v = {vs}*tanh({a}*v(inp)/{vs})
bn yn gnd v = {vs}*tanh({a}*v(inn)/{vs})
rop yp outp 50
ron yn outn 50
rvcc vcc gnd 1k

* hbts: collector 1.2 + 0.3 V over an emitter at 0.2 V, and 1.0 + 0.1 V over ground
vc1 c1 gnd dc 1.2 sin(1.2 0.3 5.5e9)
ve1 e1 gnd dc 0.2
xq1 c1 e1 e1 gnd npn13G2 Nx=1
vc2 c2 gnd dc 1.0 sin(1.0 0.1 5.5e9)
xq2 c2 gnd gnd gnd npn13G2 Nx=1

* pmos: drains swing 0.5 V and 0.3 V about ground under source and bulk at 1.0 V
vsb sb gnd dc 1.0
vd1 d1 gnd dc 0 sin(0 0.5 5.5e9)
xm1 d1 gnd sb sb sg13_lv_pmos w=1u l=0.13u
vd2 d2 gnd dc 0 sin(0 0.3 5.5e9)
xm2 d2 gnd sb sb sg13_lv_pmos w=1u l=0.13u
.ends
