* unilateral stand-in for ppa5g whose inputs and outputs both reflect fully at 1 MHz
* each half: 2 fF in, 100 ohm shunted by 40 nH, a transconductance into 50 ohm shunted by 40 nH, and 2 fF out
.subckt ppa5g inp inn outp outn vcc gnd
cip inp bp 2f
cin inn bn 2f
rbp bp gnd 100
rbn bn gnd 100
lbp bp gnd 40n
lbn bn gnd 40n
gp cp gnd bp gnd 40m
gn cn gnd bn gnd 40m
rtp cp gnd 50
rtn cn gnd 50
lsp cp gnd 40n
lsn cn gnd 40n
cop cp outp 2f
con cn outn 2f
rvcc vcc gnd 1k
.ends
