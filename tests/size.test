source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] kit_model.tcl]

set spec_path [rocsa::path specs ppa5g.tcl]
set spec [rocsa::size::load_spec $spec_path]
set limits [rocsa::limits::locked]
set rows [rocsa::characterise::read_table [rocsa::path characterisation npn13g2.tsv]]
set peaks [rocsa::characterise::read_table [rocsa::path characterisation npn13g2_peak.tsv] {corner vce_v nx ic_ma_per_emitter}]
set sized [rocsa::sizing::load [rocsa::path design ppa5g sizing.tcl]]

# the kit probe of every budget case, once for the file
rename rocsa::kit::probe rocsa::kit::probe_once
proc rocsa::kit::probe {cases request {prefix kit}} {
    return [rocsa::kit::probe_once $cases $request [run_name $prefix]]
}
set contexts [rocsa::size::contexts $spec $limits $rows]

proc context {name} {
    return [rocsa::size::context $::contexts $name]
}

# a copy of the specification with one line replaced
proc spec_with {pattern replacement} {
    set text [rocsa::read_text $::spec_path]
    set changed [regsub -line $pattern $text $replacement text]
    if {!$changed} {
        error "no line matches $pattern"
    }
    set path [file join [scratch spec_[incr ::spec_count]] ppa5g.tcl]
    rocsa::write_text $path $text
    return $path
}
set spec_count 0

# specification

test spec-good {the committed specification loads, with its margins and levers} -body {
    list [dict get $spec margins gain_db] [dict get $spec input_units] [dict get $spec cascode_base_v]
} -result {1.0 {20 28 4} {1.75 1.55 0.05}}

test spec-missing {a missing specification file fails} -body {
    outcome {rocsa::size::load_spec [file join [scratch none] ppa5g.tcl]}
} -result fails

test spec-unset {a specification without the supply fails, naming it} -body {
    string match "*supply is not set*" [error_of {rocsa::size::load_spec [spec_with {^set supply .*$} {}]}]
} -result 1

test spec-garbled {garbled values fail: a word, NaN, a margin left out, a lever of two values, a falling band} -body {
    list \
        [outcome {rocsa::size::load_spec [spec_with {^set centre .*$} {set centre five}]}] \
        [outcome {rocsa::size::load_spec [spec_with {^set vce_saturation .*$} {set vce_saturation NaN}]}] \
        [outcome {rocsa::size::load_spec [spec_with {^    gain_db 1.0$} {}]}] \
        [outcome {rocsa::size::load_spec [spec_with {^set load_ohm .*$} {set load_ohm {130 170}}]}] \
        [outcome {rocsa::size::load_spec [spec_with {^set band .*$} {set band {5895e6 5150e6}}]}] \
        [outcome {rocsa::size::load_spec [spec_with {^set steps .*$} {set steps 0}]}]
} -result {fails fails fails fails fails fails}

test spec-script {the specification runs in a safe interpreter, so it cannot run a program} -body {
    string match "*exec*" [error_of {rocsa::size::load_spec [spec_with {^set block .*$} {exec true}]}]
} -result 1

# characterisation table

test table-missing {a missing characterisation table fails the command} -body {
    set path [spec_with {^set characterisation .*$} "set characterisation [scratch no_table]/npn13g2.tsv"]
    outcome {rocsa::size::main $path --out [scratch out_missing]}
} -result fails

test table-garbled {a garbled characterisation table fails the command, naming the line} -body {
    set path [spec_with {^set characterisation .*$} "set characterisation [file join $cases characterisation garbled.tsv]"]
    string match "*garbled.tsv:*" [error_of {rocsa::size::main $path --out [scratch out_garbled]}]
} -result 1

test table-one-sweep {a corner with a single VCE sweep fails} -body {
    set one [lmap row $rows {expr {[dict get $row vce_v] == 1.2 ? $row : [continue]}}]
    string match "*fewer than two VCE sweeps*" [error_of {rocsa::size::corner_table $one typical}]
} -result 1

test table-above {a density above the table fails, the top itself passes} -body {
    set points [rocsa::size::curve [rocsa::size::corner_table $rows typical] 1.2]
    set top [lindex $points end 0]
    list [llength [rocsa::size::at $points $top]] [outcome {rocsa::size::at $points [expr {$top + 0.01}]}]
} -result {8 fails}

