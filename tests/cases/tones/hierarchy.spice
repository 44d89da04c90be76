* hierarchical stand-in for ppa5g, for netlist reading alone: a stage cell that holds a bias cell,
* kit devices at each level and passives beside them
.subckt ppa5g inp inn outp outn vcc gnd
xstage inp outp vcc gnd mid stage
xq9 outn mid gnd gnd npn13G2 Nx=2
xr1 inn gnd gnd rsil w=0.5e-6 l=1e-6
rmid mid gnd 1k
.ends

.subckt stage in out supply ground tap
xbias supply ground pg bias
xq1 out in ground ground npn13G2 Nx=1
xm1 tap pg supply supply sg13_lv_pmos w=1u l=0.13u
xc1 out tap cap_cmim w=10e-6 l=10e-6
.ends

.subckt bias top bottom gate
xm2 gate gate bottom bottom sg13_lv_nmos w=1u l=0.13u
xm3 gate inner top top sg13_lv_pmos
+ w=2u l=0.13u
rinner inner bottom 1k
.ends
