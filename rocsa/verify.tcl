namespace eval rocsa::verify {
    variable prediction design/ppa5g/prediction.tsv
    variable netlist build/netlist/ppa5g.spice
    variable table build/verify/verify.tsv
    variable cell ppa5g

    # testbench nets on the ports of the cell, in port order, and the ports that see 50 ohm
    variable bench_nets {inp inn outp outn vcc 0}
    variable terminated {inp inn outp outn}

    variable extracted build/signoff/ppa5g/netlists/ppa5g.spice

    variable gain_limit 1.5
    variable op1db_limit 2.0
    variable bias_limit 0.020
    variable pending signoff/pending
    variable op1db_row rocsa:predict:op1db
    # a row of the locked pending list: a bias node that moves past the limit is a fault of the layout
    variable bias_row rocsa:layout
    variable header {corner figure value}
    variable columns {corner item predicted simulated difference}
}

# prediction file

# node, hbt or plain for a figure name of the prediction, empty when it is none of these
proc rocsa::verify::figure_kind {figure} {
    set path {[A-Za-z0-9_]+(?:\.[A-Za-z0-9_]+)*}
    if {[regexp "^node:$path\$" $figure]} {
        return node
    }
    if {[regexp "^hbt:$path:(?:vbe|vce|vbc)\$" $figure]} {
        return hbt
    }
    if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $figure]} {
        return plain
    }
    return ""
}

# a dict of corner, figure and value
proc rocsa::verify::read_prediction {path} {
    variable header
    set text [rocsa::read_text $path]
    set result [dict create]
    set seen [dict create]
    set header_found 0
    set count ""
    set count_line 0
    set rows 0
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {$count ne ""} {
            rocsa::fail "$path:$number: text after the closing row count"
        }
        if {[regexp {^#\s*rows\M(.*)$} $line -> count]} {
            set count [string trim $count]
            if {![regexp {^[0-9]+$} $count]} {
                rocsa::fail "$path:$number: garbled row count '$line'"
            }
            set count_line $number
            continue
        }
        if {[string match #* $line]} {
            continue
        }
        if {!$header_found} {
            if {$line ne [join $header \t]} {
                rocsa::fail "$path:$number: expected the header '[join $header]' (tab separated), found '$line'"
            }
            set header_found 1
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != 3} {
            rocsa::fail "$path:$number: garbled line '$line', expected corner, figure and value separated by tabs"
        }
        lassign $fields corner figure value
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $corner]} {
            rocsa::fail "$path:$number: garbled corner '$corner'"
        }
        if {[figure_kind $figure] eq ""} {
            rocsa::fail "$path:$number: garbled figure '$figure'"
        }
        if {![rocsa::decimal $value]} {
            rocsa::fail "$path:$number: $corner $figure '$value' is not a number"
        }
        if {[dict exists $seen $corner $figure]} {
            rocsa::fail "$path:$number: $corner $figure is given again, first on line [dict get $seen $corner $figure]"
        }
        dict set seen $corner $figure $number
        dict set result $corner $figure $value
        incr rows
    }
    if {!$header_found} {
        rocsa::fail "$path:$number: no header line"
    }
    if {$count eq ""} {
        rocsa::fail "$path:$number: the last line is not the row count, so the file may be cut short"
    }
    if {$count != $rows} {
        rocsa::fail "$path:$count_line: the closing line counts $count rows, the file holds $rows"
    }
    if {$rows == 0} {
        rocsa::fail "$path:$count_line: no rows"
    }
    return $result
}

# gain judge

proc rocsa::verify::judge_gain {predicted simulated {limit ""}} {
    variable gain_limit
    if {$limit eq ""} {
        set limit $gain_limit
    }
    foreach {name value} [list "predicted gain" $predicted "ngspice gain" $simulated "gain limit" $limit] {
        if {![rocsa::decimal $value]} {
            rocsa::fail "$name '$value' is not a number"
        }
    }
    if {abs($predicted - $simulated) <= $limit} {
        return met
    }
    return miss
}

