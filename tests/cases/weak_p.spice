* stand-in for ppa5g with unequal halves: the p half has the larger series resistor and a shunt
* capacitor at its output, so that outp is the weaker output and lags outn
.subckt ppa5g inp inn outp outn vcc gnd
rap inp gnd 300
ran inn gnd 300
rsp inp outp 40
rsn inn outn 20
rbp outp gnd 200
rbn outn gnd 200
cbp outp gnd 0.2p
rvcc vcc gnd 1k
.ends
