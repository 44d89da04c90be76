* stand-in for ppa5g whose p half has no value: the square root of a negative voltage, which
* ngspice refuses at every time point
.subckt ppa5g inp inn outp outn vcc gnd
rinp inp gnd 50
rinn inn gnd 50
bp yp gnd v = sqrt(v(inp) - 1)
bn yn gnd v = 2*v(inn)
rop yp outp 50
ron yn outn 50
rvcc vcc gnd 1k
.ends