test table-below {below the table VBE follows the slope of its two lowest points, one decade down} -body {
    set points [rocsa::size::curve [rocsa::size::corner_table $rows typical] 1.2]
    lassign $points first second
    set slope [expr {([lindex $second 1] - [lindex $first 1]) / ([lindex $second 0] - [lindex $first 0])}]
    set low [expr {[lindex $first 0] - log(10)}]
    within [lindex [rocsa::size::at $points $low] 1] [expr {[lindex $first 1] - $slope * log(10)}] 1e-12
} -result ok

test table-vce {between two sweeps a device value is linear in VCE, on both sides of a sweep} -body {
    set context [context typical]
    set a [rocsa::size::vbe $context 1e-3 1.0]
    set b [rocsa::size::vbe $context 1e-3 1.2]
    list [within [rocsa::size::vbe $context 1e-3 1.05] [expr {$a + 0.25 * ($b - $a)}] 1e-9] \
        [within [rocsa::size::vbe $context 1e-3 1.15] [expr {$a + 0.75 * ($b - $a)}] 1e-9]
} -result {ok ok}

# closed forms

test mu-unilateral {mu of a unilateral two-port with |S11| 0.5 and |S22| 0.25 is the smaller of 2 and 3.75, in both orders} -body {
    set a [rocsa::size::mu {{0.5 0.0} {0.0 0.0} {2.0 0.0} {0.25 0.0}}]
    set b [rocsa::size::mu {{0.25 0.0} {0.0 0.0} {2.0 0.0} {0.5 0.0}}]
    list [within $a 2.0 1e-12] [within $b 2.0 1e-12]
} -result {ok ok}

test mu-edge {mu of a lossless match with feedback sits just below and just above 1} -body {
    # |S11| = |S22| = 0, |S12 S21| = 1 +- 0.001 gives mu = 1 / |S12 S21|
    list [expr {[rocsa::size::mu {{0 0} {1.001 0} {1 0} {0 0}}] < 1}] \
        [expr {[rocsa::size::mu {{0 0} {0.999 0} {1 0} {0 0}}] > 1}]
} -result {1 1}

test solve-complex {a complex 2 by 2 system solves to its known answer} -body {
    # (1+j) x + 2 y = 3 + j, 3 x + (4-j) y = 7 - j has x = 1, y = 1
    set result [rocsa::size::solve {{{1 1} {2 0}} {{3 0} {4 -1}}} {{3 1} {7 -1}}]
    lmap value [concat {*}$result] {format %.9f $value}
} -result {1.000000000 0.000000000 1.000000000 0.000000000}

test solve-singular {a singular network fails} -body {
    outcome {rocsa::size::solve {{{1 0} {1 0}} {{1 0} {1 0}}} {{1 0} {1 0}}}
} -result fails

test intercept-closed {OIP3 of the degenerated exponential against the closed form, with and without degeneration} -body {
    # re and the base term as the probe gives them, rdeg set so that T = gm Re is 0.25 and 2
    set context [context typical]
    set hbt [dict get $context probe hbt]
    set ic 1e-3
    set gm 0.038
    set results {}
    foreach loop {0.25 2.0} {
        set base [expr {([dict get $hbt rbx] + [dict get $hbt rbi] + 10 * 25.0) / 101}]
        set rdeg [expr {$loop / $gm - [dict get $hbt re] - $base}]
        set v [dict create rt 50.0 rc 100.0 rdeg $rdeg ic_in $ic]
        set small [dict create gm_in [expr {10 * $gm}] beta_in 100]
        set result [rocsa::size::intercept {input_units 10} $context $v $small]
        set vt [expr {$ic / $gm}]
        set amplitude [expr {sqrt(8 * $vt ** 2 * (1 + $loop) ** 4 / abs(1 - 2 * $loop))}]
        set swing [expr {10 * $gm / (1 + $loop) * $amplitude * (100.0 * 50 / 150)}]
        lappend results [within [dict get $result oip3] [expr {10 * log10($swing ** 2 / 50 / 1e-3)}] 1e-9] \
            [within [dict get $result loop] $loop 1e-9]
    }
    set results
} -result {ok ok ok ok}