# the OP1dB prediction is held to the pending list: a miss must stand on it, a met one must not
proc rocsa::verify::judge_op1db {predicted simulated pending_text {limit ""}} {
    variable op1db_limit
    variable op1db_row
    if {$limit eq ""} {
        set limit $op1db_limit
    }
    set verdict [judge_gain $predicted $simulated $limit]
    set listed [pending_listed $pending_text $op1db_row]
    if {$verdict eq "met" && $listed} {
        rocsa::fail "OP1dB prediction is met, so $op1db_row must come off the pending list"
    }
    if {$verdict eq "miss" && !$listed} {
        rocsa::fail "OP1dB prediction misses by more than $limit dB and $op1db_row is not on the pending list"
    }
    return $verdict
}

proc rocsa::verify::pending_listed {pending_text row} {
    foreach line [split $pending_text \n] {
        if {[lindex [regexp -inline {^\S+} $line] 0] eq $row} {
            return 1
        }
    }
    return 0
}

# the bias nodes after extraction against the schematic's: "met" within the limit, "miss"
# past it; a miss must stand on the pending list and a met figure must not
proc rocsa::verify::judge_bias {difference pending_text {limit ""}} {
    variable bias_limit
    variable bias_row
    if {$limit eq ""} {
        set limit $bias_limit
    }
    if {![rocsa::decimal $difference]} {
        rocsa::fail "the bias node difference '$difference' is not a number"
    }
    set verdict [expr {abs($difference) <= $limit ? "met" : "miss"}]
    set listed [pending_listed $pending_text $bias_row]
    if {$verdict eq "met" && $listed} {
        rocsa::fail "the extracted bias nodes are within [format %.0f [expr {1e3 * $limit}]] mV and $bias_row is still on the pending list"
    }
    if {$verdict eq "miss" && !$listed} {
        rocsa::fail [format "an extracted bias node is %.1f mV from the schematic, past %.0f mV, and %s is not on the pending list" \
            [expr {1e3 * $difference}] [expr {1e3 * $limit}] $bias_row]
    }
    return $verdict
}

# bias nodes are the input and cascode bases and the bias cell's own nets
proc rocsa::verify::bias_node {node} {
    return [expr {$node in {vb1 vb2} || [string match xbias.* $node]}]
}

# the largest difference of extracted minus schematic, over every row or over the bias nodes
proc rocsa::verify::largest {rows {bias_only 0}} {
    set best ""
    foreach row $rows {
        set node [dict get $row node]
        if {$bias_only && ![bias_node $node]} {
            continue
        }
        set difference [dict get $row difference]
        if {![rocsa::decimal $difference]} {
            rocsa::fail "garbled difference '$difference' at node $node"
        }
        if {$best eq "" || abs($difference) > abs([dict get $best difference])} {
            set best $row
        }
    }
    if {$best eq ""} {
        rocsa::fail "no node to compare between the extracted and the schematic netlist"
    }
    return $best
}

# netlist mapping

# pin positions of collector, base and emitter on the kit's npn13G2
proc rocsa::verify::hbt_pins {} {
    variable hbt_pins
    if {[info exists hbt_pins]} {
        return $hbt_pins
    }
    set path [rocsa::kit_file libs.tech ngspice models sg13g2_hbt_mod.lib]
    if {![regexp -line -nocase {^\.subckt\s+npn13G2\s+(.*)$} [rocsa::read_text $path] -> pins]} {
        rocsa::fail "$path: no npn13G2 subcircuit"
    }
    set pins [string tolower [regexp -all -inline {\S+} $pins]]
    set result [dict create]
    foreach pin {c b e} {
        set position [lsearch -exact $pins $pin]
        if {$position < 0} {
            rocsa::fail "$path: npn13G2 has no pin $pin"
        }
        dict set result $pin $position
    }
    set hbt_pins $result
    return $result
}

