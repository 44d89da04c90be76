* tanh stand-in for ppa5g: each half is y = vs*tanh(a*x/vs) of its input voltage, behind 50 ohm
.subckt ppa5g inp inn outp outn vcc gnd
.param a=4 vs=1.5
rinp inp gnd 50
rinn inn gnd 50
bp yp gnd v = {vs}*tanh({a}*v(inp)/{vs})
bn yn gnd v = {vs}*tanh({a}*v(inn)/{vs})
rop yp outp 50
ron yn outn 50
rvcc vcc gnd 1k
.ends