# The waveform follows the table's static VBE curve, whose slope holds the device's self-heating,
# so its small-signal limit is set by that slope and not by the table's isothermal gm.
test waveform-linear {at a small drive the collector's fundamental is the drive over the static VBE slope, degeneration and base drop} -body {
    set context [context typical]
    set v [rocsa::size::operating_point $sized $context]
    set inputs [dict get $sized input_units]
    set source [expr {1.0 / (1.0 / 50 + 1.0 / [dict get $v rt])}]
    set vce [expr {[dict get $v mid] - [dict get $v e_in]}]
    set ic [dict get $v ic_in]
    set beta [rocsa::size::beta $context $ic $vce]
    set slope [expr {([rocsa::size::vbe $context [expr {$ic * 1.001}] $vce]
                      - [rocsa::size::vbe $context [expr {$ic * 0.999}] $vce]) / ($ic * 0.002)}]
    set unit [expr {1.0 / ($slope + (1 + 1 / $beta) * [dict get $v rdeg] + $inputs * $source / $beta)}]
    set load [expr {1.0 / (1.0 / [dict get $v rc] + 1.0 / 50)}]
    set wave [rocsa::size::waveform $context $sized $v $spec 1e-4]
    close_to [expr {[dict get $wave fundamental] / 1e-4}] [expr {$inputs * $unit * $load}] 0.01
} -result ok

# judges

test worst-orders {the least is taken for a minimum and the greatest for a maximum, in both orders} -body {
    list [rocsa::size::worst {a 1.0 b 2.0} min] [rocsa::size::worst {b 2.0 a 1.0} min] \
        [rocsa::size::worst {a 1.0 b 2.0} max] [rocsa::size::worst {b 2.0 a 1.0} max] \
        [outcome {rocsa::size::worst {} min}]
} -result {{a 1.0} {a 1.0} {b 2.0} {b 2.0} fails}

test verdict-edges {a figure just past each bar falls short, one just inside clears} -body {
    list [rocsa::size::verdict 11.0001 10 1.0 min] [rocsa::size::verdict 10.9999 10 1.0 min] \
        [rocsa::size::verdict 19.7999 20 0.2 max] [rocsa::size::verdict 19.8001 20 0.2 max]
} -result {1 0 1 0}

test levers-order {a short gain moves the input units, then the degeneration, then the load, and then nothing} -body {
    set levers {input_units 24 degeneration_ohm 1.6 cascode_base_v 1.75 load_ohm 160 cascode_units 6}
    set steps {}
    while {$levers ne "" && [llength $steps] < 10} {
        set levers [rocsa::size::next_levers $spec $levers gain_db]
        if {$levers eq ""} {
            lappend steps none
        } else {
            lappend steps [join [list [dict get $levers input_units] [format %.1f [dict get $levers degeneration_ohm]] \
                [format %.0f [dict get $levers load_ohm]]] /]
        }
    }
    set steps
} -result {28/1.6/160 28/1.4/160 28/1.2/160 28/1.0/160 28/1.0/170 none}

test levers-compression {a short OP1dB or peak VCE lowers the cascode base down to its last value} -body {
    set levers {input_units 18 degeneration_ohm 2.0 cascode_base_v 1.6 load_ohm 130 cascode_units 6}
    set first [rocsa::size::next_levers $spec $levers op1db_dbm]
    set second [rocsa::size::next_levers $spec $first vce_peak_v]
    list [format %.2f [dict get $first cascode_base_v]] [expr {$second eq ""}] \
        [expr {[rocsa::size::next_levers $spec $levers mu_min] eq ""}]
} -result {1.55 1 1}

test cascodes-edges {the cascode count is the even count that holds the rest current at the peak-fT current over the peak ratio} -body {
    set peak [rocsa::size::peak_current $peaks slow_hot]
    set ratio [dict get $spec cascode_peak_ratio]
    # per half, just inside and just past six units at slow_hot, both corners present in both orders
    set inside [expr {6 * $peak / $ratio * 0.999 / 18 / 1e3}]
    set past [expr {6 * $peak / $ratio * 1.001 / 18 / 1e3}]
    set low [dict create figures {} op [dict create ic_in 1e-5]]
    list \
        [rocsa::size::cascodes_for [dict create corners [dict create slow_hot [dict create op [dict create ic_in $inside]] typical $low]] $peaks $spec 18] \
        [rocsa::size::cascodes_for [dict create corners [dict create typical $low slow_hot [dict create op [dict create ic_in $past]]]] $peaks $spec 18]
} -result {6 8}

