source [file join [file dirname [file normalize [info script]]] common.tcl]

# chosen vectors run through the bench's own deck lines in ngspice; figures are printed as
# name = value and read back by the tool's parser
proc vector_run {name vectors lines figures} {
    set deck [list "* bench lines on chosen vectors" "r1 a 0 1" "v1 a 0 dc 1" ".control" "op"]
    # compose reads "3 -2" as one expression, so every value goes in parentheses
    dict for {vector values} $vectors {
        lappend deck "compose $vector values [join [lmap value $values {string cat ( $value )}]]"
    }
    lappend deck {*}$lines
    foreach figure $figures {
        lappend deck "print $figure"
    }
    lappend deck ".endc" ".end"
    set folder [rocsa::run_folder [run_name $name]]
    rocsa::write_text [file join $folder vectors.spice] [join $deck \n]\n
    return [rocsa::figures [rocsa::ngspice $folder vectors.spice] $figures $folder]
}

# points of S-parameters (s11 s12 s21 s22, each {re im}), one for each part of the 0/0 rule
set points {
    output_open    {{0.333333333333 0} {0 0} {0 0} {1 0}}
    input_open     {{-1 0} {0 0} {0 0} {0 0.5}}
    both_open      {{1 0} {0 0} {0 0} {-1 0}}
    input_matched  {{0 0} {0 0} {0 0} {0.5 0}}
    input_active   {{3 0} {0 0} {0 0} {1 0}}
    output_fed     {{0.5 0} {0.01 0} {0.1 0} {1 0}}
    rounded_open   {{0.333333333333 0} {0 0} {0 0} {1.0000000000000004 0}}
    general        {{0.3 0.2} {0.05 -0.02} {2.0 -1.0} {0.4 -0.3}}
    general_mirror {{0.4 -0.3} {2.0 -1.0} {0.05 -0.02} {0.3 0.2}}
}

# just past the floor of 1e-9: the top of mu-prime (1 - |S22|^2), and its bottom (|S11| times
# its top, with nothing transmitted)
foreach {name top} {top_below 0.9e-9 top_above 1.1e-9} {
    lappend points $name [list {0.333333333333 0} {0 0} {0 0} [list [format %.17g [expr {sqrt(1 - $top)}]] 0]]
}
foreach {name bottom} {bottom_below 0.9e-9 bottom_above 1.1e-9} {
    lappend points $name [list [list [expr {$bottom/0.75}] 0] {0 0} {0 0} {0.5 0}]
}

proc point_vectors {} {
    set vectors [dict create]
    foreach parameter {11 12 21 22} {
        dict set vectors re$parameter {}
        dict set vectors im$parameter {}
    }
    foreach {name point} $::points {
        foreach parameter {11 12 21 22} value $point {
            dict lappend vectors re$parameter [lindex $value 0]
            dict lappend vectors im$parameter [lindex $value 1]
        }
    }
    return $vectors
}

proc point_figures {} {
    set lines {}
    foreach parameter {11 12 21 22} {
        lappend lines "let dd$parameter = re$parameter + j(im$parameter)"
    }
    lappend lines {*}[rocsa::benches::mu dd]
    set figures {}
    set index 0
    foreach {name point} $::points {
        lappend lines "let k_$name = k_dd\[$index\]" "let void_$name = void_dd\[$index\]" \
            "let mup_$name = mup_dd\[$index\]" "let mup_void_$name = mup_dd_void\[$index\]"
        lappend figures k_$name void_$name mup_$name mup_void_$name
        incr index
    }
    return [list $lines $figures]
}

# mu and mu-prime of a point, in closed form
proc point_ratios {name} {
    lassign [dict get $::points $name] s11 s12 s21 s22
    return [stability [dict create s11 $s11 s12 $s12 s21 $s21 s22 $s22]]
}

proc expected_least {name} {
    return [tcl::mathfunc::min {*}[point_ratios $name]]
}

