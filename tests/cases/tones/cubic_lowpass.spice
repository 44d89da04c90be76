* cubic stand-in for ppa5g with a shunt capacitor at each output, so the IM3 product below the
* tones is the larger one
.subckt ppa5g inp inn outp outn vcc gnd
.param a1=2 a3=40 c=5p
rinp inp gnd 50
rinn inn gnd 50
bp yp gnd v = {a1}*v(inp) - {a3}*v(inp)*v(inp)*v(inp)
bn yn gnd v = {a1}*v(inn) - {a3}*v(inn)*v(inn)*v(inn)
rop yp outp 50
ron yn outn 50
cop outp gnd {c}
con outn gnd {c}
rvcc vcc gnd 1k
.ends