test mos-greatest {the largest lv MOS voltage is found on whichever pmos drain or nmos drain stands furthest out, in both orders} -body {
    set nodes {vcc 2.5 gnd 0.0 xbias.pg 1.8 xbias.ya 1.6 xbias.x 1.6 vb2 1.7 xbias.nd 1.4 xbias.ng 0.5 vb1 0.85 xbias.t 0.8}
    list [format %.3f [rocsa::size::mos_vmax [dict replace $nodes xbias.ya 0.95 xbias.nd 1.0]]] \
        [format %.3f [rocsa::size::mos_vmax [dict replace $nodes xbias.ya 1.0 xbias.nd 0.95]]] \
        [format %.3f [rocsa::size::mos_vmax [dict replace $nodes vb1 1.51 xbias.t 1.49]]] \
        [format %.3f [rocsa::size::mos_vmax [dict replace $nodes vb1 1.49 xbias.t 1.51]]] \
        [format %.3f [rocsa::size::mos_vmax $nodes]]
} -result {1.550 1.550 1.510 1.510 1.100}

test mos-voltages {each MOS group's VGS and VDS are taken from its source, and the largest pair counts the bulk} -body {
    set nodes {vcc 2.5 gnd 0.0 xbias.pg 1.8 xbias.ya 1.6 xbias.x 1.6 vb2 1.7 xbias.nd 1.4 xbias.ng 0.5 vb1 0.85 xbias.t 0.8}
    set voltages [rocsa::size::mos_voltages $nodes]
    list [lmap key {vgs vds vmax} {format %.2f [dict get $voltages xbias.mp5 $key]}] \
        [lmap key {vgs vds vmax} {format %.2f [dict get $voltages xbias.mn1 $key]}] \
        [lsort [dict keys $voltages]]
} -result {{-0.70 -1.10 1.10} {0.50 0.85 0.85} {xbias.mn0 xbias.mn1 xbias.mn2 xbias.mp1 xbias.mp2 xbias.mp3 xbias.mp4 xbias.mp5}}

test hbt-terminals {VBE, VCE and VBC of a group come from its collector, base and emitter nets with their signs} -body {
    set nodes [dict create vcc 2.5 gnd 0.0 mid_p 0.7 b_p 0.9 qin_p_e1 0.02 c_p 1.6 vb2 1.75]
    foreach name {xbias.pg xbias.xb xbias.nb xbias.r1 xbias.ya xbias.x xbias.y xbias.vb1r xbias.qr_e1 xbias.hc xbias.t xbias.sc vb1
                  xbias.nd xbias.ne xbias.ng} {
        dict set nodes $name 1.0
    }
    set voltages [rocsa::size::hbt_voltages $nodes]
    list [lmap key {vbe vce vbc} {format %.2f [dict get $voltages qin_p $key]}] \
        [lmap key {vbe vce vbc} {format %.2f [dict get $voltages qcas_p $key]}]
} -result {{0.88 0.68 0.20} {1.05 0.90 0.15}}

test peak-nearest {the cascode takes the peak-fT pick at VCE 1.0 V, or the highest sweep below it, in both orders} -body {
    set a {corner typical vce_v 0.75 nx 1 ic_ma_per_emitter 2.0}
    set b {corner typical vce_v 1.0 nx 1 ic_ma_per_emitter 2.5}
    set c {corner typical vce_v 1.2 nx 1 ic_ma_per_emitter 2.6}
    list [rocsa::size::peak_current [list $a $b $c] typical] [rocsa::size::peak_current [list $c $b $a] typical] \
        [rocsa::size::peak_current [list $c $a] typical] [outcome {rocsa::size::peak_current [list $c] typical}]
} -result {2.5 2.5 2.0 fails}

# the budget's own cases

test operating-point-regulator {a cascode drop that would lift vb2 past its mirror's reach fails} -body {
    set sizing [dict replace $sized cascode_drop {kind rppd w 0.5 l 40}]
    string match "*leaves saturation*" [error_of {rocsa::size::operating_point $sizing [context typical]}]
} -result 1