set point_results ""
proc point_results {} {
    if {$::point_results eq ""} {
        lassign [point_figures] lines figures
        set ::point_results [vector_run points [point_vectors] $lines $figures]
    }
    return $::point_results
}

# the 0/0 rule, point by point

test stability-output-open {|S22| = 1 with nothing transmitted: mu-prime is 0/0 and mu = 1/|S22| = 1 decides} -body {
    compare [point_results] {k_output_open 1 1e-6 void_output_open 0 0}
} -result {}

test stability-input-open {|S11| = 1 with nothing transmitted: mu is 0/0 and mu-prime = 1/|S11| = 1 decides} -body {
    compare [point_results] {k_input_open 1 1e-6 void_input_open 0 0}
} -result {}

test stability-both-open {both ports reflecting fully with nothing transmitted leave the point void} -body {
    compare [point_results] {void_both_open 1 0}
} -result {}

test stability-bottom-alone {a bottom alone at zero is raised to the floor, far above 1, and mu decides} -body {
    compare [point_results] {k_input_matched 2 1e-6 void_input_matched 0 0}
} -result {}

test stability-active-kept {an active input (|S11| = 3) beside a 0/0 mu-prime still reads mu = -1} -body {
    compare [point_results] {k_input_active -1 1e-6 void_input_active 0 0}
} -result {}

test stability-fed-back {a vanishing top over a real bottom reads 0, because the point is marginal} -body {
    compare [point_results] {k_output_fed 0 1e-12 void_output_fed 0 0}
} -result {}

test stability-rounded {|S22| a rounding above 1 gives a top below zero, which is left out, not read as unstable} -body {
    compare [point_results] [list k_rounded_open 1 1e-6 void_rounded_open 0 0]
} -result {}

test stability-general {a bilateral point agrees with Edwards and Sinsky in closed form} -body {
    set expected [expected_least general]
    compare [point_results] [list k_general $expected [expr {1e-6*abs($expected)}] void_general 0 0]
} -result {}

test stability-general-mirror {the same point with its ports exchanged, so that the other ratio is the least} -body {
    lassign [point_ratios general] mu mu_prime
    lassign [point_ratios general_mirror] mirror_mu mirror_prime
    set problems {}
    if {!(abs($mu - $mirror_prime) < 1e-12 && abs($mu_prime - $mirror_mu) < 1e-12 && abs($mu - $mu_prime) > 0.01)} {
        lappend problems "the mirror does not exchange two unequal ratios: $mu $mu_prime, $mirror_mu $mirror_prime"
    }
    set expected [expected_least general_mirror]
    concat $problems [compare [point_results] [list k_general_mirror $expected [expr {1e-6*abs($expected)}]]]
} -result {}

# just above, the bottom (a third of the top) is still below the floor and is raised to it,
# so mu-prime reads 1.1 in place of 3: still above 1, and mu = 1/|S22| decides
test stability-floor-top {a top of mu-prime just below the floor is left out, one just above is read} -body {
    set top 1.1e-9
    set bottom [expr {$top/3}]
    compare [point_results] [list mup_void_top_below 1 0 mup_void_top_above 0 0 \
        mup_top_above [expr {$top/max($bottom, 1e-9)}] 1e-6 \
        k_top_below [expr {1/sqrt(1 - 0.9e-9)}] 1e-6 k_top_above [expr {1/sqrt(1 - $top)}] 1e-6]
} -result {}

test stability-floor-bottom {a bottom just below the floor is raised to it, one just above is read} -body {
    compare [point_results] [list \
        mup_void_bottom_below 0 0 mup_bottom_below [expr {0.75/1e-9}] 1e2 \
        mup_void_bottom_above 0 0 mup_bottom_above [expr {0.75/1.1e-9}] 1e2 \
        k_bottom_below 2 1e-6 k_bottom_above 2 1e-6]
} -result {}

