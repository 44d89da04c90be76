source [file join [file dirname [file normalize [info script]]] common.tcl]

# a tree copy with the layout scripts, so that the GDS lands in the copy's build/
proc layout_tree {name} {
    set tree [tree_copy $name]
    file copy [file join $::project layout] [file join $tree layout]
    return $tree
}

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

finish
