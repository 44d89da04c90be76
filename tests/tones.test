source [file join [file dirname [file normalize [info script]]] common.tcl]

proc tones_case {name} {
    return [file join $::cases tones $name]
}

# .param values of a case netlist, by lower-case name
proc case_parameters {path} {
    set parameters [dict create]
    foreach {line body} [regexp -all -line -inline {^\s*\.param\s+(.*)$} [rocsa::read_text $path]] {
        foreach {match name value} [regexp -all -inline {([A-Za-z_]\w*)\s*=\s*(\S+)} $body] {
            dict set parameters [string tolower $name] [rocsa::schematic::spice_value $value]
        }
    }
    return $parameters
}

proc case_parameter {path name} {
    set parameters [case_parameters $path]
    if {![dict exists $parameters $name]} {
        error "$path: no .param $name"
    }
    return [dict get $parameters $name]
}

proc dbm {watts} {
    return [expr {10*log10($watts/1e-3)}]
}

# output power of both load halves for an amplitude at the stage's own output, which the 50 ohm
# in series and the 50 ohm load halve
proc load_dbm {stage_amplitude} {
    set half [expr {$stage_amplitude/2.0}]
    return [dbm [expr {2*$half*$half/(2*50.0)}]]
}

# per-tone amplitude at the stage input, behind the 50/50 divider of source and input resistor
proc stage_input {dbm} {
    return [expr {[rocsa::benches::amplitude $dbm]/2.0}]
}

# cubic stage under two tones

proc cubic_drive {path dbm} {
    set a1 [case_parameter $path a1]
    set a3 [case_parameter $path a3]
    set b [stage_input $dbm]
    return [dict create \
        tone [load_dbm [expr {$a1*$b - 2.25*$a3*$b**3}]] \
        im3 [load_dbm [expr {0.75*$a3*$b**3}]]]
}

proc cubic_hand {path} {
    set low_dbm [dict get $rocsa::benches::twotone_plan low_dbm]
    set high_dbm [expr {$low_dbm + [dict get $rocsa::benches::twotone_plan step_db]}]
    set low [cubic_drive $path $low_dbm]
    set high [cubic_drive $path $high_dbm]
    set tone [dict get $low tone]
    set im3 [dict get $low im3]

    # the intercept of the small-signal lines, where a1*B meets (3/4)*a3*B^3
    set a1 [case_parameter $path a1]
    set a3 [case_parameter $path a3]
    set intercept [load_dbm [expr {$a1*sqrt(4.0*$a1/(3.0*$a3))}]]

    return [dict create tone_dbm $tone im3_dbm $im3 \
        oip3_dbm [expr {$tone + ($tone - $im3)/2}] \
        im3_slope [expr {([dict get $high im3] - $im3)/([dict get $high tone] - $tone)}] \
        intercept_dbm $intercept]
}

test tones-cubic-hand {the cubic case sits where IM3 grows near 3 dB per dB and the fundamental barely compresses} -body {
    set hand [cubic_hand [tones_case cubic.spice]]
    list \
        [expr {abs([dict get $hand im3_slope] - 3) < 0.1}] \
        [expr {abs([dict get $hand oip3_dbm] - [dict get $hand intercept_dbm]) < 0.1}] \
        [expr {[dict get $hand tone_dbm] - [dict get $hand im3_dbm] > 40}]
} -result {1 1 1}

test tones-twotone-cubic {the twotone bench on the cubic stage agrees with the two-tone products in closed form} -body {
    set hand [cubic_hand [tones_case cubic.spice]]
    set figures [bench_run twotone tones/cubic.spice twotone_cubic]
    compare $figures [list \
        oip3_dbm [dict get $hand oip3_dbm] 0.2 \
        oip3_dbm [dict get $hand intercept_dbm] 0.2 \
        im3_slope [dict get $hand im3_slope] 0.05 \
        tone_dbm [dict get $hand tone_dbm] 0.05 \
        im3_dbm [dict get $hand im3_dbm] 0.05 \
        settle_worst_pct 0 0.01]
} -result {}

