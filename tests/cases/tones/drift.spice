* tanh stand-in for ppa5g whose supply current never settles: vcc draws 1 mA that rises by
* 1 mA every nanosecond of each transient
.subckt ppa5g inp inn outp outn vcc gnd
.param a=4 vs=1.5
rinp inp gnd 50
rinn inn gnd 50
bp yp gnd v = {vs}*tanh({a}*v(inp)/{vs})
bn yn gnd v = {vs}*tanh({a}*v(inn)/{vs})
rop yp outp 50
ron yn outn 50
bcc vcc gnd i = 1m*(1 + time/1n)
.ends
