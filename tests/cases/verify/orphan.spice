** a top cell whose bias cell is neither in the file nor beside it
.subckt ppa5g inp inn outp outn vcc gnd
Xqa_1 c1 b1 e1 gnd npn13G2 Nx=1
Xxbias vcc gnd b1 lost_bias
.ends
