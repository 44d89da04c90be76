* attenuator.spice with its input and output sides exchanged
.subckt ppa5g inp inn outp outn vcc gnd
rap inp gnd 200
ran inn gnd 200
rsp inp outp 20
rsn inn outn 20
rbp outp gnd 300
rbn outn gnd 300
rxi inp inn 60
rxo outp outn 100
rvcc vcc gnd 1k
.ends
