source [file join [file dirname [file normalize [info script]]] common.tcl]

set shift_cases [file join $cases shifts]

proc shift_case {name} {
    return [rocsa::layout::read_values [file join $::shift_cases $name.csv]]
}

# gain moves by -0.2 dB at typical and +0.5 dB at slow_hot, the supply by +0.25 mA, and a
# quoted place with a comma in it is read whole
test shifts-values {each row and corner is printed with its shift} -body {
    set lines [rocsa::layout::shift_lines [shift_case magic] [shift_case wired]]
    list {*}[lmap line [lrange $lines 1 2] {lrange $line 0 end}] [lindex $lines 4] \
        [string match "gain_imbalance *typical, 3sigma of 30 samples*+0.1000 dB" [lindex $lines 3]]
} -result [list {gain slow_hot 9.0000 9.5000 +0.5000 dB} {gain typical 10.0000 9.8000 -0.2000 dB} \
               [format "%-28s %-32s %12.4f %12.4f %+10.4f %s" supply_current typical 14.0 14.25 0.25 mA] 1]

# the larger magnitude wins whichever run holds it and whichever sign it has
test shifts-largest {the largest shift of a row is taken by magnitude, in both orders} -body {
    set forward [rocsa::layout::shift_lines [shift_case magic] [shift_case wired]]
    set backward [rocsa::layout::shift_lines [shift_case wired] [shift_case magic]]
    list [lrange [lsearch -inline $forward "gain *+*at*"] 0 end] [lrange [lsearch -inline $backward "gain *-*at*"] 0 end]
} -result [list {gain +0.5000 dB at slow_hot} {gain -0.5000 dB at slow_hot}]

test shifts-missing-row {a row that one run lacks fails} -body {
    rocsa::layout::shift_lines [shift_case magic] [shift_case short]
} -returnCodes error -result "gain at slow_hot has no value in the run on wiring"

test shifts-garbled {a value that is not a number fails} -body {
    shift_case garbled
} -returnCodes error -match glob -result "*cannot read the line 'gain,typical,nine,dB,layout'"

test shifts-header {a file of other columns fails} -body {
    shift_case header
} -returnCodes error -match glob -result "*the first line is not row,where,value,unit,netlist"

test shifts-no-file {a missing file fails} -body {
    shift_case nothing_here
} -returnCodes error -match glob -result "cannot read *nothing_here.csv"

finish
