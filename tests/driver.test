source [file join [file dirname [file normalize [info script]]] common.tcl]

# the schematic step in a copy of the tree, and the benches on the netlist it leaves
set tree [tree_copy driver]
set schematic [rocsa_in $tree {} schematic]
set netlist [file join $tree build netlist ppa5g.spice]

test driver-schematic {rocsa schematic writes and checks both cells} -body {
    list [dict get $schematic status] [regexp -all -line {^(ppa5g|ppa_bias)\s+\d+ devices: } [dict get $schematic stdout]]
} -result {0 2}

test driver-netlist-hierarchy {the driver's netlist holds ppa_bias as a subcircuit of its own} -body {
    set blocks [rocsa::schematic::parse $netlist]
    lsort [dict keys $blocks]
} -result {ppa5g ppa_bias}

# the p1db bench prints every figure on the same netlist in verify.test, which needs its OP1dB,
# so it is not run twice
foreach bench [lsearch -all -inline -not -exact $rocsa::benches::benches p1db] {
    test driver-bench-$bench "the $bench bench prints every figure on the driver" -body {
        set figures [rocsa::benches::run $bench $netlist [typical] [run_name $bench]]
        lsort [dict keys $figures]
    } -result [lsort [rocsa::benches::names $bench]]
}

test driver-nodeset {every deck starts the bias core and both bias nodes from the sizing's values at typical} -body {
    set prediction [rocsa::verify::read_prediction [rocsa::path design ppa5g prediction.tsv]]
    set expected [join [lmap {node spice} {vb1 xdut.vb1 vb2 xdut.vb2 xbias.pg xdut.xxbias.pg xbias.nb xdut.xxbias.nb} {
        format "v(%s)=%s" $spice [dict get $prediction typical node:$node]
    }]]
    lmap bench $rocsa::benches::benches {
        set deck [rocsa::benches::deck $bench [rocsa::benches::setup [typical] $netlist]]
        expr {[regexp -line -inline {^\.nodeset .*$} $deck] eq [list ".nodeset $expected"]}
    }
} -result {1 1 1 1}

test driver-nodeset-unpredicted {a bias node that the prediction lacks fails the deck} -body {
    set saved $rocsa::benches::prediction
    set rocsa::benches::prediction [list [file join $cases verify good.tsv]]
    set message [error_of {rocsa::benches::deck dc [rocsa::benches::setup [typical] $netlist]}]
    set rocsa::benches::prediction $saved
    set message
} -result {the prediction holds no typical node:xbias.pg for the bench's .nodeset}

finish