test finding-2 {ten input units at the supply ceiling fall short of the gain row at slow_hot in the sizer's own budget} -body {
    set levers {input_units 10 degeneration_ohm 2.0 cascode_base_v 1.75 load_ohm 130 cascode_units 6}
    set sizing [rocsa::size::derive $spec $limits $contexts $levers]
    set budget [rocsa::size::budget $spec $limits $sizing $contexts]
    foreach verdict [dict get $budget verdicts] {
        if {[dict get $verdict figure] eq "gain_db"} {
            set gain $verdict
        }
    }
    list [dict get $gain met] [dict get $gain where] [expr {[dict get $budget corners slow_hot figures gain_db] < 10.5}]
} -result {0 slow_hot 1}

test finding-3 {the degeneration unit at slow_hot is the kit's rsil at 80 C, as in the kit's subcircuit and model card} -body {
    set value [dict get $sized degeneration]
    set sizer [rocsa::size::resistor [context slow_hot] $value]
    set closed [closed_resistor rsil wcs [dict get $value w] [dict get $value l] 80]
    set typical [rocsa::size::resistor [context typical] $value]
    list [close_to $sizer $closed 0.01] [expr {$sizer / $typical > 1.2}] \
        [close_to [dict get [rocsa::size::operating_point $sized [context slow_hot]] rdeg] $sizer 1e-12]
} -result {ok 1 ok}

test finding-5 {the sizer's input bias node and input-device VBC at fast_cold agree with ngspice within 20 mV} -body {
    set prediction [rocsa::verify::read_prediction [rocsa::path design ppa5g prediction.tsv]]
    set corner [rocsa::limits::corner $limits fast_cold]
    set simulated [rocsa::verify::operating_point [rocsa::path build netlist ppa5g.spice] $corner \
        {vb1 vb2} {qin_p} [run_name finding_5]]
    list \
        [within [dict get $prediction fast_cold node:vb1] [dict get $simulated node:vb1] 0.020] \
        [within [dict get $prediction fast_cold hbt:qin_p:vbc] [dict get $simulated hbt:qin_p:vbc] 0.020] \
        [within [dict get $prediction fast_cold node:vb2] [dict get $simulated node:vb2] 0.020]
} -result {ok ok ok}

test supply-fast-hot {the sizer's supply current with the fast models at 80 C agrees with ngspice within 1 %} -body {
    set corner [dict replace [rocsa::limits::corner $limits fast_cold] temp 80]
    set simulated [rocsa::benches::run dc [rocsa::path build netlist ppa5g.spice] $corner [run_name dc_fast_80]]
    set predicted [dict get [rocsa::size::operating_point $sized [context fast_cold_at_80]] icc]
    close_to [expr {1e3 * $predicted}] [dict get $simulated icc_ma] 0.01
} -result ok

# nmos sinks

test sink-sigma {the sink's ratio error is the kit's threshold and mobility mismatch over both gate areas, as the closed form gives it} -body {
    # 2 um by 5 um units, two in the diode, four in the sink, gm/I 6.5 per V:
    # hypot(6.5 * 0.0039, 0.005) * sqrt(1 / 40 + 1 / 20) = 0.0070760
    set sizing [dict create nmos {w 5 l 2} sink_diode_units 2]
    list [format %.5f [rocsa::size::sink_sigma $sizing 6.5 4]] [format %.5f [rocsa::size::sink_sigma $sizing 6.5 2]]
} -result {0.00708 0.00817}

