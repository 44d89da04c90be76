* tanh stand-in for ppa5g whose supply current ramps by k per second from 1 mA in every transient,
* so the change between two windows is known in closed form
.subckt ppa5g inp inn outp outn vcc gnd
.param a=4 vs=1.5 k=0
rinp inp gnd 50
rinn inn gnd 50
bp yp gnd v = {vs}*tanh({a}*v(inp)/{vs})
bn yn gnd v = {vs}*tanh({a}*v(inn)/{vs})
rop yp outp 50
ron yn outn 50
bcc vcc gnd i = 1m*(1 + {k}*time)
.ends
