* stand-in for ppa5g whose n half transmits nothing: outn is exactly zero under any drive
.subckt ppa5g inp inn outp outn vcc gnd
rap inp gnd 300
rsp inp outp 20
rbp outp gnd 200
ran inn gnd 100
rbn outn gnd 100
rvcc vcc gnd 1k
.ends
