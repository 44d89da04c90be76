* peak stand-in for ppa5g as peaks.spice, with the pmos source and bulk at 2.0 V at the operating
* point and 1.0 V from 10 ps on, so the greatest pmos voltage (2.0 V) is found at rest alone
.subckt ppa5g inp inn outp outn vcc gnd
.param a=4 vs=1.5
rinp inp gnd 50
rinn inn gnd 50
bp yp gnd v = {vs}*tanh({a}*v(inp)/{vs})
bn yn gnd v = {vs}*tanh({a}*v(inn)/{vs})
rop yp outp 50
ron yn outn 50
rvcc vcc gnd 1k

vc1 c1 gnd dc 1.2 sin(1.2 0.3 5.5e9)
ve1 e1 gnd dc 0.2
xq1 c1 e1 e1 gnd npn13G2 Nx=1
vc2 c2 gnd dc 1.0 sin(1.0 0.1 5.5e9)
xq2 c2 gnd gnd gnd npn13G2 Nx=1

vsb sb gnd pulse(2.0 1.0 0 10p 10p 1 2)
vd1 d1 gnd dc 0 sin(0 0.5 5.5e9)
xm1 d1 gnd sb sb sg13_lv_pmos w=1u l=0.13u
vd2 d2 gnd dc 0 sin(0 0.3 5.5e9)
xm2 d2 gnd sb sb sg13_lv_pmos w=1u l=0.13u
.ends
