* resistive stand-in for ppa5g: a pi pad in each half, with resistors across the inputs and outputs
* that load the differential mode alone; vcc draws through rvcc
.subckt ppa5g inp inn outp outn vcc gnd
rap inp gnd 300
ran inn gnd 300
rsp inp outp 20
rsn inn outn 20
rbp outp gnd 200
rbn outn gnd 200
rxi inp inn 100
rxo outp outn 60
rvcc vcc gnd 1k
.ends
