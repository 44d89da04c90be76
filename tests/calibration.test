source [file join [file dirname [file normalize [info script]]] common.tcl]

# The attenuators are a pi pad in each half with resistors across the inputs (rxi) and outputs
# (rxo). In the differential half-circuit the middle of each cross resistor is a virtual ground,
# so it adds a shunt of half its value, and in the common-mode half-circuit it carries no current.
# Sdd is referred to 100 ohm and Scc to 25 ohm, which is 50 ohm for each half in both.
proc attenuator_hand {case} {
    set path [file join $::cases $case]
    set ra [element $path rap {inp gnd}]
    set rs [element $path rsp {inp outp}]
    set rb [element $path rbp {outp gnd}]
    foreach {p n nodes} {rap ran {inp gnd} rsp rsn {inp outp} rbp rbn {outp gnd}} {
        if {[element $path $p $nodes] != [element $path $n [string map {inp inn outp outn} $nodes]]} {
            error "$path: $p and $n differ"
        }
    }
    set cross_in 0.0
    set cross_out 0.0
    if {[set value [optional_element $path rxi {inp inn}]] ne ""} {
        set cross_in [expr {2.0/$value}]
    }
    if {[set value [optional_element $path rxo {outp outn}]] ne ""} {
        set cross_out [expr {2.0/$value}]
    }
    set series [cx::real [expr {1.0/$rs}]]
    set dd [pi_sparameters [cx::real [expr {1.0/$ra + $cross_in}]] $series [cx::real [expr {1.0/$rb + $cross_out}]]]
    set cc [pi_sparameters [cx::real [expr {1.0/$ra}]] $series [cx::real [expr {1.0/$rb}]]]
    lassign [stability $dd] mu_dd mu_prime_dd
    lassign [stability $cc] mu_cc mu_prime_cc
    set vdd [dict get [typical] vdd]
    return [dict create \
        gain_db [decibels [cx::abs [dict get $dd s21]]] \
        s11_db [decibels [cx::abs [dict get $dd s11]]] \
        mu_dd $mu_dd mu_prime_dd $mu_prime_dd mu_cc $mu_cc mu_prime_cc $mu_prime_cc \
        mu_min [expr {min($mu_dd, $mu_prime_dd)}] \
        mu_cm_min [expr {min($mu_cc, $mu_prime_cc)}] \
        mu_wide_min [expr {min($mu_dd, $mu_prime_dd, $mu_cc, $mu_prime_cc)}] \
        icc_ma [expr {1000.0*$vdd/[element $path rvcc {vcc gnd}]}]]
}

# within 0.01 dB and 0.001 in mu, far inside the 6 dB of a factor of 2
proc attenuator_check {case} {
    set hand [attenuator_hand $case]
    set figures [bench_run sparam $case [file rootname $case]]
    set expected {}
    foreach {name tolerance} {gain_db 0.01 s11_db 0.01 mu_min 0.001 mu_cm_min 0.001 mu_wide_min 0.001} {
        lappend expected $name [dict get $hand $name] $tolerance
    }
    lappend expected imbalance_db 0 1e-6 phase_imbalance_deg 0 1e-6 gain_ripple_db 0 1e-6 gain_ripple_6e_db 0 1e-6
    return [compare $figures $expected]
}

test calibration-attenuator {the sparam bench on attenuator.spice agrees with the pi pad in closed form} -body {
    attenuator_check attenuator.spice
} -result {}

test calibration-attenuator-mirror {the same pad with its sides exchanged} -body {
    attenuator_check attenuator_mirror.spice
} -result {}

test calibration-attenuator-light {light shunts, where the common mode is the less stable} -body {
    attenuator_check attenuator_light.spice
} -result {}

# the cases must make every pick go both ways, or the calibration proves less than it seems
test calibration-orders {mu against mu-prime and dd against cc are each least in one case and not the other} -body {
    set normal [attenuator_hand attenuator.spice]
    set mirror [attenuator_hand attenuator_mirror.spice]
    set light [attenuator_hand attenuator_light.spice]
    list \
        [expr {[dict get $normal mu_dd] < [dict get $normal mu_prime_dd]}] \
        [expr {[dict get $mirror mu_dd] < [dict get $mirror mu_prime_dd]}] \
        [expr {[dict get $normal mu_min] < [dict get $normal mu_cm_min]}] \
        [expr {[dict get $light mu_min] < [dict get $light mu_cm_min]}] \
        [expr {abs([dict get $normal s11_db] - [dict get $mirror s11_db]) > 1}]
} -result {1 0 1 0 1}

