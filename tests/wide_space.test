source [file join [file dirname [file normalize [info script]]] common.tcl]

# layout/wide_space.py runs on GDS cases that tests/cases/wide_space/make_cases.py draws into a
# scratch folder, against the kit's rule table
set space_script [file join $project layout wide_space.py]
set space_cases [file join $cases wide_space make_cases.py]
set rule_table [rocsa::kit_file libs.tech klayout python sg13g2_pycell_lib sg13g2_tech_mod.json]
set gds [scratch gds]
exec [rocsa::layout::python] $space_cases $gds

# exit status and output of one run on a case
proc space_run {case args} {
    set options [dict merge [dict create -gds [file join $::gds $case.gds] -cell space_case -rules $::rule_table] $args]
    set status [catch {
        exec [rocsa::layout::python] $::space_script --gds [dict get $options -gds] \
            --cell [dict get $options -cell] --rules [dict get $options -rules] 2>@1
    } text]
    if {$status} {
        set status [lindex $::errorCode 2]
    }
    return [list $status $text]
}

# exit status and the lines that fail, each cut to its rule, count and first place
proc space {case args} {
    lassign [space_run $case {*}$args] status text
    set failed {}
    foreach line [split $text \n] {
        if {[regexp {^FAIL (\S+)\s+(\d+) .* at \(([^)]*)\)} $line -> rule count place]} {
            lappend failed [list $rule $count $place]
        }
    }
    return [list $status $failed]
}

proc space_message {case args} {
    return [lindex [split [lindex [space_run $case {*}$args] 1] \n] 0]
}

# places are the middle of each gap: the strap's top at 1.18 um, the pad's foot 0.235 um above
test space-strap-beside-pad {a pad 0.235 um from a 1.18 um strap breaks M2.e, which the kit's deck leaves out} -body {
    space m2_pad_0235
} -result {1 {{M2.e 1 {0, 1.2975}}}}

test space-strap-pad-limit {0.24 um between the strap and the pad passes} -body {
    space m2_pad_0240
} -result {0 {}}

test space-width-limit {a line of exactly 0.39 um is not wide, one of 0.395 um is} -body {
    list [space m2_width_0390] [space m2_width_0395]
} -result {{0 {}} {1 {{M2.e 1 {0, 0.5125}}}}}

test space-run-limit {a run of exactly 1 um passes, one of 1.005 um breaks M2.e} -body {
    list [space m2_run_1000] [space m2_run_1005]
} -result {{0 {}} {1 {{M2.e 1 {0, 1.2975}}}}}

test space-very-wide {0.595 um beside a line wider than 10 um over 10.005 um breaks M2.f only, 0.6 um passes} -body {
    list [space m2_wide_0595] [space m2_wide_0600]
} -result {{1 {{M2.f 1 {0, 10.3025}}}} {0 {}}}

test space-very-wide-limits {beside a line of exactly 10 um, or over a run of exactly 10 um, 0.595 um passes} -body {
    list [space m2_wide_width_10] [space m2_wide_run_10]
} -result {{0 {}} {0 {}}}

test space-metal1 {Metal1 has its own limits: 0.215 um beside a 0.305 um line breaks M1.e, 0.22 um passes} -body {
    list [space m1_0215] [space m1_0220]
} -result {{1 {{M1.e 1 {0, 0.4125}}}} {0 {}}}

test space-metal1-limits {Metal1 at 0.215 um beside a line of exactly 0.3 um, or over a run of exactly 1 um, passes} -body {
    list [space m1_width_0300] [space m1_run_1000]
} -result {{0 {}} {0 {}}}

test space-metal1-very-wide {0.595 um beside a Metal1 line wider than 10 um over 10.005 um breaks M1.f only} -body {
    space m1_wide_0595
} -result {1 {{M1.f 1 {0, 10.3025}}}}

test space-metal3-to-5 {each of Metal3, Metal4 and Metal5 is read on its own layer} -body {
    space m3_to_m5
} -result {1 {{M3.e 1 {0, 1.2975}} {M4.e 1 {10, 1.2975}} {M5.e 1 {20, 1.2975}}}}

# the slit between the plates runs from y = 5.005 to 10 um
test space-plates-slit {a 4.995 um slit between TopMetal2 plates 5.005 um wide and 60 um long breaks TM2.bR} -body {
    lassign [space tm2_slit_4995] status failed
    lassign [lindex $failed 0] rule count place
    lassign [split $place ,] x y
    list $status [llength $failed] $rule $count [expr {$x > 0 && $x < 60}] [string trim $y]
} -result {1 1 TM2.bR 1 1 7.5025}

