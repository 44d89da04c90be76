* resistive stand-in for ppa5g with light shunts, so that the common mode is the less stable one
.subckt ppa5g inp inn outp outn vcc gnd
rap inp gnd 10k
ran inn gnd 10k
rsp inp outp 30
rsn inn outn 30
rbp outp gnd 2k
rbn outn gnd 2k
rxi inp inn 600
rvcc vcc gnd 500
.ends
