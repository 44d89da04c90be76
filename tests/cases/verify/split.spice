** the top of small.spice, with its bias cell in small_bias.spice beside it
.subckt ppa5g inp inn outp outn vcc gnd
Xqa_1 c1 b1 e1 gnd npn13G2 Nx=1
Xra_1 e1 gnd gnd rsil w=1u l=4u m=1 b=0
Xrl vcc c1 gnd rppd w=2u l=2u m=1 b=0
Xxbias vcc gnd b1 small_bias
.ends
