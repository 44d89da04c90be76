source [file join [file dirname [file normalize [info script]]] common.tcl]

# layout/hbt_wiring.py runs on GDS cases that tests/cases/hbt_wiring/make_cases.py draws into a
# scratch folder; every wire is Metal1, 0.5 um wide, at 0.110 ohm per square. The stand-in
# resistor's head is one cut of 0.5 um by 0.5 um, 15 x 0.0256 / 0.25 = 1.536 ohm at the ITF's
# 15 ohm for a 0.16 um cut.
set wiring_script [file join $project layout hbt_wiring.py]
set wiring_cases [file join $cases hbt_wiring]
set itf [rocsa::kit_file libs.tech parasitics itf sg13g2_typ.itf]
set lyp [rocsa::kit_file libs.tech klayout tech sg13g2.lyp]

proc python_exe {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

set gds [scratch gds]
exec [python_exe] [file join $wiring_cases make_cases.py] $gds

# one run on a case, in a scratch folder of its own that keeps report.tsv and wired.spice
proc wiring {case args} {
    set options [dict merge [dict create -itf $::itf -lyp $::lyp -magic "" -gds [file join $::gds $case.gds]] $args]
    set here [pwd]
    cd [scratch $case]
    set command [list [python_exe] $::wiring_script --gds [dict get $options -gds] --cell hbt_case \
        --itf [dict get $options -itf] --lyp [dict get $options -lyp] --report report.tsv]
    if {[dict get $options -magic] ne ""} {
        lappend command --magic [dict get $options -magic] --netlist wired.spice
    }
    try {
        return [exec {*}$command 2>@1]
    } finally {
        cd $here
    }
}

# destination and ohm of one terminal in a case's report
proc reported {case device terminal} {
    foreach line [split [rocsa::read_text [file join $::scratch_root $case report.tsv]] \n] {
        lassign [split $line \t] name pin net to ohm
        if {$name eq $device && $pin eq $terminal} {
            return [list $to $ohm]
        }
    }
    error "no row for $device.$terminal in the report of $case"
}

# ohm between two nodes of the added wiring, parallel branches combined; aliases maps a node
# onto the one it stands for
proc branch {path first second aliases} {
    set siemens 0.0
    foreach line [split [rocsa::read_text $path] \n] {
        if {![regexp {^Rhw\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b ohm]} {
            continue
        }
        if {[dict exists $aliases $a]} {
            set a [dict get $aliases $a]
        }
        if {[dict exists $aliases $b]} {
            set b [dict get $aliases $b]
        }
        if {[lsort [list $a $b]] eq [lsort [list $first $second]]} {
            set siemens [expr {$siemens + 1.0 / $ohm}]
        }
    }
    if {$siemens == 0} {
        return inf
    }
    return [expr {1.0 / $siemens}]
}

# ohm between two nodes through every added wiring resistor, the other nodes left open
proc resistance {path first second} {
    package require math::linearalgebra
    set neighbours [dict create]
    foreach line [split [rocsa::read_text $path] \n] {
        if {[regexp {^Rhw\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b ohm]} {
            dict lappend neighbours $a [list $b $ohm]
            dict lappend neighbours $b [list $a $ohm]
        }
    }

    # the nodes that first reaches, second grounded
    set nodes [dict create]
    set queue [list $first]
    while {[llength $queue] > 0} {
        set queue [lassign $queue node]
        if {$node eq $second || [dict exists $nodes $node] || ![dict exists $neighbours $node]} {
            continue
        }
        dict set nodes $node [dict size $nodes]
        foreach pair [dict get $neighbours $node] {
            lappend queue [lindex $pair 0]
        }
    }
    if {![dict exists $nodes $first]} {
        error "no wiring resistor reaches $first in $path"
    }

    set size [dict size $nodes]
    set matrix [math::linearalgebra::mkMatrix $size $size 0.0]
    dict for {node row} $nodes {
        foreach pair [dict get $neighbours $node] {
            lassign $pair other ohm
            lset matrix $row $row [expr {[lindex $matrix $row $row] + 1.0 / $ohm}]
            if {$other ne $second} {
                set column [dict get $nodes $other]
                lset matrix $row $column [expr {[lindex $matrix $row $column] - 1.0 / $ohm}]
            }
        }
    }
    set current [math::linearalgebra::mkVector $size 0.0]
    lset current [dict get $nodes $first] 1.0
    return [lindex [math::linearalgebra::solveGauss $matrix $current] [dict get $nodes $first]]
}

proc largest_collector {output} {
    if {![regexp -line {largest C wiring \S+ ohm \(([^,]+),} $output -> device]} {
        return "no largest C line in: $output"
    }
    return $device
}

# 20 um of 0.5 um strip is 40 squares: 40 x 0.110 = 4.40 ohm, then the head's cut
test hbt-wiring-strip {a straight strip from the collector pin to a resistor body is L/W squares and the head's cut} -body {
    wiring strip
    lassign [reported strip q1 C] to ohm
    list $to [close_to $ohm [expr {4.40 + 1.536}] 0.02]
} -result {device ok}

# pads equal to the 0.19 um cuts, Via1 inside the pin and Via4 inside the plate over MIM, so
# the metal adds nothing to 4 x 9 ohm
test hbt-wiring-via-stack {one cut each of Via1 to Via4 in series is 36 ohm} -body {
    wiring via_stack
    lassign [reported via_stack q1 C] to ohm
    list $to [close_to $ohm 36.0 0.02]
} -result {device ok}

# stubs 60 and 30 um, trunk 40 um: r1 = 13.2, r2 = 6.6, rt = 8.8 ohm, and the head's cut
test hbt-wiring-trunk {each collector sees its own stub, the trunk and the head, the other unit open} -body {
    wiring trunk_long_first
    lassign [reported trunk_long_first q1 C] to1 first
    lassign [reported trunk_long_first q2 C] to2 second
    list $to1 [close_to $first [expr {13.2 + 8.8 + 1.536}] 0.03] \
        $to2 [close_to $second [expr {6.6 + 8.8 + 1.536}] 0.03]
} -result {device ok device ok}

test hbt-wiring-trunk-largest {the largest collector wiring follows the longer stub in both orders} -body {
    list [largest_collector [wiring trunk_long_first]] [largest_collector [wiring trunk_long_second]]
} -result {q1 q2}

# the star r1, r2, rt as a delta: r1 r2 + r2 rt + rt r1 = 261.36 ohm2, so 29.7 ohm across the
# collectors, 39.6 from q1 to the head's metal and 19.8 from q2. The label c sits on the head
# contact, so it stands at that metal, and the cut lies between it and the body's node.
test hbt-wiring-trunk-splice {the spliced netlist holds the delta of the shared trunk and the head's cut} -body {
    wiring trunk_long_first -magic [file join $wiring_cases trunk.spice]
    set wired [file join $scratch_root trunk_long_first wired.spice]
    set sum [expr {13.2 * 6.6 + 6.6 * 8.8 + 8.8 * 13.2}]
    list [close_to [branch $wired c__xq1_c c__xq2_c {}] [expr {$sum / 8.8}] 0.05] \
        [close_to [branch $wired c__xq1_c c {}] [expr {$sum / 6.6}] 0.05] \
        [close_to [branch $wired c__xq2_c c {}] [expr {$sum / 13.2}] 0.05] \
        [close_to [branch $wired c c__label0xt2 {}] 1.536 0.02]
} -result {ok ok ok ok}

# three 0.16 um cuts at the ITF's 15 ohm a cut in parallel, as on the kit's 1 um rsil: 5.00 ohm
# from the head's metal, where the label c stands, to the body. The metal from the pin to the
# first cut lies in series, and the report gives the whole.
test hbt-wiring-head-contacts {the wired netlist holds the head's cuts between the collector and the resistor body} -body {
    wiring head_cuts -magic [file join $wiring_cases head_cuts.spice]
    set wired [file join $scratch_root head_cuts wired.spice]
    lassign [reported head_cuts q1 C] to ohm
    set metal [resistance $wired c__xq1_c c]
    list $to [close_to [resistance $wired c c__label0xt1] 5.00 0.02] \
        [close_to [resistance $wired c__xq1_c c__label0xt1] [expr {$metal + 5.00}] 0.01] \
        [close_to $ohm [expr {$metal + 5.00}] 0.01]
} -result {device ok ok ok}

test hbt-wiring-head-no-poly {a resistor cut with no GatPoly under it fails} -body {
    wiring no_poly
} -returnCodes error -match glob -result "*a contact of r1 at *has no GatPoly under it*"

test hbt-wiring-head {a contact over the resistor body fails} -body {
    wiring head_over
} -returnCodes error -match glob -result "*contact of r1*inside a resistor's body: the walk would reach into the resistor*"

test hbt-wiring-head-edge {RES abutting the head contact passes, 5 nm into it fails} -body {
    list [outcome {wiring head_touch}] [error_of {wiring head_past}]
} -match glob -result "{passes (result: *)} {*the walk would reach into the resistor*}"

test hbt-wiring-missing-layer {layer properties without Metal3.drawing fail} -setup {
    set folder [scratch no_metal3]
    set text [rocsa::read_text $lyp]
    set count [regsub {\s*<name>Metal3.drawing</name>\s*<source>30/0</source>} $text "" text]
    rocsa::write_text [file join $folder sg13g2.lyp] $text
} -body {
    list $count [error_of {wiring strip -lyp [file join $folder sg13g2.lyp]}]
} -match glob -result "1 {*the layer Metal3.drawing is missing from*}"

test hbt-wiring-garbled-itf {an ITF whose Metal2 has no RPSQ, or an unreadable one, or no poly contact fails} -setup {
    set folder [scratch garbled_itf]
    set text [rocsa::read_text $itf]
    regsub {(CONDUCTOR Metal2\s+\{[^\}]*)RPSQ=\S+} $text {\1} removed
    regsub {(CONDUCTOR Metal2\s+\{[^\}]*)RPSQ=\S+} $text {\1RPSQ=x} garbled
    set contacts [regsub -line {^VIA\s+Cont\s+\{.*$} $text "" no_contact]
    rocsa::write_text [file join $folder removed.itf] $removed
    rocsa::write_text [file join $folder garbled.itf] $garbled
    rocsa::write_text [file join $folder no_contact.itf] $no_contact
} -body {
    list [error_of {wiring strip -itf [file join $folder removed.itf]}] \
        [error_of {wiring strip -itf [file join $folder garbled.itf]}] \
        $contacts [error_of {wiring strip -itf [file join $folder no_contact.itf]}]
} -match glob -result "{*CONDUCTOR Metal2 has no readable RPSQ*} {*CONDUCTOR Metal2 has no readable RPSQ*} 1 {*has 0 contacts from GatPoly to Metal1, not one*}"

test hbt-wiring-unreadable-gds {garbage bytes or a missing file as the GDS fail} -body {
    list [error_of {wiring garbage}] [error_of {wiring nothing_here}]
} -match glob -result "{hbt_wiring: cannot read the GDS *garbage.gds*} {hbt_wiring: cannot read the GDS *nothing_here.gds*}"

test hbt-wiring-no-label {the collector net of a live HBT without a label fails} -body {
    wiring unlabelled
} -returnCodes error -match glob -result "*the net of q1.C has no label*"

# a dummy has every terminal on one net and needs no label; with only base and emitter joined
# the HBT is live
test hbt-wiring-live {an HBT with all pins joined passes unlabelled, base and emitter joined fails} -body {
    list [outcome {wiring dummy}] [error_of {wiring tied_base_emitter}]
} -match glob -result "{passes (result: *)} {*the net of q1.C has no label*}"

# the label stands on the capacitor's plate, a milliohm from it, and no branch is written below
# one square of TopMetal2 (0.011 ohm in the kit's ITF)
test hbt-wiring-least-branch {a branch below one square of the least sheet resistance is written at that square} -body {
    wiring via_stack -magic [file join $wiring_cases via_stack.spice]
    set wired [file join $scratch_root via_stack wired.spice]
    set least inf
    foreach line [split [rocsa::read_text $wired] \n] {
        if {[regexp {^Rhw\S*\s+\S+\s+\S+\s+(\S+)} $line -> ohm]} {
            set least [expr {min($least, $ohm)}]
        }
    }
    list $least [branch $wired c c__label0xt1 {}]
} -result {0.011 0.011}

finish
