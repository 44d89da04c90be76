** a two-level cell for the verify mapping: units listed out of order at the top, in order below
.subckt ppa5g inp inn outp outn vcc gnd
Xqa_2 c1 b1 e2 gnd npn13G2 Nx=1
Xra_2 e2 gnd gnd rsil w=1u l=4u m=1 b=0
Xqa_1 c1 b1 e1 gnd npn13G2 Nx=1
Xra_1 e1 gnd gnd rsil w=1u l=4u m=1 b=0
Xrl vcc c1 gnd rppd w=2u l=2u m=1 b=0
Xmp_1 c1 b1 vcc vcc sg13_lv_pmos w=10u l=1u ng=1 m=1
Xxbias vcc gnd b1 small_bias
.ends

.subckt small_bias vcc gnd out
Xqm_1 vcc mid out gnd npn13G2 Nx=1
Xqm_2 mid mid gnd gnd npn13G2 Nx=1
Xqs mid mid gnd gnd npn13G2 Nx=1
Xrm vcc mid gnd rhigh w=0.5u l=20u m=1 b=0
.ends
