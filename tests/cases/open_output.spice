* unilateral stand-in for ppa5g whose outputs reflect fully at 1 MHz
* each half: 100 ohm input, a transconductance into 50 ohm shunted by 40 nH, and 2 fF out
.subckt ppa5g inp inn outp outn vcc gnd
rinp inp gnd 100
rinn inn gnd 100
gp cp gnd inp gnd 40m
gn cn gnd inn gnd 40m
rtp cp gnd 50
rtn cn gnd 50
lsp cp gnd 40n
lsn cn gnd 40n
cop cp outp 2f
con cn outn 2f
rvcc vcc gnd 1k
.ends
