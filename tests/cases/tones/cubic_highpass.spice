* cubic stand-in for ppa5g with a series capacitor in each output, so the IM3 product above the
* tones is the larger one
.subckt ppa5g inp inn outp outn vcc gnd
.param a1=2 a3=40 c=0.1p
rinp inp gnd 50
rinn inn gnd 50
bp yp gnd v = {a1}*v(inp) - {a3}*v(inp)*v(inp)*v(inp)
bn yn gnd v = {a1}*v(inn) - {a3}*v(inn)*v(inn)*v(inn)
rop yp ycp 50
ron yn ycn 50
cop ycp outp {c}
con ycn outn {c}
rvcc vcc gnd 1k
.ends