# a tone read in an IM3 bin moves tone_dbm, im3_dbm and oip3_dbm by tens of dB, and a factor of 2
# in power moves each by 3 dB
test tones-twotone-sensitivity {swapped tone and IM3 bins lie far outside the tolerances of the cubic case} -body {
    set hand [cubic_hand [tones_case cubic.spice]]
    set swapped [expr {[dict get $hand im3_dbm] + ([dict get $hand im3_dbm] - [dict get $hand tone_dbm])/2}]
    list \
        [expr {[dict get $hand tone_dbm] - [dict get $hand im3_dbm] > 0.05}] \
        [expr {abs([dict get $hand oip3_dbm] - $swapped) > 0.2}]
} -result {1 1}

test tones-twotone-floor {on the linear stage the tone is exact and IM3 lies over 60 dB below the cubic case} -body {
    set hand [cubic_hand [tones_case cubic.spice]]
    set figures [bench_run twotone tones/linear.spice twotone_linear]
    set b [stage_input [dict get $rocsa::benches::twotone_plan low_dbm]]
    set tone [load_dbm [expr {[case_parameter [tones_case linear.spice] a1]*$b}]]
    list \
        [compare $figures [list tone_dbm $tone 0.05]] \
        [expr {[dict get $hand im3_dbm] - [dict get $figures im3_dbm] > 60}]
} -result {{} 1}

# tanh stage under one tone

# fundamental amplitude of tanh(k*cos(theta)); the trapezoidal rule is exact to rounding here
# because the integrand is smooth and periodic
proc tanh_fundamental {k} {
    set count 512
    set sum 0.0
    for {set i 0} {$i < $count} {incr i} {
        set theta [expr {2*acos(-1)*$i/$count}]
        set sum [expr {$sum + tanh($k*cos($theta))*cos($theta)}]
    }
    return [expr {2*$sum/$count}]
}

proc tanh_compression {k} {
    return [expr {20*log10($k/[tanh_fundamental $k])}]
}

proc tanh_output_dbm {path dbm} {
    set a [case_parameter $path a]
    set swing [case_parameter $path vs]
    set k [expr {$a*[stage_input $dbm]/$swing}]
    return [load_dbm [expr {$swing*[tanh_fundamental $k]}]]
}

