source [file join [file dirname [file normalize [info script]]] common.tcl]

proc gds_of {tree cell} {
    return [file join $tree build gds $cell.gds]
}

# a GDS stream names its cells in plain bytes
proc holds_cell {path cell} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return [expr {[string first $cell $data] >= 0}]
}

test layout-writes {rocsa layout writes both cells' GDS, each holding its own top cell} -body {
    set tree [layout_tree writes]
    set run [rocsa_in $tree {} layout]
    list [dict get $run status] \
        [holds_cell [gds_of $tree ppa5g] ppa5g] [holds_cell [gds_of $tree ppa5g] ppa_bias] \
        [holds_cell [gds_of $tree ppa_bias] ppa_bias] [holds_cell [gds_of $tree ppa_bias] npn13G2]
} -result {0 1 1 1 1}

test layout-no-magic {rocsa layout without magic on the PATH fails and names it} -body {
    without_tools {error_of {rocsa::layout::main}}
} -result {magic is not on the PATH}

test layout-script-error {an error in a cell script fails the step, with its message, and leaves no GDS} -body {
    set tree [layout_tree script_error]
    rocsa::write_text [file join $tree layout ppa5g.tcl] "error \"no room for the loads\"\n"
    set run [rocsa_in $tree {} layout]
    list [dict get $run status] [string match "*no room for the loads*" [dict get $run stderr]] \
        [file exists [gds_of $tree ppa5g]]
} -result {1 1 0}

test layout-script-missing {a missing cell script fails the step} -body {
    set tree [layout_tree script_missing]
    file delete [file join $tree layout ppa_bias.tcl]
    dict get [rocsa_in $tree {} layout] status
} -result 1

test layout-garbled-sizing {a garbled sizing fails before Magic runs} -body {
    set tree [layout_tree garbled]
    set path [file join $tree design ppa5g sizing.tcl]
    set text [rocsa::read_text $path]
    regsub -line {^set input_units .*$} $text {set input_units 0x12} text
    rocsa::write_text $path $text
    set run [rocsa_in $tree {} layout]
    list [dict get $run status] [string match "*input_units*" [dict get $run stderr]] \
        [file exists [file join $tree build gds magic.log]]
} -result {1 1 0}

# rocsa wiring in a tree with the layout and the schematic netlists, as make leaves them
proc wired_tree {name} {
    set tree [layout_tree $name]
    file mkdir [file join $tree build]
    file copy [file join $::project build netlist] [file join $tree build netlist]
    return $tree
}

# live npn13G2 lines whose collector, base or emitter is not a node of its own, and wiring
# resistors whose ends lie on two nets; a dummy has every terminal on one node
proc wiring_faults {path} {
    set faults {}
    foreach line [split [rocsa::read_text $path] \n] {
        set words [split [regsub -all {\s+} [string trim $line] " "] " "]
        if {[string match -nocase "x*" [lindex $words 0]] && [lindex $words 5] eq "npn13g2"
            && [llength [lsort -unique [lrange $words 1 3]]] > 1} {
            foreach node [lrange $words 1 3] {
                if {![string match "*__x*" $node]} {
                    lappend faults "[lindex $words 0] $node"
                }
            }
        }
        if {[string match "Rhw*" [lindex $words 0]]} {
            set a [lindex [split [string map {__ \x01} [lindex $words 1]] \x01] 0]
            set b [lindex [split [string map {__ \x01} [lindex $words 2]] \x01] 0]
            if {$a ne $b} {
                lappend faults "[lindex $words 0] $a $b"
            }
        }
    }
    return $faults
}

test wiring-writes {rocsa wiring gives every live HBT terminal a node of its own, and no wiring resistor joins two nets} -body {
    set tree [wired_tree wiring_writes]
    set layout [rocsa_in $tree {} layout]
    set run [rocsa_in $tree {} wiring]
    set netlist [file join $tree build wired ppa5g.spice]
    set faults [wiring_faults $netlist]
    set dummies [llength [regexp -all -inline -line {^X\S+ gnd gnd gnd gnd npn13g2} [rocsa::read_text $netlist]]]
    list [dict get $layout status] [dict get $run status] [string match "*largest E wiring*" [dict get $run stdout]] \
        [llength $faults] [lrange $faults 0 3] [expr {$dummies > 0}] \
        [file exists [file join $tree build wired ppa5g.tsv]]
} -result {0 0 1 0 {} 1 1}

test wiring-no-signoff {rocsa wiring without signoff on the PATH fails and names it} -body {
    without_tools {error_of {rocsa::layout::wiring}}
} -result {signoff is not on the PATH}

test wiring-no-gds {rocsa wiring before rocsa layout fails} -body {
    set tree [wired_tree wiring_no_gds]
    set run [rocsa_in $tree {} wiring]
    list [dict get $run status] [string match "*run rocsa layout first*" [dict get $run stderr]]
} -result {1 1}

test wiring-faults-found {the netlist check finds an HBT left at its net's root and a resistor across two nets} -body {
    set path [file join [scratch wiring_faults] bad.spice]
    rocsa::write_text $path "Xq1 mid_p b_p__xq1_b e1__xq1_e gnd npn13g2 nx=1\nXq2 gnd gnd gnd gnd npn13g2 nx=1\nRhw0 b_p__xq1_b vb1__label3xt0 2.5\nRhw1 b_p__xq1_b b_p 2.5\n"
    wiring_faults $path
} -result {{Xq1 mid_p} {Rhw0 b_p vb1}}

finish