# a second simulation of the same figure: 40 copies of the typical sink mirror (the sizing's diode
# units fed with the budget's leg current, and the cascode sink's units at a fixed drain) on the
# kit's mismatch models with a fixed seed. Each copy draws its own devices, so the spread of the
# 40 ratios is one sigma of the sink's error; 40 draws hold it within about 11 % (one standard
# error), so 30 % catches the square root of two and a factor of two in either sense.
test sink-sigma-monte-carlo {one sigma of the sink's ratio error agrees within 30 % with 40 mismatch draws of the kit's models} -body {
    set context [context typical]
    set v [rocsa::size::operating_point $sized $context]
    set i_unit [dict get $v i_unit]
    set diode_units [dict get $sized sink_diode_units]
    set sink_units [dict get $sized cascode_sink_units]
    lassign [list [dict get $sized nmos w] [dict get $sized nmos l]] w l
    set size "w=${w}u l=${l}u ng=1"
    set lines [list "* sink mismatch draws" ".lib cornerMOSlv.lib mos_tt_mismatch" ".options seed=1" ".temp 27"]
    set control [list .control "set numdgt = 12" op]
    set names {}
    for {set copy 0} {$copy < 40} {incr copy} {
        lappend lines "i$copy 0 g$copy dc [expr {$diode_units * $i_unit}]"
        for {set unit 0} {$unit < $diode_units} {incr unit} {
            lappend lines "xd${copy}_$unit g$copy g$copy 0 0 sg13_lv_nmos $size"
        }
        for {set unit 0} {$unit < $sink_units} {incr unit} {
            lappend lines "xs${copy}_$unit d$copy g$copy 0 0 sg13_lv_nmos $size"
        }
        lappend lines "v$copy d$copy 0 dc [format %.4f [dict get $v t]]"
        lappend control "let ratio_$copy = -i(v$copy) / [expr {$sink_units * $i_unit}]" "print ratio_$copy"
        lappend names ratio_$copy
    }
    set folder [rocsa::run_folder [run_name sink_monte_carlo]]
    rocsa::write_text [file join $folder mc.spice] [join [concat $lines $control .endc .end] \n]\n
    set figures [rocsa::figures [rocsa::ngspice $folder mc.spice] $names $folder]
    set ratios [dict values $figures]
    set mean [expr {[tcl::mathop::+ {*}$ratios] / [llength $ratios]}]
    set spread [expr {sqrt([tcl::mathop::+ {*}[lmap ratio $ratios {expr {($ratio - $mean) ** 2}}]] / ([llength $ratios] - 1))}]
    set gm_over_i [rocsa::kit::nmos_gm_over_i [dict get $context probe] $l $i_unit]
    close_to $spread [rocsa::size::sink_sigma $sized $gm_over_i $sink_units] 0.30
} -result ok

test sink-length {the shortest length whose worst sink holds the error is drawn: just inside and just past the error of 4 um, and past every length} -body {
    set at_four 0.0
    set sizing [dict replace $sized nmos {w 5 l 4}]
    foreach context $contexts {
        set v [rocsa::size::operating_point $sizing $context]
        set at_four [expr {max($at_four, [dict get [rocsa::size::sink_error $sizing $context $v] error])}]
    }
    list [rocsa::size::nmos_length [dict replace $spec sink_ratio_error [expr {$at_four * 1.001}]] $sized $contexts] \
        [rocsa::size::nmos_length [dict replace $spec sink_ratio_error [expr {$at_four * 0.999}]] $sized $contexts] \
        [string match "no nmos length*" [error_of {rocsa::size::nmos_length [dict replace $spec sink_ratio_error 0.001] $sized $contexts}]]
} -result {4 5 1}

test sink-error-parts {the sink error is the drain-voltage part from the probe plus the mismatch part, the worse sink taken} -body {
    set context [context fast_cold]
    set v [rocsa::size::operating_point $sized $context]
    set error [rocsa::size::sink_error $sized $context $v]
    set probe [dict get $context probe]
    set diode [rocsa::kit::nmos_ratio $probe 4 [dict get $v ng]]
    set parts {}
    foreach units {2 4} drain {vb1 t} {
        lappend parts [expr {abs([rocsa::kit::nmos_ratio $probe 4 [dict get $v $drain]] / $diode - 1)
            + 3 * [rocsa::size::sink_sigma $sized [dict get $error gm_over_i] $units]}]
    }
    list [within [dict get $error error] [tcl::mathfunc::max {*}$parts] 1e-12] \
        [expr {[dict get $error systematic] > 0}] [expr {[dict get $error random] > 0}]
} -result {ok 1 1}

test sink-error-orders {the worse sink is taken whichever of the two carries more units} -body {
    set context [context fast_cold]
    set result {}
    foreach units {{2 4} {4 2}} {
        lassign $units buffer cascode
        set sizing [dict replace $sized buffer_sink_units $buffer cascode_sink_units $cascode]
        set v [rocsa::size::operating_point $sizing $context]
        set error [rocsa::size::sink_error $sizing $context $v]
        set probe [dict get $context probe]
        set diode [rocsa::kit::nmos_ratio $probe 4 [dict get $v ng]]
        set parts [lmap units [list $buffer $cascode] drain {vb1 t} {
            expr {abs([rocsa::kit::nmos_ratio $probe 4 [dict get $v $drain]] / $diode - 1)
                + 3 * [rocsa::size::sink_sigma $sizing [dict get $error gm_over_i] $units]}
        }]
        lappend result [within [dict get $error error] [tcl::mathfunc::max {*}$parts] 1e-12]
    }
    set result
} -result {ok ok}