proc tanh_hand {path} {
    set a [case_parameter $path a]
    set swing [case_parameter $path vs]
    set target [dict get $rocsa::benches::p1db_plan compression_db]

    # bisection in k = a*B/vs for the compression target
    set low 1e-3
    set high 10.0
    for {set i 0} {$i < 80} {incr i} {
        set middle [expr {($low + $high)/2}]
        if {[tanh_compression $middle] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set k [expr {($low + $high)/2}]
    set amplitude [expr {2*$k*$swing/$a}]
    set gain [expr {20*log10($a/2.0)}]
    set input [dbm [expr {$amplitude**2/200}]]
    return [dict create gain_ss_db $gain ip1db_dbm $input op1db_dbm [expr {$input + $gain - $target}]]
}

# drives in steps of 0.5 dB, each printed as sweep_cI (compression) and sweep_pI (output in dBm)
proc p1db_sweep {case name drives} {
    set path [tones_case $case]
    set plan $rocsa::benches::p1db_plan
    set timing [rocsa::benches::p1db_timing]
    set lines [rocsa::benches::header p1db [rocsa::benches::setup [typical] $path]]
    lappend lines {*}[rocsa::benches::source_lines [list [dict get $plan frequency]]]
    lappend lines ".control" "unset units" "setplot new" "set state = \$curplot"
    lappend lines {*}[rocsa::benches::state_lines {pout gain icc settle settle_worst}]
    lappend lines "let gain_ss = 1" "let amp = [rocsa::benches::amplitude [dict get $plan small_dbm]]"
    lappend lines {*}[rocsa::benches::p1db_step $timing] "let gain_ss = gain" ""
    set names {}
    set index 0
    foreach drive $drives {
        lappend lines "* $drive dBm" "let amp = [rocsa::benches::amplitude $drive]"
        lappend lines {*}[rocsa::benches::p1db_step $timing]
        lappend lines "let sweep_c$index = compression" "let sweep_p$index = 10*log10(pout/1e-3)"
        lappend lines "print sweep_c$index" "print sweep_p$index" ""
        lappend names sweep_c$index sweep_p$index
        incr index
    }
    lappend lines ".endc" ".end"

    set folder [rocsa::run_folder [run_name $name]]
    rocsa::write_text [file join $folder sweep.spice] [join $lines \n]\n
    set figures [rocsa::figures [rocsa::ngspice $folder sweep.spice] $names $folder]
    set points {}
    set index 0
    foreach drive $drives {
        lappend points $drive [dict get $figures sweep_c$index] [dict get $figures sweep_p$index]
        incr index
    }
    return $points
}

# output where the compression crosses the target between two sweep points, straight in dB
proc sweep_crossing {points target} {
    foreach {drive compression output} $points {
        if {[info exists before_compression] && $before_compression < $target && $compression >= $target} {
            set fraction [expr {($target - $before_compression)/($compression - $before_compression)}]
            return [expr {$before_output + $fraction*($output - $before_output)}]
        }
        set before_compression $compression
        set before_output $output
    }
    error "the sweep never crosses $target dB: $points"
}

test tones-tanh-hand {the tanh case needs one widening of the start drive, and its small drive is linear} -body {
    set path [tones_case tanh.spice]
    set hand [tanh_hand $path]
    set plan $rocsa::benches::p1db_plan
    set small [dict get $plan small_dbm]
    list \
        [expr {[dict get $hand ip1db_dbm] > [dict get $plan start_dbm]}] \
        [expr {[dict get $hand ip1db_dbm] < [dict get $plan start_dbm] + [dict get $plan widen_db]}] \
        [expr {abs([tanh_output_dbm $path $small] - $small - [dict get $hand gain_ss_db]) < 0.002}] \
        [expr {abs([tanh_output_dbm $path [dict get $hand ip1db_dbm]] - [dict get $hand op1db_dbm]) < 1e-6}]
} -result {1 1 1 1}

test tones-p1db-tanh {the p1db bench on the tanh stage agrees with the closed form and with a plain sweep} -body {
    set hand [tanh_hand [tones_case tanh.spice]]
    set figures [bench_run p1db tones/tanh.spice p1db_tanh]
    set centre [expr {round(2*[dict get $hand ip1db_dbm])/2.0}]
    set drives [lmap step {-3 -2 -1 0 1 2 3} {expr {$centre + 0.5*$step}}]
    set swept [sweep_crossing [p1db_sweep tanh.spice p1db_tanh_sweep $drives] 1.0]
    compare $figures [list \
        op1db_dbm [dict get $hand op1db_dbm] 0.1 \
        op1db_dbm $swept 0.1 \
        ip1db_dbm [dict get $hand ip1db_dbm] 0.1 \
        gain_ss_db [dict get $hand gain_ss_db] 0.01 \
        compression_db 1 0.02 \
        icc_driven_ma [expr {1000.0*[dict get [typical] vdd]/[element [tones_case tanh.spice] rvcc {vcc gnd}]}] 1e-6]
} -result {}

# greatest voltages of the held kit devices

proc peaks_check {case name vce mos} {
    set figures [bench_run p1db tones/$case $name]
    set hand [tanh_hand [tones_case $case]]
    compare $figures [list \
        vce_peak_v $vce 0.003 \
        mos_vmax_v $mos 0.003 \
        op1db_dbm [dict get $hand op1db_dbm] 0.1]
}

test tones-peaks-first {the greater vce and the greater pmos voltage on the first of two devices} -body {
    peaks_check peaks.spice peaks 1.3 1.5
} -result {}

test tones-peaks-second {the greater vce and the greater pmos voltage on the second of two devices} -body {
    peaks_check peaks_swapped.spice peaks_swapped 1.3 1.5
} -result {}

test tones-peaks-rest {a pmos voltage that is greatest at the operating point alone sets mos_vmax_v} -body {
    peaks_check peaks_rest.spice peaks_rest 1.3 2.0
} -result {}

test tones-peaks-orders {the device with the greater swing is first in one case and second in the other} -body {
    lmap case {peaks.spice peaks_swapped.spice} {
        set text [rocsa::read_text [tones_case $case]]
        lmap prefix {vc vd} {
            regexp -line [format {^%s1 .* sin\(\S+ (\S+) } $prefix] $text -> first
            regexp -line [format {^%s2 .* sin\(\S+ (\S+) } $prefix] $text -> second
            expr {$first > $second}
        }
    }
} -result {{1 1} {0 0}}

# runs that must fail

test tones-p1db-linear {without compression the p1db bench withholds op1db_dbm and the run fails} -body {
    set message [error_of {bench_run p1db tones/linear.spice p1db_linear}]
    set folder [run_folder_of p1db_linear]
    set log [rocsa::read_text [file join $folder run.log]]
    set plan $rocsa::benches::p1db_plan
    set reach [expr {[dict get $plan start_dbm] + [dict get $plan widen_steps]*[dict get $plan widen_db]}]
    list \
        [string match "$folder: figure '*' is missing" $message] \
        [error_of {rocsa::figures $log op1db_dbm $folder}] \
        [regexp -line "^op1db_dbm is withheld: no drive up to $reach dBm compresses the gain by 1 dB\$" $log] \
        [dict size [rocsa::figures $log {gain_ss_db settle_worst_pct} $folder]]
} -result [list 1 "[run_folder_of p1db_linear]: figure 'op1db_dbm' is missing" 1 2]

test tones-p1db-drift {a supply current that moves between the last two windows withholds op1db_dbm} -body {
    set message [error_of {bench_run p1db tones/drift.spice p1db_drift}]
    set log [rocsa::read_text [file join [run_folder_of p1db_drift] run.log]]
    list \
        [string match "*: figure '*' is missing" $message] \
        [regexp -line {^op1db_dbm is withheld: the supply current of one step moved by more than 1(?:\.0)? % between its last two windows$} $log] \
        [regexp -line {^op1db_dbm = } $log]
} -result {1 1 0}

test tones-twotone-drift {a supply current that moves within the window withholds oip3_dbm} -body {
    set message [error_of {bench_run twotone tones/drift.spice twotone_drift}]
    set folder [run_folder_of twotone_drift]
    set log [rocsa::read_text [file join $folder run.log]]
    list \
        [string equal $message "$folder: figure 'oip3_dbm' is missing"] \
        [regexp -line {^oip3_dbm is withheld: the supply current moved by more than 1(?:\.0)? % between the halves of a window$} $log] \
        [expr {[dict get [rocsa::figures $log settle_worst_pct] settle_worst_pct] > 1}]
} -result {1 1 1}

test tones-garbled-stage {a stage with no value fails both benches instead of giving figures} -body {
    lmap bench {p1db twotone} {
        outcome {bench_run $bench tones/garbled.spice ${bench}_garbled}
    }
} -result {fails fails}

# a two-tone deck whose linearized plot is missing or lacks the outputs
proc damaged_twotone {name from to} {
    set setup [rocsa::benches::setup [typical] [tones_case cubic.spice]]
    set text [rocsa::benches::deck twotone $setup]
    set damaged [string map [list $from $to] $text]
    if {$damaged eq $text} {
        error "the deck holds no '$from'"
    }
    return [outcome {rocsa::benches::run_deck twotone [run_name $name] $damaged}]
}

test tones-twotone-no-linearize {a two-tone deck without its linearized plot fails} -body {
    damaged_twotone twotone_no_linearize "linearize v(outp) v(outn) vcc#branch\n" ""
} -result fails

test tones-twotone-no-outputs {a two-tone deck whose linearized plot lacks the outputs fails} -body {
    damaged_twotone twotone_no_outputs "linearize v(outp) v(outn) vcc#branch" "linearize vcc#branch"
} -result fails

test tones-figures-missing {output that lacks a figure fails, and so does one that is not a number} -body {
    list \
        [error_of {rocsa::figures "tone_dbm = -30\nim3_dbm = -92.5\n" {tone_dbm im3_dbm oip3_dbm}}] \
        [error_of {rocsa::figures "op1db_dbm = -inf\n" {op1db_dbm}}]
} -result {{output: figure 'oip3_dbm' is missing} {output: figure 'op1db_dbm' is not a number (-inf)}}

# settling limit, just inside and just past, with a supply current that ramps linearly

# a copy of a case with its .param values replaced
proc case_with {name case values} {
    set text [rocsa::read_text [tones_case $case]]
    foreach {parameter value} $values {
        set changed [regsub -line "^(\\.param .*\\m$parameter)=\\S+" $text "\\1=$value" text]
        if {!$changed} {
            error "[tones_case $case]: no .param $parameter"
        }
    }
    set path [file join [scratch $name] $case]
    rocsa::write_text $path $text
    return $path
}

# ramp rate that moves the mean current of the later of two windows by the ratio given against
# the earlier, where both hold samples a step apart and the later one ends a step before stop
proc ramp_rate {ratio window later_mean} {
    return [expr {$ratio/($window - $ratio*$later_mean)}]
}

proc p1db_ramp {ratio} {
    set timing [rocsa::benches::p1db_timing]
    set step [dict get $timing step]
    set count [dict get $timing count]
    set later [expr {[dict get $timing stop] - ($count + 1)*$step/2.0}]
    return [ramp_rate $ratio [expr {$count*$step}] $later]
}

proc twotone_ramp {ratio} {
    set plan $rocsa::benches::twotone_plan
    set step [expr {[dict get $plan window]/[dict get $plan points]}]
    set half [expr {[dict get $plan points]/2}]
    set later [expr {[dict get $plan settle] + [dict get $plan window] - ($half + 1)*$step/2.0}]
    return [ramp_rate $ratio [expr {$half*$step}] $later]
}

proc settle_run {bench ratio name} {
    set path [case_with $name settle_ramp.spice [list k [${bench}_ramp $ratio]]]
    set status [catch {rocsa::benches::run $bench $path [typical] [run_name $name]} message]
    set log [rocsa::read_text [file join [run_folder_of $name] run.log]]
    set settle [dict get [rocsa::figures $log settle_worst_pct [run_folder_of $name]] settle_worst_pct]
    set withheld [regexp -line {^\S+ is withheld: the supply current} $log]
    return [list $status [expr {abs($settle - 100*$ratio) < 0.005}] $withheld]
}

test tones-p1db-settle-inside {a supply current that moves by 0.9 % between the windows passes, and the bench reads 0.9 %} -body {
    settle_run p1db 0.009 p1db_settle_inside
} -result {0 1 0}

test tones-p1db-settle-past {a supply current that moves by 1.1 % between the windows withholds the figures} -body {
    settle_run p1db 0.011 p1db_settle_past
} -result {1 1 1}

test tones-twotone-settle-inside {a supply current that moves by 0.9 % between the halves of the window passes} -body {
    settle_run twotone 0.009 twotone_settle_inside
} -result {0 1 0}

test tones-twotone-settle-past {a supply current that moves by 1.1 % between the halves of the window withholds OIP3} -body {
    settle_run twotone 0.011 twotone_settle_past
} -result {1 1 1}

# the worst settling over steps and drives, with only the small or only the large drives drifting
proc gated_run {bench sense level ratio name} {
    set path [case_with $name settle_gated.spice [list k [${bench}_ramp $ratio] sense $sense level $level]]
    set status [catch {rocsa::benches::run $bench $path [typical] [run_name $name]}]
    set log [rocsa::read_text [file join [run_folder_of $name] run.log]]
    set settle [dict get [rocsa::figures $log settle_worst_pct [run_folder_of $name]] settle_worst_pct]
    return [list $status [expr {abs($settle - 100*$ratio) < 0.05}]]
}

test tones-p1db-settle-orders {the worst step is kept whether the small-signal step or the large drives drift} -body {
    list [gated_run p1db -1 0.05 0.02 p1db_gated_small] [gated_run p1db 1 0.05 0.02 p1db_gated_large]
} -result {{1 1} {1 1}}

test tones-twotone-settle-orders {the worse drive is kept whether the lower or the upper drive drifts} -body {
    list [gated_run twotone -1 0.025 0.02 twotone_gated_low] [gated_run twotone 1 0.025 0.02 twotone_gated_high]
} -result {{1 1} {1 1}}

# the worse IM3 product, below the tones in one case and above them in the other

# output per half over the stage's own voltage at a frequency, with the case's capacitor
proc filter_gain {case frequency} {
    set omega [expr {2*acos(-1)*$frequency}]
    set c [case_parameter [tones_case $case] c]
    set admittance [list 0.0 [expr {$omega*$c}]]
    if {$case eq "cubic_lowpass.spice"} {
        set load [cx::div {1.0 0.0} [cx::add {0.02 0.0} $admittance]]
        return [cx::abs [cx::div $load [cx::add {50.0 0.0} $load]]]
    }
    set series [cx::div {1.0 0.0} $admittance]
    return [cx::abs [cx::div {50.0 0.0} [cx::add {100.0 0.0} $series]]]
}

proc filtered_hand {case} {
    set path [tones_case $case]
    set a1 [case_parameter $path a1]
    set a3 [case_parameter $path a3]
    set b [stage_input [dict get $rocsa::benches::twotone_plan low_dbm]]
    set tone_amplitude [expr {$a1*$b - 2.25*$a3*$b**3}]
    set im3_amplitude [expr {0.75*$a3*$b**3}]
    set powers {}
    foreach {tag frequency amplitude} [list im_low 5.35e9 $im3_amplitude tone_low 5.45e9 $tone_amplitude \
                                           tone_high 5.55e9 $tone_amplitude im_high 5.65e9 $im3_amplitude] {
        set volts [expr {$amplitude*[filter_gain $case $frequency]}]
        dict set powers $tag [expr {$volts*$volts/50.0}]
    }
    dict with powers {}
    return [dict create \
        tone_dbm [dbm [expr {($tone_low + $tone_high)/2}]] \
        im3_dbm [dbm [expr {max($im_low, $im_high)}]] \
        lower_worse [expr {$im_low > $im_high}] \
        spread_db [expr {abs(10*log10($im_low/$im_high))}]]
}

test tones-im3-orders {im3_dbm is the worse product when it lies below the tones and when it lies above} -body {
    lmap case {cubic_lowpass.spice cubic_highpass.spice} {
        set hand [filtered_hand $case]
        set figures [bench_run twotone tones/$case twotone_[file rootname $case]]
        list [dict get $hand lower_worse] [expr {[dict get $hand spread_db] > 0.3}] \
            [compare $figures [list tone_dbm [dict get $hand tone_dbm] 0.05 im3_dbm [dict get $hand im3_dbm] 0.05]]
    }
} -result {{1 1 {}} {0 1 {}}}

# drive and netlist reading, without ngspice

test tones-amplitude {open-circuit amplitude of each half for the available power} -body {
    list \
        [format %.4f [rocsa::benches::amplitude 0]] \
        [format %.6f [rocsa::benches::amplitude -30]] \
        [format %.6f [expr {[rocsa::benches::amplitude 10]**2/200/1e-3}]]
} -result {0.4472 0.014142 10.000000}

# devices as "name kind pin=node ..." for comparison
proc device_lines {devices} {
    lmap device $devices {
        set line "[dict get $device name] [dict get $device kind]"
        dict for {pin node} [dict get $device terminals] {
            append line " $pin=$node"
        }
        set line
    }
}

test tones-kit-devices {kit devices of a nested netlist with the testbench node of every terminal} -body {
    device_lines [rocsa::benches::kit_devices [tones_case hierarchy.spice]]
} -result {{xdut.xq9 npn13g2 c=outn b=xdut.mid e=0 bn=0} {xdut.xstage.xq1 npn13g2 c=outp b=inp e=0 bn=0} {xdut.xstage.xm1 sg13_lv_pmos d=xdut.mid g=xdut.xstage.pg s=vcc b=vcc} {xdut.xstage.xbias.xm2 sg13_lv_nmos d=xdut.xstage.pg g=xdut.xstage.pg s=0 b=0} {xdut.xstage.xbias.xm3 sg13_lv_pmos d=xdut.xstage.pg g=xdut.xstage.xbias.inner s=vcc b=vcc}}

# a copy of the nested netlist with one line changed
proc hierarchy_variant {name pattern replacement} {
    set text [rocsa::read_text [tones_case hierarchy.spice]]
    set changed [regsub -line $pattern $text $replacement]
    if {$changed eq $text} {
        error "hierarchy.spice holds no '$pattern'"
    }
    return [rocsa::write_text [file join [scratch $name] ppa5g.spice] $changed]
}

test tones-kit-devices-unknown {an instance that is neither a cell of the file nor a kit device fails} -body {
    error_of {rocsa::benches::kit_devices [hierarchy_variant unknown {^xr1 .*$} {xr1 inn gnd gnd rmystery}]}
} -match glob -result {*: xr1 in ppa5g is a rmystery, which is neither a subcircuit of the file nor a kit device}

test tones-kit-devices-no-ends {a subcircuit without .ends fails, at the end of the file or before the next one} -body {
    set text [rocsa::read_text [tones_case hierarchy.spice]]
    set last [rocsa::write_text [file join [scratch no_ends] ppa5g.spice] [string range $text 0 [string last .ends $text]-1]]
    set inner [hierarchy_variant no_ends_inner {^rmid .*\n\.ends$} {rmid mid gnd 1k}]
    list \
        [error_of {rocsa::benches::kit_devices $last}] \
        [error_of {rocsa::benches::kit_devices $inner}]
} -match glob -result {{*: subcircuit bias has no .ends} {*: garbled subcircuit line '.subckt stage in out supply ground tap'}}

test tones-kit-devices-ports {a top cell with a port too few fails} -body {
    error_of {rocsa::benches::kit_devices [hierarchy_variant ports {^\.subckt ppa5g .*$} {.subckt ppa5g inp inn outp outn vcc}]}
} -match glob -result {*: ppa5g has 5 ports, the testbench wires 6}

test tones-kit-devices-pins {a kit device wired to too few nets fails} -body {
    error_of {rocsa::benches::kit_devices [hierarchy_variant pins {^xq9 .*$} {xq9 outn mid gnd npn13G2 Nx=2}]}
} -match glob -result {*: xq9 wires 3 nets to the 4 pins of npn13g2}

test tones-kit-devices-missing {a netlist that is not there fails} -body {
    error_of {rocsa::benches::kit_devices [file join [scratch missing] ppa5g.spice]}
} -match glob -result {cannot read *ppa5g.spice}

proc hbt {name c e} {
    return [dict create name $name kind npn13g2 terminals [dict create c $c b base e $e bn 0]]
}

proc pmos {name d g s b} {
    return [dict create name $name kind sg13_lv_pmos terminals [dict create d $d g $g s $s b $b]]
}

test tones-peak-pairs-hbt {collector-emitter pairs keep their direction, appear once and drop a shorted device} -body {
    set one [hbt q1 x y]
    set two [hbt q2 y x]
    set same [hbt q3 x y]
    set shorted [hbt q4 z z]
    list \
        [rocsa::benches::peak_pairs [list $one $two $same $shorted]] \
        [rocsa::benches::peak_pairs [list $shorted $same $two $one]]
} -result {{{{x y} {y x}} {}} {{{x y} {y x}} {}}}

test tones-peak-pairs-mos {terminal pairs of lv MOS appear once whatever the device order, and none of one node} -body {
    set one [pmos m1 d 0 s s]
    set two [pmos m2 s 0 d d]
    set first [rocsa::benches::peak_pairs [list $one $two]]
    set second [rocsa::benches::peak_pairs [list $two $one]]
    list $first [lsort [lindex $second 1]] [rocsa::benches::peak_pairs [list [pmos m3 a b c e]]]
} -result {{{} {{0 d} {d s} {0 s}}} {{0 d} {0 s} {d s}} {{} {{a b} {a c} {a e} {b c} {b e} {c e}}}}

finish
