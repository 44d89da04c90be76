source [file join [file dirname [file normalize [info script]]] common.tcl]

# bin/op-orderings counts the instance orders whose operating point fails; it is run from a
# scratch folder, and its runs go under the project's build/runs
set orderings_script [file join $project bin op-orderings]
set orderings_cases [file join $cases op_orderings]

proc orderings {args} {
    set here [pwd]
    cd [scratch orderings]
    try {
        return [exec tclsh $::orderings_script {*}$args 2>@1]
    } finally {
        cd $here
    }
}

# itl1=x is an option that ngspice refuses, so its line shows that each word reaches the deck
test op-orderings-solved {a divider solves in every order, and each option word gets its own line} -body {
    orderings [file join $orderings_cases good] 3 "" gminfactor=5 itl1=x
} -result "\[\] 0 of 3 orderings failed\n\[gminfactor=5\] 0 of 3 orderings failed\n\[itl1=x\] 3 of 3 orderings failed: seeds 0 1 2"

test op-orderings-failed {two sources at odds fail in every order, and the seeds are named} -body {
    orderings [file join $orderings_cases bad] 2
} -result "\[\] 2 of 2 orderings failed: seeds 0 1"

test op-orderings-no-klu {a deck without the .options klu line is refused} -body {
    orderings [file join $orderings_cases noklu] 2
} -returnCodes error -match glob -result "*no .control block or no .options klu line*"

test op-orderings-missing {a missing run folder fails} -body {
    orderings [file join $orderings_cases nothing_here] 2
} -returnCodes error -match glob -result "*cannot read*nothing_here/cells.spice*"

test op-orderings-garbled-cells {a cells file without a subcircuit fails} -setup {
    set folder [scratch garbled]
    file copy [file join $orderings_cases good run.sp] $folder
    rocsa::write_text [file join $folder cells.spice] "r1 a 0 1k\n"
} -body {
    orderings $folder 2
} -returnCodes error -match glob -result "*no subcircuit*"

test op-orderings-garbled-count {a count that is not a number, or none, fails} -body {
    list [error_of {orderings [file join $orderings_cases good] two}] [error_of {orderings [file join $orderings_cases good] 0}]
} -match glob -result [list "op-orderings: the count 'two' is not a whole number of orderings*" "op-orderings: the count '0' is not a whole number of orderings*"]

finish