# ports and devices of every subcircuit, all names in lower case as ngspice has them. A cell that
# the netlist uses without defining it is read from CELL.spice beside it, if there is one.
proc rocsa::verify::load {netlist} {
    set blocks [dict create]
    set files [list $netlist]
    set read {}
    while {[llength $files] > 0} {
        set files [lassign $files path]
        lappend read $path
        dict for {cell block} [rocsa::schematic::parse $path] {
            set devices [dict create]
            foreach device [dict get $block devices] {
                dict set devices [string tolower [dict get $device name]] [dict create \
                    kind [string tolower [dict get $device kind]] \
                    nets [string tolower [dict get $device nets]]]
            }
            dict set blocks [string tolower $cell] [dict create \
                ports [string tolower [dict get $block ports]] devices $devices]
        }
        dict for {cell block} $blocks {
            dict for {name device} [dict get $block devices] {
                set kind [dict get $device kind]
                set beside [file join [file dirname $netlist] $kind.spice]
                if {![dict exists $blocks $kind] && [file isfile $beside] && $beside ni [concat $read $files]} {
                    lappend files $beside
                }
            }
        }
    }
    return $blocks
}

proc rocsa::verify::definition {blocks netlist cell} {
    if {![dict exists $blocks $cell]} {
        rocsa::fail "$netlist: subcircuit $cell is neither in it nor in $cell.spice beside it"
    }
    return [dict get $blocks $cell]
}

# the instances on a dotted path from the top cell (xbias for the bias cell), each with its
# cell, its ngspice name and its ports wired to the nets one level up
proc rocsa::verify::levels {blocks netlist instances} {
    variable cell
    variable bench_nets
    set top [definition $blocks $netlist $cell]
    set ports [dict get $top ports]
    if {[llength $ports] != [llength $bench_nets]} {
        rocsa::fail "$netlist: $cell has [llength $ports] ports, the testbench wires [llength $bench_nets]"
    }
    set levels [list [dict create cell $cell instance xdut wiring [wiring $ports $bench_nets]]]
    set current $cell
    foreach name $instances {
        # the schematic puts an X before every instance name
        set instance x[string tolower $name]
        set devices [dict get [definition $blocks $netlist $current] devices]
        if {![dict exists $devices $instance]} {
            rocsa::fail "$netlist: no instance $instance (for $name) in $current"
        }
        set device [dict get $devices $instance]
        set child [dict get $device kind]
        set ports [dict get [definition $blocks $netlist $child] ports]
        if {[llength $ports] != [llength [dict get $device nets]]} {
            rocsa::fail "$netlist: $instance in $current wires [llength [dict get $device nets]] nets to the [llength $ports] ports of $child"
        }
        lappend levels [dict create cell $child instance $instance wiring [wiring $ports [dict get $device nets]]]
        set current $child
    }
    return $levels
}

proc rocsa::verify::wiring {ports nets} {
    set result [dict create]
    foreach port $ports net $nets {
        dict set result $port $net
    }
    return $result
}

# ngspice name of a net of the innermost level; a port takes the net it is wired to one level
# up, so a net that reaches the testbench ends as a plain name, and ground as 0
proc rocsa::verify::spice_node {levels net} {
    set net [string tolower $net]
    for {set depth [expr {[llength $levels] - 1}]} {$depth >= 0} {incr depth -1} {
        set wiring [dict get [lindex $levels $depth] wiring]
        if {![dict exists $wiring $net]} {
            set names [lmap level [lrange $levels 0 $depth] {dict get $level instance}]
            return [join [concat $names [list $net]] .]
        }
        set net [dict get $wiring $net]
    }
    return $net
}

proc rocsa::verify::nets_of {block} {
    set nets [dict get $block ports]
    dict for {name device} [dict get $block devices] {
        lappend nets {*}[dict get $device nets]
    }
    return [lsort -unique $nets]
}