test stability-decibels {an exact zero reads as -300 dB, and other values as db does} -body {
    set lines [list "let level = [rocsa::benches::decibels samples]" \
        "let zero = level\[0\]" "let tenth = level\[1\]" "let negative = level\[2\]"]
    vector_run decibels {samples {0 0.1 -10}} $lines {zero tenth negative}
} -result {zero -3.00000e+02 tenth -2.00000e+01 negative 2.000000e+01}

# masks and the least

proc mask_run {name frequencies values function low high} {
    set lines [list "let f = frequency_values" "let mask = [rocsa::benches::range_mask $low $high]" \
        "let picked = [rocsa::benches::masked $function samples mask]"]
    set result [vector_run $name [dict create frequency_values $frequencies samples $values] $lines picked]
    return [dict get $result picked]
}

# points just past each edge carry the extreme value, and must be left out
test stability-mask-range {the 1 to 20 GHz least leaves out points just past both edges} -body {
    mask_run mask_range {999998000 1e9 2e10 20000002000} {0.5 2 3 0.7} vecmin 1e9 20e9
} -result 2.000000e+00

test stability-mask-range-order {the same with the inner values in the other order} -body {
    mask_run mask_range_order {999998000 1e9 2e10 20000002000} {0.5 3 2 0.7} vecmin 1e9 20e9
} -result 2.000000e+00

test stability-mask-band {the in-band greatest leaves out points just past both band edges} -body {
    mask_run mask_band {5149990000 5150e6 5895e6 5895010000} {0 -20 -15 0} vecmax 5150e6 5895e6
} -result -1.50000e+01

test stability-mask-band-order {the same with the inner values in the other order} -body {
    mask_run mask_band_order {5149990000 5150e6 5895e6 5895010000} {0 -15 -20 0} vecmax 5150e6 5895e6
} -result -1.50000e+01

test stability-mask-edges {points on the edges themselves are inside} -body {
    mask_run mask_edges {1e9 2e10} {4 5} vecmin 1e9 20e9
} -result 4.000000e+00

test stability-least-orders {the least of scalars in both orders, and beside the far value} -body {
    set lines [concat \
        [rocsa::benches::least first_low 1.5 2.5] \
        [rocsa::benches::least first_high 2.5 1.5] \
        [rocsa::benches::least beside_far 1e30 3 1e30] \
        [rocsa::benches::least all_far 1e30 1e30]]
    vector_run least {} $lines {first_low first_high beside_far all_far}
} -result {first_low 1.500000e+00 first_high 1.500000e+00 beside_far 3.000000e+00 all_far 1.000000e+30}

# bench runs on cases that reflect fully at 1 MHz

# unilateral half: mu = 1/|S22| and mu-prime = 1/|S11| at every frequency
proc unilateral_least {path frequency input_open} {
    set omega [expr {2*acos(-1)*$frequency}]
    set z0 [cx::real 50]

    # output: series capacitor onto 50 ohm shunted by an inductor; the transconductance is an open
    set c [element $path cop {cp outp}]
    set l [element $path lsp {cp gnd}]
    set r [element $path rtp {cp gnd}]
    set shunt [cx::div {1 0} [cx::add [cx::real [expr {1.0/$r}]] [list 0 [expr {-1.0/($omega*$l)}]]]]
    set z [cx::add [list 0 [expr {-1.0/($omega*$c)}]] $shunt]
    set s22 [cx::abs [cx::div [cx::sub $z $z0] [cx::add $z $z0]]]

    if {$input_open} {
        set c [element $path cip {inp bp}]
        set l [element $path lbp {bp gnd}]
        set r [element $path rbp {bp gnd}]
        set shunt [cx::div {1 0} [cx::add [cx::real [expr {1.0/$r}]] [list 0 [expr {-1.0/($omega*$l)}]]]]
        set z [cx::add [list 0 [expr {-1.0/($omega*$c)}]] $shunt]
    } else {
        set z [cx::real [element $path rinp {inp gnd}]]
    }
    set s11 [cx::abs [cx::div [cx::sub $z $z0] [cx::add $z $z0]]]
    return [expr {min(1.0/$s22, 1.0/$s11)}]
}

