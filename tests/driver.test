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
# so it is not run twice; twotone_fine is the twotone deck with a tighter reltol (decks.test)
foreach bench [lsearch -all -inline -not -regexp $rocsa::benches::benches {^(p1db|twotone_fine)$}] {
    test driver-bench-$bench "the $bench bench prints every figure on the driver" -body {
        set figures [rocsa::benches::run $bench $netlist [typical] [run_name $bench]]
        lsort [dict keys $figures]
    } -result [lsort [rocsa::benches::names $bench]]
}

finish
