* weak_p.spice with its halves exchanged: outn is the weaker output and lags outp
.subckt ppa5g inp inn outp outn vcc gnd
rap inp gnd 300
ran inn gnd 300
rsp inp outp 20
rsn inn outn 40
rbp outp gnd 200
rbn outn gnd 200
cbn outn gnd 0.2p
rvcc vcc gnd 1k
.ends