# ngspice node of a predicted node (vb1, xbias.nb)
proc rocsa::verify::node_of {blocks netlist name} {
    set parts [split [string tolower $name] .]
    set levels [levels $blocks $netlist [lrange $parts 0 end-1]]
    set net [lindex $parts end]
    set block [definition $blocks $netlist [dict get [lindex $levels end] cell]]
    if {$net ni [nets_of $block]} {
        rocsa::fail "$netlist: no net $net in [dict get [lindex $levels end] cell] (for node $name)"
    }
    return [spice_node $levels $net]
}

# first unit of an HBT group (qin_p, xbias.qb) and the ngspice nodes of its collector, base and
# emitter; units are XNAME_1, XNAME_2 and so on, or a single XNAME
proc rocsa::verify::unit_of {blocks netlist group} {
    set parts [split [string tolower $group] .]
    set levels [levels $blocks $netlist [lrange $parts 0 end-1]]
    set base [lindex $parts end]
    set cell [dict get [lindex $levels end] cell]
    set units {}
    set single ""
    dict for {name device} [dict get [definition $blocks $netlist $cell] devices] {
        if {[dict get $device kind] ne "npn13g2"} {
            continue
        }
        if {$name eq "x$base"} {
            set single $name
        } elseif {[regexp "^x${base}_(\[0-9\]+)\$" $name -> index]} {
            lappend units [list [scan $index %d] $name]
        }
    }
    if {$single ne "" && [llength $units] > 0} {
        rocsa::fail "$netlist: group $group is both a single x$base and units x${base}_N in $cell"
    }
    if {$single eq "" && [llength $units] == 0} {
        rocsa::fail "$netlist: no npn13G2 group $group in $cell"
    }
    set unit [expr {$single ne "" ? $single : [lindex [lsort -integer -index 0 $units] 0 1]}]
    set nets [dict get [dict get [definition $blocks $netlist $cell] devices] $unit nets]
    set result [dict create unit $unit]
    dict for {pin position} [hbt_pins] {
        if {$position >= [llength $nets]} {
            rocsa::fail "$netlist: $unit in $cell has no pin $pin"
        }
        dict set result $pin [spice_node $levels [lindex $nets $position]]
    }
    return $result
}

proc rocsa::verify::hbt_unit {netlist group} {
    return [unit_of [load $netlist] $netlist $group]
}

proc rocsa::verify::node {netlist name} {
    return [node_of [load $netlist] $netlist $name]
}

# operating point run

proc rocsa::verify::voltage {node} {
    if {$node eq "0"} {
        return 0
    }
    return v($node)
}

# figure, vector name and ngspice expression of every node and HBT voltage asked for
proc rocsa::verify::probes {netlist nodes hbts} {
    set blocks [load $netlist]
    set probes {}
    foreach name $nodes {
        lappend probes node:$name [voltage [node_of $blocks $netlist $name]]
    }
    foreach group $hbts {
        set unit [unit_of $blocks $netlist $group]
        foreach {figure plus minus} {vbe b e vce c e vbc b c} {
            lappend probes hbt:$group:$figure \
                "[voltage [dict get $unit $plus]] - [voltage [dict get $unit $minus]]"
        }
    }
    set result {}
    set vectors [dict create]
    foreach {figure expression} $probes {
        if {[figure_kind $figure] eq ""} {
            rocsa::fail "garbled figure '$figure'"
        }
        set vector [regsub -all {[^a-z0-9_]} [string tolower $figure] _]
        if {[dict exists $vectors $vector]} {
            rocsa::fail "figures $figure and [dict get $vectors $vector] would print under one name, $vector"
        }
        dict set vectors $vector $figure
        lappend result [list $figure $vector $expression]
    }
    return $result
}

