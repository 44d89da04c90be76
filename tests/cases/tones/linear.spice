* linear stand-in for ppa5g: each half is y = a1*x of its input voltage, behind 50 ohm, so nothing
* compresses and no IM3 product is made
.subckt ppa5g inp inn outp outn vcc gnd
.param a1=2
rinp inp gnd 50
rinn inn gnd 50
bp yp gnd v = {a1}*v(inp)
bn yn gnd v = {a1}*v(inn)
rop yp outp 50
ron yn outn 50
rvcc vcc gnd 1k
.ends