test space-plates-limits {a 5 um slit passes, as does a 4.995 um slit over a run of exactly 50 um} -body {
    list [space tm2_slit_5000] [space tm2_run_50]
} -result {{0 {}} {0 {}}}

test space-plates-just-past {a 4.995 um slit over a run of 50.005 um breaks TM2.bR, between plates of exactly 5 um it passes} -body {
    lassign [space tm2_run_50005] status failed
    list $status [lmap item $failed {lrange $item 0 1}] [space tm2_width_5]
} -result {1 {{TM2.bR 1}} {0 {}}}

test space-plates-inductor {TopMetal2 under the inductor marker is left out, as in the kit's deck} -body {
    space tm2_inductor
} -result {0 {}}

# inputs that cannot be read
test space-no-gds {a missing GDS fails with status 2} -body {
    list [lindex [space none -gds [file join $gds none.gds]] 0] [string match "wide_space: cannot read*" [space_message none -gds [file join $gds none.gds]]]
} -result {2 1}

test space-garbled-gds {a GDS that is not a stream fails with status 2} -body {
    set path [file join [scratch garbled] garbled.gds]
    rocsa::write_text $path "this is not a GDS stream\n"
    list [lindex [space garbled -gds $path] 0] [string match "wide_space: cannot read*" [space_message garbled -gds $path]]
} -result {2 1}

test space-no-cell {a cell that the GDS does not hold fails with status 2} -body {
    list [lindex [space m2_pad_0240 -cell ppa5g] 0] [space_message m2_pad_0240 -cell ppa5g]
} -result [list 2 "wide_space: [file join $gds m2_pad_0240.gds] holds no cell ppa5g"]

test space-no-rule-table {a missing rule table fails with status 2} -body {
    lindex [space m2_pad_0240 -rules [file join $gds none.json]] 0
} -result 2

test space-rule-missing {a rule table without Mn_e_cr fails with status 2 and names it} -body {
    set path [file join [scratch rules] rules.json]
    set text [rocsa::read_text $rule_table]
    regsub {"Mn_e_cr"} $text {"Mn_e_run"} text
    rocsa::write_text $path $text
    list [lindex [space m2_pad_0240 -rules $path] 0] [string match "*no usable Mn_e*M2.e*" [space_message m2_pad_0240 -rules $path]]
} -result {2 1}

test space-rule-garbled {a rule table that is not JSON, or with a limit of zero, fails with status 2} -body {
    set garbled [file join [scratch rules_garbled] rules.json]
    rocsa::write_text $garbled "drc_rules = {Mn_e: 0.24}\n"
    set zero [file join [scratch rules_zero] rules.json]
    set text [rocsa::read_text $rule_table]
    regsub {"TM2_bR": [0-9.]+} $text {"TM2_bR": 0} text
    rocsa::write_text $zero $text
    list [lindex [space m2_pad_0240 -rules $garbled] 0] [lindex [space m2_pad_0240 -rules $zero] 0]
} -result {2 2}

# rocsa spacing reads build/gds/ppa5g.gds of its own tree
proc spacing_tree {name case} {
    set tree [layout_tree $name]
    if {$case ne ""} {
        set folder [scratch ${name}_gds]
        exec [rocsa::layout::python] $::space_cases $folder ppa5g
        file mkdir [file join $tree build gds]
        file copy [file join $folder $case.gds] [file join $tree build gds ppa5g.gds]
    }
    return $tree
}

test spacing-fails {rocsa spacing fails on a ppa5g that breaks M2.e and prints the rule} -body {
    set run [rocsa_in [spacing_tree spacing_fails m2_pad_0235] {} spacing]
    list [dict get $run status] [regexp -line {^FAIL M2.e +1 } [dict get $run stderr]]
} -result {1 1}

test spacing-passes {rocsa spacing passes on a ppa5g that keeps its spaces} -body {
    set run [rocsa_in [spacing_tree spacing_passes m2_pad_0240] {} spacing]
    list [dict get $run status] [regexp -line {^pass TM2.bR +0 } [dict get $run stdout]]
} -result {0 1}

test spacing-no-gds {rocsa spacing before rocsa layout fails} -body {
    set run [rocsa_in [spacing_tree spacing_no_gds ""] {} spacing]
    list [dict get $run status] [string match "*run rocsa layout first*" [dict get $run stderr]]
} -result {1 1}

finish
