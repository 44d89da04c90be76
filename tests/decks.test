source [file join [file dirname [file normalize [info script]]] common.tcl]

# what in a deck ngspice would not read as its own: Tcl expansion and command substitution,
# stray $ references, unbalanced braces or parentheses, and sweeps that are not plain numbers
proc deck_problems {text} {
    set problems {}
    set lines [split [string trimright $text \n] \n]
    if {![string match {\**} [lindex $lines 0]]} {
        lappend problems "no title line"
    }
    if {[string tolower [lindex $lines end]] ne ".end"} {
        lappend problems "the last line is not .end"
    }

    # ngspice variables are those the deck sets, and its own curplot; $&NAME takes a vector's value
    set variables {curplot}
    foreach {line name} [regexp -all -line -inline {^\s*set\s+([A-Za-z_]\w*)\s*=} $text] {
        lappend variables $name
    }
    set vectors {}
    foreach {line name} [regexp -all -line -inline {^\s*let\s+([A-Za-z_]\w*)\s*=} $text] {
        lappend vectors $name
    }

    set number {[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
    set index 0
    foreach line $lines {
        incr index
        set where "line $index ($line)"
        if {[string first "\{*\}" $line] >= 0} {
            lappend problems "$where: Tcl expansion"
        }
        # a device parameter (@vp1[sin]) is ngspice's own bracket
        if {[regexp {\[[A-Za-z_:]} [regsub -all {@\w+\[\w+\]} $line ""]]} {
            lappend problems "$where: Tcl command substitution"
        }
        if {[string first \\ $line] >= 0} {
            lappend problems "$where: backslash"
        }
        foreach {open close} {\{ \} ( )} {
            set depth 0
            foreach character [split $line ""] {
                if {$character eq $open} {
                    incr depth
                } elseif {$character eq $close} {
                    incr depth -1
                    if {$depth < 0} {
                        break
                    }
                }
            }
            if {$depth != 0} {
                lappend problems "$where: unbalanced $open$close"
            }
        }
        foreach {match name} [regexp -all -inline {\$&([A-Za-z_]\w*)?} $line] {
            if {$name eq "" || $name ni $vectors} {
                lappend problems "$where: \$&$name is not a vector of the deck"
            }
        }
        foreach {match braced name} [regexp -all -inline {(\{)?\$([A-Za-z_]\w*)?} [regsub -all {\$&\w*} $line ""]] {
            if {$name eq "" || $name ni $variables} {
                lappend problems "$where: \$$name is not an ngspice variable of the deck"
            } elseif {$braced ne "" && [string first "\{\$$name\}" $line] < 0} {
                lappend problems "$where: \{\$$name is not closed"
            }
        }
        if {[regexp {^\s*sp\s} $line] && ![regexp "^sp (lin|dec|oct) \[0-9\]+ $number $number\$" $line]} {
            lappend problems "$where: sweep not in plain numbers"
        }
    }
    return $problems
}

proc setup_typical {} {
    set setup [rocsa::benches::setup [typical] [file join $::cases attenuator.spice]]
    dict unset setup temp
    return $setup
}

# the checker itself

set clean "* title\nr1 a 0 1\n.control\nsp lin 3 1e9 2e9\nlet x = {\$wide}.y\nset wide = \$curplot\n.endc\n.end"

test decks-checker-clean {a clean deck has no problems} -body {
    deck_problems $clean
} -result {}

test decks-checker-expansion {a literal expansion is found} -body {
    join [deck_problems [string map {"sp lin 3 1e9 2e9" "sp lin {*}191 1e9 2e9"} $clean]] \n
} -match glob -result {*Tcl expansion*}

test decks-checker-array {a Tcl array reference is found} -body {
    join [deck_problems [string map {"{\$wide}.y" "\$function(y)"} $clean]] \n
} -match glob -result {*$function is not an ngspice variable*}

test decks-checker-braces {an unbalanced brace is found} -body {
    join [deck_problems [string map {"{\$wide}.y" "\{\$wide.y"} $clean]] \n
} -match glob -result {*unbalanced*}

test decks-checker-command {a Tcl command left in a deck is found} -body {
    join [deck_problems [string map {"sp lin 3 1e9 2e9" "sp lin \[stability_grid\]"} $clean]] \n
} -match glob -result {*command substitution*}

test decks-checker-unset {a variable the deck does not set is found} -body {
    join [deck_problems [string map {"{\$wide}.y" "{\$narrow}.y"} $clean]] \n
} -match glob -result {*$narrow is not an ngspice variable*}

test decks-checker-vector {a vector's value taken before any let defines it is found} -body {
    join [deck_problems [string map {"set wide = \$curplot" "alter @v1\[dc\] = \$&level"} $clean]] \n
} -match glob -result {*$&level is not a vector of the deck*}

test decks-checker-parameter {a device parameter in brackets is no command substitution} -body {
    deck_problems [string map {"set wide = \$curplot" "let level = 1\nalter @v1\[dc\] = \$&level\nset wide = \$curplot"} $clean]
} -result {}

test decks-checker-garbled {an empty deck is garbled} -body {
    deck_problems ""
} -result {{no title line} {the last line is not .end}}

# decks as the tool writes them

foreach bench $rocsa::benches::benches {
    test decks-syntax-$bench "the $bench deck holds no Tcl syntax" -body {
        deck_problems [rocsa::benches::deck $bench [setup_typical]]
    } -result {}
}

test decks-twotone-fine {the fine two-tone deck is the two-tone deck with reltol 1e-6 and its own title} -body {
    set coarse [split [rocsa::benches::deck twotone [setup_typical]] \n]
    set fine [split [rocsa::benches::deck twotone_fine [setup_typical]] \n]
    set differ {}
    foreach a $coarse b $fine {
        if {$a ne $b} {
            lappend differ $b
        }
    }
    list [llength $coarse] [expr {[llength $fine] == [llength $coarse]}] $differ
} -match glob -result {* 1 {{* reltol 1e-6} {.options klu pivrel=0.1 gminfactor=5 reltol=1e-6}}}

test decks-masked {masked names the ngspice function, not a Tcl array} -body {
    rocsa::benches::masked vecmin gain in_band
} -result {vecmin(gain*in_band + 1e30*(1 - in_band))}

test decks-masked-greatest {masked fills the outside with the far value of its own sign} -body {
    rocsa::benches::masked vecmax gain in_band
} -result {vecmax(gain*in_band + -1e+30*(1 - in_band))}

test decks-stability-sweep {the stability sweep is written as numbers} -body {
    regexp -inline -line {^sp lin .*$} [rocsa::benches::deck sparam [setup_typical]]
} -result {{sp lin 191 1000000000 20000000000}}

# the large-signal decks read the schematic netlist for their probes, so the copy gets a stand-in
proc benches_tree {name} {
    set tree [tree_copy $name]
    file mkdir [file join $tree build netlist]
    file copy [file join $::cases tones peaks.spice] [file join $tree build netlist ppa5g.spice]
    return $tree
}

test decks-written {rocsa benches writes decks that hold no Tcl syntax} -body {
    set tree [benches_tree benches]
    set run [rocsa_in $tree {} benches]
    set problems {}
    if {[dict get $run status]} {
        lappend problems "rocsa benches failed: [dict get $run stderr]"
    }
    foreach bench $rocsa::benches::benches {
        set path [file join $tree benches $bench.spice]
        if {![file exists $path]} {
            lappend problems "$bench.spice not written"
            continue
        }
        foreach problem [deck_problems [rocsa::read_text $path]] {
            lappend problems "$bench.spice: $problem"
        }
    }
    set problems
} -result {}

test decks-written-netlist {written decks take the schematic netlist relative to benches/} -body {
    set tree [benches_tree benches_netlist]
    rocsa_in $tree {} benches
    regexp -inline -line {^\.include .*$} [rocsa::read_text [file join $tree benches sparam.spice]]
} -result {{.include ../build/netlist/ppa5g.spice}}

# inputs that must fail

test decks-unknown-bench {an unknown bench fails} -body {
    error_of {rocsa::benches::deck noise [setup_typical]}
} -match glob -result {unknown bench 'noise'*}

test decks-netlist-no-devices {rocsa benches fails on a netlist with no device whose peak voltage the p1db deck can hold} -body {
    set tree [tree_copy benches_no_devices]
    file mkdir [file join $tree build netlist]
    file copy [file join $::cases attenuator.spice] [file join $tree build netlist ppa5g.spice]
    set run [rocsa_in $tree {} benches]
    list [dict get $run status] [string match "*ppa5g holds 0 npn13G2 and 0 lv MOS terminal pairs to probe*" [dict get $run stderr]]
} -result {1 1}

test decks-netlist-unbuilt {rocsa benches fails when the schematic netlist is not built} -body {
    set run [rocsa_in [tree_copy benches_unbuilt] {} benches]
    list [dict get $run status] [string match "*cannot read *build/netlist/ppa5g.spice*" [dict get $run stderr]]
} -result {1 1}

test decks-setup-garbled {a setup without its supply fails} -body {
    set setup [setup_typical]
    dict unset setup vdd
    error_of {rocsa::benches::deck sparam $setup}
} -result {bench sparam: no vdd given}

test decks-netlist-missing {a bench run on a missing netlist fails} -body {
    error_of {rocsa::benches::run sparam [file join $::cases no_such.spice] [typical] [run_name missing]}
} -match glob -result {netlist missing: *no_such.spice}

test decks-option {rocsa benches refuses an unknown option} -body {
    set run [rocsa_in [tree_copy benches_option] {} benches --corner typical]
    list [dict get $run status] [string trim [dict get $run stderr]]
} -result {1 {rocsa benches: unknown option '--corner' (usage: rocsa benches ?--netlist PATH?)}}

test decks-kit-unknown {a kit the tool does not know fails} -body {
    error_of {rocsa::kit_root nokit}
} -result {unknown kit 'nokit' (this tool knows ihp-sg13g2)}

finish