proc rocsa::verify::deck {corner netlist probes} {
    variable cell
    variable bench_nets
    variable terminated
    set setup [rocsa::benches::setup $corner $netlist]
    set lines [list "* $cell operating point at [dict get $corner name]"]
    lappend lines "* written by rocsa verify; rerun it rather than editing this deck"
    lappend lines {*}[dict get $setup libs]
    lappend lines ".include [dict get $setup netlist]" ".temp [dict get $setup temp]" ""
    lappend lines "xdut [join $bench_nets] $cell" "vcc vcc 0 [dict get $setup vdd]" ""
    foreach port $terminated {
        lappend lines "r$port $port 0 50"
    }
    lappend lines "" ".control" "op"
    foreach probe $probes {
        lassign $probe figure vector expression
        lappend lines "let $vector = $expression" "print $vector"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# a run folder with its deck, ready for the pool
proc rocsa::verify::op_job {netlist corner nodes hbts {folder_name ""}} {
    if {[llength $nodes] + [llength $hbts] == 0} {
        rocsa::fail "no node or HBT voltage to simulate at [dict get $corner name]"
    }
    if {![file isfile $netlist]} {
        rocsa::fail "netlist missing: $netlist"
    }
    set netlist [file normalize $netlist]
    if {$folder_name eq ""} {
        set folder_name verify_op_[dict get $corner name]
    }
    set probes [probes $netlist $nodes $hbts]
    set folder [rocsa::run_folder $folder_name]
    rocsa::write_text [file join $folder op.spice] [deck $corner $netlist $probes]
    return [dict create folder $folder run [list $folder op.spice] probes $probes]
}

proc rocsa::verify::op_result {job} {
    set folder [dict get $job folder]
    set vectors [lmap probe [dict get $job probes] {lindex $probe 1}]
    set figures [rocsa::figures [rocsa::read_text [file join $folder run.log]] $vectors $folder]
    set result [dict create]
    foreach probe [dict get $job probes] {
        lassign $probe figure vector
        dict set result $figure [dict get $figures $vector]
    }
    return $result
}

# an extracted netlist is flat: the bias cell's nets carry the labels xxbias_NET in the top cell
proc rocsa::verify::extracted_probes {netlist nodes} {
    variable cell
    if {![file isfile $netlist]} {
        rocsa::fail "extracted netlist missing: $netlist (the sign-off run writes it)"
    }
    set text [rocsa::read_text $netlist]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s" $text]} {
        rocsa::fail "$netlist: no subcircuit $cell"
    }
    set probes {}
    foreach name $nodes {
        set net [string tolower [regsub {^xbias\.} $name xxbias_]]
        if {![regexp -nocase "(^|\\s)[string map {. \\.} $net](\\s|\$)" $text]} {
            rocsa::fail "$netlist: no net $net (for node $name)"
        }
        set vector [regsub -all {[^a-z0-9_]} [string tolower node:$name] _]
        lappend probes [list node:$name $vector v(xdut.$net)]
    }
    return $probes
}

proc rocsa::verify::extracted_job {netlist corner nodes} {
    if {[llength $nodes] == 0} {
        rocsa::fail "no node to compare at [dict get $corner name]"
    }
    set probes [extracted_probes $netlist $nodes]
    set folder [rocsa::run_folder verify_extracted_[dict get $corner name]]
    rocsa::write_text [file join $folder op.spice] [deck $corner [file normalize $netlist] $probes]
    return [dict create folder $folder run [list $folder op.spice] probes $probes]
}

proc rocsa::verify::operating_point {netlist corner nodes hbts {folder_name ""}} {
    set job [op_job $netlist $corner $nodes $hbts $folder_name]
    rocsa::run_pool [list [dict get $job run]]
    return [op_result $job]
}

# table

# node and HBT figures of one corner, as the node names and group names to probe
proc rocsa::verify::wanted {figures} {
    set nodes {}
    set hbts {}
    foreach figure [dict keys $figures] {
        switch -- [figure_kind $figure] {
            node {
                lappend nodes [string range $figure 5 end]
            }
            hbt {
                set group [lindex [split $figure :] 1]
                if {$group ni $hbts} {
                    lappend hbts $group
                }
            }
        }
    }
    return [list $nodes $hbts]
}

proc rocsa::verify::row {corner item predicted simulated format} {
    return [dict create corner $corner item $item \
        predicted [format $format $predicted] \
        simulated [format $format $simulated] \
        difference [format $format [expr {$predicted - $simulated}]]]
}

proc rocsa::verify::format_table {rows} {
    variable columns
    set lines [list \
        "# written by rocsa verify; rerun it rather than editing this file" \
        "# difference is predicted minus simulated, gain in dB, OP1dB in dBm and voltages in V" \
        [join $columns \t]]
    foreach row $rows {
        lappend lines [join [lmap column $columns {dict get $row $column}] \t]
    }
    lappend lines "# rows [llength $rows]"
    return [join $lines \n]\n
}

proc rocsa::verify::print_table {corner rows} {
    puts "$corner (difference is predicted minus ngspice)"
    puts [format "  %-24s %10s %10s %10s" item predicted ngspice difference]
    foreach row $rows {
        if {[dict get $row corner] eq $corner} {
            puts [format "  %-24s %10s %10s %10s" {*}[lmap column {item predicted simulated difference} {dict get $row $column}]]
        }
    }
}

# command

proc rocsa::verify::main {args} {
    variable prediction
    variable netlist
    variable table
    variable gain_limit
    variable op1db_limit
    variable op1db_row
    variable pending
    variable extracted
    variable bias_limit
    variable bias_row
    set prediction_path [rocsa::path $prediction]
    set netlist_path [rocsa::path $netlist]
    set extracted_path [rocsa::path $extracted]
    while {[llength $args] > 0} {
        set args [lassign $args option]
        switch -- $option {
            --prediction {
                set prediction_path [rocsa::option_value args --prediction "a path"]
            }
            --netlist {
                set netlist_path [rocsa::option_value args --netlist "a path"]
            }
            --extracted {
                set extracted_path [rocsa::option_value args --extracted "a path"]
            }
            default {
                rocsa::fail "unknown option '$option' (usage: rocsa verify ?--prediction PATH? ?--netlist PATH? ?--extracted PATH?)"
            }
        }
    }
    set predicted [read_prediction $prediction_path]

    # corners of the prediction against the locked ones
    set limits [rocsa::limits::locked]
    set corners [rocsa::limits::corners $limits]
    set names [lmap corner $corners {dict get $corner name}]
    foreach name [dict keys $predicted] {
        if {$name ni $names} {
            rocsa::fail "$prediction_path: corner '$name' is not a locked corner ([join $names {, }])"
        }
    }
    foreach name $names {
        if {![dict exists $predicted $name]} {
            rocsa::fail "$prediction_path: no figures at the locked corner $name"
        }
    }
    if {![dict exists $predicted typical gain_db]} {
        rocsa::fail "$prediction_path: no typical gain_db"
    }

    # decks first, so that a figure the netlist cannot give fails before any run
    set jobs {}
    foreach corner $corners {
        lassign [wanted [dict get $predicted [dict get $corner name]]] nodes hbts
        lappend jobs [op_job $netlist_path $corner $nodes $hbts]
    }
    if {![dict exists $predicted typical op1db_dbm]} {
        rocsa::fail "$prediction_path: no typical op1db_dbm"
    }
    set extracted_jobs {}
    foreach corner $corners {
        lassign [wanted [dict get $predicted [dict get $corner name]]] nodes hbts
        lappend extracted_jobs [extracted_job $extracted_path $corner $nodes]
    }

    set pending_text [rocsa::read_text [rocsa::path $pending]]

    set typical [rocsa::limits::corner $limits typical]
    set benches [list \
        sparam [rocsa::benches::job sparam $netlist_path $typical verify_sparam_typical] \
        p1db [rocsa::benches::job p1db $netlist_path $typical verify_p1db_typical]]
    rocsa::run_pool [concat [lmap {name job} $benches {dict get $job run}] [lmap job $jobs {dict get $job run}] \
        [lmap job $extracted_jobs {dict get $job run}]]
    set gain [dict get [rocsa::benches::job_result [dict get $benches sparam]] gain_db]
    set op1db [dict get [rocsa::benches::job_result [dict get $benches p1db]] op1db_dbm]

    set rows [list [row typical gain_db [dict get $predicted typical gain_db] $gain %.2f] \
        [row typical op1db_dbm [dict get $predicted typical op1db_dbm] $op1db %.2f]]
    foreach corner $corners job $jobs {
        set name [dict get $corner name]
        dict for {figure value} [op_result $job] {
            if {![dict exists $predicted $name $figure]} {
                continue
            }
            lappend rows [row $name $figure [dict get $predicted $name $figure] $value %.4f]
        }
    }
    foreach name $names {
        print_table $name $rows
        puts ""
    }
    puts "wrote [rocsa::write_text [rocsa::path $table] [format_table $rows]]"

    # every budget node, extracted against schematic
    set compared {}
    foreach corner $corners job $jobs extracted_job $extracted_jobs {
        set schematic [op_result $job]
        dict for {figure value} [op_result $extracted_job] {
            set node [string range $figure 5 end]
            lappend compared [dict create corner [dict get $corner name] node $node \
                schematic [dict get $schematic $figure] extracted $value \
                difference [expr {$value - [dict get $schematic $figure]}]]
        }
    }
    puts "bias nodes after extraction (extracted minus schematic, mV)"
    puts [format "  %-16s %s" node [join [lmap name $names {format %10s $name}] ""]]
    foreach node [lsort -unique [lmap row $compared {dict get $row node}]] {
        set line [format "  %-16s" $node]
        foreach name $names {
            foreach row $compared {
                if {[dict get $row corner] eq $name && [dict get $row node] eq $node} {
                    append line [format " %9.1f" [expr {1e3 * [dict get $row difference]}]]
                }
            }
        }
        puts $line
    }
    set every [largest $compared]
    set bias [largest $compared 1]
    puts [format "largest difference of every budget node: %.1f mV at %s, %s" \
        [expr {1e3 * [dict get $every difference]}] [dict get $every node] [dict get $every corner]]
    puts [format "largest difference of a bias node: %.1f mV at %s, %s" \
        [expr {1e3 * [dict get $bias difference]}] [dict get $bias node] [dict get $bias corner]]
    set bias_verdict [judge_bias [dict get $bias difference] $pending_text]
    if {$bias_verdict eq "met"} {
        puts "bias node verdict: met, within [format %.0f [expr {1e3 * $bias_limit}]] mV"
    } else {
        puts "bias node verdict: miss, past [format %.0f [expr {1e3 * $bias_limit}]] mV, listed as $bias_row on the pending list"
    }

    set predicted_op1db [dict get $predicted typical op1db_dbm]
    puts [format "OP1dB at typical: predicted %s dBm, ngspice %.2f dBm, difference %.2f dB" \
        $predicted_op1db $op1db [expr {$predicted_op1db - $op1db}]]
    set op1db_verdict [judge_op1db $predicted_op1db $op1db $pending_text]
    if {$op1db_verdict eq "met"} {
        puts "OP1dB verdict: met, within $op1db_limit dB"
    } else {
        puts "OP1dB verdict: miss, more than $op1db_limit dB apart, listed as $op1db_row on the pending list"
    }

    set predicted_gain [dict get $predicted typical gain_db]
    set line [format "gain at typical: predicted %s dB, ngspice %.2f dB, difference %.2f dB" \
        $predicted_gain $gain [expr {$predicted_gain - $gain}]]
    puts $line
    if {[judge_gain $predicted_gain $gain] eq "miss"} {
        puts "verdict: miss"
        rocsa::fail "$line, more than $gain_limit dB apart"
    }
    puts "verdict: met, within $gain_limit dB"
}

rocsa::command verify rocsa::verify::main "compare the sizer's prediction with ngspice at typical"