test sink-drop-orders {the leg's worst case is the same whichever order the cases come in} -body {
    set forward [rocsa::size::leg_stress $spec $sized $contexts]
    set backward [rocsa::size::leg_stress $spec $sized [lreverse $contexts]]
    list [lindex $forward 1] [expr {abs([lindex $forward 0] - [lindex $backward 0]) < 1e-12}] [lindex $backward 1]
} -result {fast_cold_at_80 1 fast_cold_at_80}

test sink-drop-shortest {when the diode alone leaves mp5 inside the bar, the shortest resistor is drawn} -body {
    lassign [rocsa::size::leg_stress $spec $sized $contexts] vsd where
    list [dict get $sized sink_drop] [expr {$vsd < 1.29}]
} -result {{kind rppd w 0.5 l 0.5} 1}

test sink-drop-solved {with a wider margin the drop is solved to put mp5 10 mV inside the bar at the raised supply} -body {
    set margins [dict replace [dict get $spec margins] mos_vmax_v 0.4]
    set tight [dict replace $spec margins $margins]
    set drop [rocsa::size::sink_drop $tight $limits $sized $contexts]
    lassign [rocsa::size::leg_stress $tight [dict replace $sized sink_drop $drop] $contexts] vsd where
    list [within $vsd 1.09 0.003] [expr {[dict get $drop l] > 0.5}]
} -result {ok 1}

test finding-22 {with a 2 um nmos and the shortest resistor, mp5 stands past the bar at the raised supply with the fast models at 80 C} -body {
    set sizing [dict replace $sized nmos {w 5 l 2}]
    lassign [rocsa::size::leg_stress $spec $sizing $contexts] vsd where
    list [expr {$vsd > 1.30}] $where
} -result {1 fast_cold_at_80}

test sink-raised-ngspice {mp5's drain at 2.625 V with the fast models at 80 C agrees with ngspice within 20 mV} -body {
    set corner [dict replace [rocsa::limits::corner $limits fast_cold] temp 80 vdd 2.625]
    set simulated [rocsa::verify::operating_point [rocsa::path build netlist ppa5g.spice] $corner \
        {xbias.nd xbias.ng vb2} {} [run_name sink_raised]]
    set predicted [rocsa::size::operating_point $sized [rocsa::size::raised $spec [context fast_cold_at_80]]]
    list [within [dict get $predicted nd] [dict get $simulated node:xbias.nd] 0.020] \
        [within [dict get $predicted ng] [dict get $simulated node:xbias.ng] 0.020] \
        [within [dict get $predicted vb2] [dict get $simulated node:vb2] 0.020]
} -result {ok ok ok}

test spec-sinks {nmos lengths that fall or repeat, a raised supply below 1 and an empty length list fail} -body {
    list \
        [outcome {rocsa::size::load_spec [spec_with {^set nmos_lengths .*$} {set nmos_lengths {2 1}}]}] \
        [outcome {rocsa::size::load_spec [spec_with {^set nmos_lengths .*$} {set nmos_lengths {1 1}}]}] \
        [outcome {rocsa::size::load_spec [spec_with {^set nmos_lengths .*$} {set nmos_lengths {}}]}] \
        [outcome {rocsa::size::load_spec [spec_with {^set supply_high .*$} {set supply_high 0.95}]}] \
        [outcome {rocsa::size::load_spec [spec_with {^set sink_ratio_error .*$} {set sink_ratio_error 0}]}]
} -result {fails fails fails fails fails}

# output

test sizing-round-trip {the sizing text loads back as the same sizing} -body {
    set path [file join [scratch round_trip] sizing.tcl]
    rocsa::write_text $path [rocsa::size::sizing_text $sized specs/ppa5g.tcl]
    set loaded [rocsa::sizing::load $path]
    set same 1
    dict for {name value} $sized {
        if {[dict get $loaded $name] ne $value} {
            set same "$name differs"
        }
    }
    set same
} -result 1

test command-usage {no specification, two of them or an unknown option fail} -body {
    list [outcome {rocsa::size::main}] [outcome {rocsa::size::main $spec_path $spec_path}] \
        [outcome {rocsa::size::main $spec_path --fast}]
} -result {fails fails fails}

finish
