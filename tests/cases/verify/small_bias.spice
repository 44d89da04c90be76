** the bias cell of split.spice, netlisted on its own
.subckt small_bias vcc gnd out
Xqm_1 vcc mid out gnd npn13G2 Nx=1
Xqm_2 mid mid gnd gnd npn13G2 Nx=1
Xqs mid mid gnd gnd npn13G2 Nx=1
Xrm vcc mid gnd rhigh w=0.5u l=20u m=1 b=0
.ends
