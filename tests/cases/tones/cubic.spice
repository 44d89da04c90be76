* cubic stand-in for ppa5g: each half is y = a1*x - a3*x^3 of its input voltage, behind 50 ohm
.subckt ppa5g inp inn outp outn vcc gnd
.param a1=2 a3=40
rinp inp gnd 50
rinn inn gnd 50
bp yp gnd v = {a1}*v(inp) - {a3}*v(inp)*v(inp)*v(inp)
bn yn gnd v = {a1}*v(inn) - {a3}*v(inn)*v(inn)*v(inn)
rop yp outp 50
ron yn outn 50
rvcc vcc gnd 1k
.ends