# a port swapped in the bench, or Sdd read as Scc, moves a figure well past its tolerance
test calibration-sensitivity {a swapped port or a swapped mode would be caught in attenuator.spice} -body {
    set hand [attenuator_hand attenuator.spice]
    set mirror [attenuator_hand attenuator_mirror.spice]
    set path [file join $cases attenuator.spice]
    set cc [pi_sparameters [cx::real [expr {1.0/[element $path rap {inp gnd}]}]] \
        [cx::real [expr {1.0/[element $path rsp {inp outp}]}]] [cx::real [expr {1.0/[element $path rbp {outp gnd}]}]]]
    list \
        [expr {abs([dict get $hand s11_db] - [dict get $mirror s11_db]) > 0.01}] \
        [expr {abs([dict get $hand gain_db] - [decibels [cx::abs [dict get $cc s21]]]) > 0.01}] \
        [expr {abs([dict get $hand mu_min] - [dict get $hand mu_cm_min]) > 0.001}]
} -result {1 1 1}

test calibration-dc {the dc bench reads the supply current of rvcc} -body {
    set hand [attenuator_hand attenuator_light.spice]
    compare [bench_run dc attenuator_light.spice dc_light] [list icc_ma [dict get $hand icc_ma] 1e-6]
} -result {}

# unequal halves: each half alone is a pi pad with a shunt capacitor at its output, and
# -outp/outn under differential drive is S21 of the p half over S21 of the n half
proc half_s21 {path half frequency} {
    set omega [expr {2*acos(-1)*$frequency}]
    set out out$half
    set ra [element $path ra$half [list in$half gnd]]
    set rs [element $path rs$half [list in$half $out]]
    set rb [element $path rb$half [list $out gnd]]
    set c [optional_element $path cb$half [list $out gnd]]
    if {$c eq ""} {
        set c 0.0
    }
    set s [pi_sparameters [cx::real [expr {1.0/$ra}]] [cx::real [expr {1.0/$rs}]] [list [expr {1.0/$rb}] [expr {$omega*$c}]]]
    return [dict get $s s21]
}

proc imbalance_hand {case} {
    set path [file join $::cases $case]
    set ratio [cx::div [half_s21 $path p 5.5e9] [half_s21 $path n 5.5e9]]
    set gain [cx::abs [cx::mul {0.5 0} [cx::add [half_s21 $path p 5.5e9] [half_s21 $path n 5.5e9]]]]
    return [dict create imbalance_db [decibels [cx::abs $ratio]] \
        phase_imbalance_deg [expr {[cx::arg $ratio]*180/acos(-1)}] gain_db [decibels $gain]]
}

proc imbalance_check {case} {
    set hand [imbalance_hand $case]
    set figures [bench_run sparam $case [file rootname $case]]
    return [compare $figures [list \
        imbalance_db [dict get $hand imbalance_db] 0.01 \
        phase_imbalance_deg [dict get $hand phase_imbalance_deg] 0.01 \
        gain_db [dict get $hand gain_db] 0.01]]
}

test calibration-weak-p {outp weaker and lagging: imbalance and phase below zero, as in closed form} -body {
    set hand [imbalance_hand weak_p.spice]
    concat [imbalance_check weak_p.spice] \
        [expr {[dict get $hand imbalance_db] < -0.5 && [dict get $hand phase_imbalance_deg] < -1 ? {} : "hand values not clearly negative: $hand"}]
} -result {}

test calibration-weak-n {outn weaker and lagging: imbalance and phase above zero, as in closed form} -body {
    set hand [imbalance_hand weak_n.spice]
    concat [imbalance_check weak_n.spice] \
        [expr {[dict get $hand imbalance_db] > 0.5 && [dict get $hand phase_imbalance_deg] > 1 ? {} : "hand values not clearly positive: $hand"}]
} -result {}

test calibration-dead-half {with outn exactly zero, the imbalance figures are withheld and the step names one} -body {
    set message [error_of {bench_run sparam dead_n.spice dead_n}]
    set folder [run_folder_of dead_n]
    set log [rocsa::read_text [file join $folder run.log]]
    list [string equal $message "$folder: figure 'imbalance_db' is missing"] \
        [regexp -all -line {^(imbalance_db|phase_imbalance_deg) is withheld: outp or outn is exactly zero$} $log] \
        [dict size [rocsa::figures $log {gain_db mu_min mu_cm_min mu_wide_min gain_ripple_db gain_ripple_6e_db s11_db} $folder]]
} -result {1 2 7}

test calibration-case-garbled {a case without an element the closed-form model needs fails} -body {
    set path [file join [scratch garbled] attenuator.spice]
    rocsa::write_text $path [regsub -line {^rsp .*$} [rocsa::read_text [file join $cases attenuator.spice]] {}]
    error_of {element $path rsp {inp outp}}
} -match glob -result {*: no element rsp}

test calibration-case-miswired {a case whose element sits on other nodes than the closed-form model fails} -body {
    set path [file join [scratch miswired] attenuator.spice]
    rocsa::write_text $path [regsub -line {^rxi inp inn } [rocsa::read_text [file join $cases attenuator.spice]] {rxi inp outn }]
    error_of {attenuator_hand $path}
} -match glob -result {*: rxi connects inp outn, the closed-form model has inp inn}

finish
