source [file join [file dirname [file normalize [info script]]] common.tcl]

# the starting sizing with one line replaced, loaded from a scratch file
proc sizing_with {pattern replacement} {
    set text [rocsa::read_text [rocsa::path design ppa5g sizing.tcl]]
    set count [regsub -line $pattern $text $replacement text]
    if {$count != 1} {
        error "pattern '$pattern' matched $count lines of the sizing"
    }
    set path [file join [scratch sizing] sizing.tcl]
    rocsa::write_text $path $text
    return [outcome {rocsa::sizing::load $path}]
}

test sizing-starting {the starting sizing loads} -body {
    outcome {rocsa::sizing::load [rocsa::path design ppa5g sizing.tcl]}
} -match glob -result {passes*}

test sizing-cap-side-limit {a cmim unit of exactly 30 um a side loads} -body {
    sizing_with {^set coupling_cap .*$} {set coupling_cap {w 30 l 30 units 4}}
} -match glob -result {passes*}

test sizing-cap-side-past {a cmim unit just past 30 um a side fails, in w and in l} -body {
    list [sizing_with {^set coupling_cap .*$} {set coupling_cap {w 30.01 l 26 units 4}}] \
        [sizing_with {^set coupling_cap .*$} {set coupling_cap {w 26 l 30.01 units 4}}]
} -result {fails fails}

test sizing-cap-units {a unit count of zero, a fraction or text fails} -body {
    lmap units {0 1.5 four} {
        sizing_with {^set coupling_cap .*$} "set coupling_cap {w 26 l 26 units $units}"
    }
} -result {fails fails fails}

test sizing-hex {a size or count written in hex fails} -body {
    list [sizing_with {^set load .*$} {set load {kind rppd w 0xa l 5.2}}] \
        [sizing_with {^set input_units .*$} {set input_units 0x12}]
} -result {fails fails}

test sizing-missing {a sizing without one of its names fails} -body {
    sizing_with {^set degeneration .*$} {}
} -result fails

test sizing-garbled {a garbled device value and a script error each fail} -body {
    list [sizing_with {^set load .*$} {set load {kind rppd w 10 l}}] \
        [sizing_with {^set load .*$} {set load [no_such_command]}]
} -result {fails fails}

test sizing-odd-units {input units that do not split over two rows fail} -body {
    sizing_with {^set input_units .*$} {set input_units 17}
} -result fails

test sizing-resistor-kind {a resistor of another kind fails} -body {
    sizing_with {^set load .*$} {set load {kind rpoly w 10 l 5.2}}
} -result fails

# the emitter resistors are one per unit, so the netlist holds as many as there are input units
test sizing-unit-degeneration {each input unit has its own emitter resistor to gnd} -body {
    set sizing [rocsa::sizing::load [rocsa::path design ppa5g sizing.tcl]]
    set driver [dict get [rocsa::circuit::cells $sizing] ppa5g]
    set emitters {}
    set resistors {}
    foreach device [dict get $driver devices] {
        set name [dict get $device name]
        if {[string match qin_* $name]} {
            lappend emitters [dict get $device pins E]
        }
        if {[string match rdeg_* $name]} {
            lappend resistors [list [dict get $device pins P] [dict get $device pins M]]
        }
    }
    set unmatched 0
    foreach emitter $emitters {
        if {[lsearch -exact $resistors [list $emitter gnd]] < 0} {
            incr unmatched
        }
    }
    set units [expr {2 * [dict get $sizing input_units]}]
    list [expr {[llength $emitters] - $units}] [expr {[llength [lsort -unique $emitters]] - $units}] \
        [expr {[llength $resistors] - $units}] $unmatched
} -result {0 0 0 0}

finish
