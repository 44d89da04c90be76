* ppa5g quiescent supply current
* written by rocsa benches; rerun it rather than editing this deck
* model and netlist lines serve standalone runs and are replaced under sign-off
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/ppa5g.spice
.param vdd=2.5

xdut inp inn outp outn vcc 0 ppa5g
vcc vcc 0 {vdd}

* 50 ohm halves at both ports
rinp inp 0 50
rinn inn 0 50
routp outp 0 50
routn outn 0 50

.control
op
let icc_ma = -1000*i(vcc)
print icc_ma
.endc
.end