# least of the hand values over both grids of the bench within low to high
proc unilateral_figure {path low high input_open} {
    set frequencies {}
    for {set step 0} {$step <= 500} {incr step} {
        lappend frequencies [expr {1e6 * 10**($step/100.0)}]
    }
    for {set step 0} {$step <= 190} {incr step} {
        lappend frequencies [expr {1e9 + $step*100e6}]
    }
    set least 1e30
    foreach frequency $frequencies {
        if {$frequency >= $low*(1 - 1e-9) && $frequency <= $high*(1 + 1e-9)} {
            set least [expr {min($least, [unilateral_least $path $frequency $input_open])}]
        }
    }
    return $least
}

test stability-case-exact {open_output.spice reflects exactly 1 at 1 MHz with nothing transmitted} -body {
    set path [file join $cases open_output.spice]
    set setup [rocsa::benches::setup [typical] $path]
    set lines [rocsa::benches::header sparam $setup]
    lappend lines {*}[lsearch -all -inline -regexp [rocsa::benches::sparam_body] {^vp[1-4] }]
    lappend lines ".control" "sp lin 1 1e6 1e6"
    lappend lines {*}[rocsa::benches::mixed_mode]
    lappend lines "let dd_top = 1 - mag(dd22)*mag(dd22)" "let cc_top = 1 - mag(cc22)*mag(cc22)"
    lappend lines "let dd_loop = mag(dd12*dd21)" "let cc_loop = mag(cc12*cc21)"
    lappend lines "print dd_top" "print cc_top" "print dd_loop" "print cc_loop" ".endc" ".end"
    set folder [rocsa::run_folder [run_name exact]]
    rocsa::write_text [file join $folder exact.spice] [join $lines \n]\n
    rocsa::figures [rocsa::ngspice $folder exact.spice] {dd_top cc_top dd_loop cc_loop} $folder
} -result {dd_top 0.000000e+00 cc_top 0.000000e+00 dd_loop 0.000000e+00 cc_loop 0.000000e+00}

test stability-case-open-output {the bench prints every figure on open_output.spice, mu from 1/|S22| in closed form} -body {
    set path [file join $cases open_output.spice]
    set figures [bench_run sparam open_output.spice open_output]
    set in_range [unilateral_figure $path 1e9 20e9 0]
    set wide [unilateral_figure $path 1e6 100e9 0]
    set problems [compare $figures [list mu_min $in_range 2e-6 mu_cm_min $in_range 2e-6 mu_wide_min $wide 2e-6]]
    if {[dict size $figures] != [llength [rocsa::benches::names sparam]]} {
        lappend problems "figures: $figures"
    }
    set problems
} -result {}

test stability-case-open-ports {on open_ports.spice the wide figure is withheld and the step names it} -body {
    set message [error_of {bench_run sparam open_ports.spice open_ports}]
    set folder [run_folder_of open_ports]
    set problems {}
    if {$message ne "$folder: figure 'mu_wide_min' is missing"} {
        lappend problems "message: $message"
    }

    # the figures of 1 to 20 GHz are still printed, and right
    set log [rocsa::read_text [file join $folder run.log]]
    if {![regexp -line {^mu_wide_min is withheld: } $log]} {
        lappend problems "no note on the withheld figure"
    }
    set path [file join $cases open_ports.spice]
    set in_range [unilateral_figure $path 1e9 20e9 1]
    concat $problems [compare [rocsa::figures $log {mu_min mu_cm_min} $folder] \
        [list mu_min $in_range 2e-6 mu_cm_min $in_range 2e-6]]
} -result {}

finish
