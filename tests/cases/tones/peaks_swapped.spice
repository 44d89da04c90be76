* peak stand-in for ppa5g as peaks.spice, with the held waveforms exchanged so that xq2 and xm2
* see the greater voltages (vce 1.3 V, |vds| 1.5 V)
.subckt ppa5g inp inn outp outn vcc gnd
.param a=4 vs=1.5
rinp inp gnd 50
rinn inn gnd 50
bp yp gnd v = {vs}*tanh({a}*v(inp)/{vs})
bn yn gnd v = {vs}*tanh({a}*v(inn)/{vs})
rop yp outp 50
ron yn outn 50
rvcc vcc gnd 1k

* hbts: collector 1.0 + 0.1 V over ground, and 1.2 + 0.3 V over an emitter at 0.2 V
vc1 c1 gnd dc 1.0 sin(1.0 0.1 5.5e9)
xq1 c1 gnd gnd gnd npn13G2 Nx=1
vc2 c2 gnd dc 1.2 sin(1.2 0.3 5.5e9)
ve2 e2 gnd dc 0.2
xq2 c2 e2 e2 gnd npn13G2 Nx=1

* pmos: drains swing 0.3 V and 0.5 V about ground under source and bulk at 1.0 V
vsb sb gnd dc 1.0
vd1 d1 gnd dc 0 sin(0 0.3 5.5e9)
xm1 d1 gnd sb sb sg13_lv_pmos w=1u l=0.13u
vd2 d2 gnd dc 0 sin(0 0.5 5.5e9)
xm2 d2 gnd sb sb sg13_lv_pmos w=1u l=0.13u
.ends
