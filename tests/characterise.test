source [file join [file dirname [file normalize [info script]]] common.tcl]

set tables [file join $cases characterisation]

proc table {name} {
    return [rocsa::characterise::read_table [file join $::tables $name]]
}

# the pick of the first group of a table, as density and fT rounded for comparison
proc table_pick {name} {
    set peak [lindex [rocsa::characterise::peaks [table $name] 0.1152 $name] 0]
    return [list [dict get $peak jc_ma_um2] [dict get $peak ft_ghz]]
}

# peak-fT pick

test pick-middle {the pick of a parabola in log density lands on its top, within the table's rounding} -body {
    lassign [table_pick peak_middle.tsv] density ft
    list [close_to $density 20 0.001] [close_to $ft 300 0.0001]
} -result {ok ok}

test pick-groups {each corner, VCE and Nx gets its own pick, with the current of one emitter} -body {
    lmap peak [rocsa::characterise::peaks [table peak_middle.tsv] 0.1152] expected {20 20.5} {
        list [dict get $peak nx] [close_to [dict get $peak jc_ma_um2] $expected 0.001] \
            [close_to [dict get $peak ic_ma_per_emitter] [expr {$expected * 0.1152}] 0.001]
    }
} -result {{1 ok ok} {4 ok ok}}

test pick-first {a peak at the lowest density is not bracketed and fails} -body {
    error_of {table_pick peak_first.tsv}
} -result {peak_first.tsv, typical at VCE 1.2 V, Nx 1: the highest fT lies at the end of the sweep (0.1 mA/um^2), so the peak is not bracketed}

test pick-last {a peak at the highest density fails the same way} -body {
    error_of {table_pick peak_last.tsv}
} -result {peak_last.tsv, typical at VCE 1.2 V, Nx 1: the highest fT lies at the end of the sweep (100 mA/um^2), so the peak is not bracketed}

test pick-near-peaks-right {of two humps, the higher one at 25 mA/um^2 is picked} -body {
    set pick [table_pick near_peaks_high_right.tsv]
    list [close_to [lindex $pick 0] 25 0.01] [close_to [lindex $pick 1] 350 0.001]
} -result {ok ok}

test pick-near-peaks-left {with the heights exchanged, the hump at 5 mA/um^2 is picked} -body {
    set pick [table_pick near_peaks_high_left.tsv]
    list [close_to [lindex $pick 0] 5 0.01] [close_to [lindex $pick 1] 350 0.001]
} -result {ok ok}

test pick-order {rows in falling density give the same pick} -body {
    set densities {10 20 40 80}
    set fts {300 340 330 200}
    expr {[rocsa::characterise::pick $densities $fts] eq [rocsa::characterise::pick [lreverse $densities] [lreverse $fts]]}
} -result 1

test pick-refined {the parabola moves the pick off the grid toward the higher neighbour} -body {
    lassign [rocsa::characterise::pick {10 20 40} {300 340 330}] density ft
    list [expr {$density > 20 && $density < 40}] [expr {$ft > 340 && $ft < 345}]
} -result {1 1}

test pick-short {fewer than three points fail} -body {
    error_of {rocsa::characterise::pick {10 20} {300 340}}
} -result {table: a pick needs three or more points}

test pick-repeated {a density given twice fails} -body {
    error_of {rocsa::characterise::pick {10 20 20 40} {300 340 341 330}}
} -result {table: density 20 appears twice}

test pick-negative {a density that is not positive fails} -body {
    error_of {rocsa::characterise::pick {-1 20 40} {300 340 330}}
} -result {table: density -1 is not positive}

# table reading

test table-garbled {a value that is not a number fails with its file and line} -body {
    error_of {table garbled.tsv}
} -result "[file join $tables garbled.tsv]:10: ft_ghz '3.4.1' is not a number"

test table-no-count {a table without its closing row count fails} -body {
    error_of {table no_count.tsv}
} -result "[file join $tables no_count.tsv]: no closing row count, so the table may be cut short"

test table-cut-row {a row cut short fails} -body {
    error_of {table cut_row.tsv}
} -result "[file join $tables cut_row.tsv]:12: 13 fields, the header has 14"

test table-wrong-count {a closing count that differs from the rows fails} -body {
    error_of {table wrong_count.tsv}
} -result "[file join $tables wrong_count.tsv]: 31 rows, the closing line counts 32"

test table-missing-column {a table without the fT column fails} -body {
    error_of {table missing_column.tsv}
} -result "[file join $tables missing_column.tsv]: no column 'ft_ghz'"

test table-after-count {a row after the closing count fails} -body {
    error_of {table after_count.tsv}
} -result "[file join $tables after_count.tsv]:35: text after the closing row count"

test table-no-header {a table of comments only fails} -body {
    error_of {table no_header.tsv}
} -result "[file join $tables no_header.tsv]: no header line"

test table-no-rows {a table without rows fails} -body {
    error_of {table no_rows.tsv}
} -result "[file join $tables no_rows.tsv]: no rows"

test table-missing-file {a missing table fails} -body {
    error_of {table absent.tsv}
} -result "cannot read [file join $tables absent.tsv]"

test table-committed {the committed table reads, and its picks put typical at VCE 1.2 V near 2.5 mA an emitter} -body {
    set peaks [rocsa::characterise::read_table [rocsa::path characterisation npn13g2_peak.tsv] $rocsa::characterise::peak_columns]
    set found {}
    foreach peak $peaks {
        if {[dict get $peak corner] eq "typical" && [dict get $peak vce_v] == 1.2 && [dict get $peak nx] == 1} {
            set found [close_to [dict get $peak ic_ma_per_emitter] 2.5 0.1]
        }
    }
    list [llength [rocsa::characterise::read_table [rocsa::path characterisation npn13g2.tsv]]] $found
} -match regexp -result {^[0-9]{4} ok$}

# fT check and scaling judges

proc check_rows {ft_qs} {
    return [list \
        [dict create corner typical vce_v 1.2 nx 1 jc_ma_um2 0.5 ft_ghz 50 ft_qs_ghz 500] \
        [dict create corner typical vce_v 1.2 nx 1 jc_ma_um2 1.02 ft_ghz 100 ft_qs_ghz $ft_qs] \
        [dict create corner typical vce_v 1.0 nx 1 jc_ma_um2 1.0 ft_ghz 100 ft_qs_ghz 500]]
}

test ft-check-inside {ratios just inside 0.8 and 1.25 pass, at the row nearest 1 mA/um^2} -body {
    list [lindex [rocsa::characterise::ft_check [check_rows 80.1]] 1] [lindex [rocsa::characterise::ft_check [check_rows 124.9]] 1]
} -result {0.8009999999999999 1.249}

test ft-check-order {the row nearest 1 mA/um^2 is taken whichever comes first} -body {
    list [dict get [lindex [rocsa::characterise::ft_check [check_rows 100]] 0] jc_ma_um2] \
        [dict get [lindex [rocsa::characterise::ft_check [lreverse [check_rows 100]]] 0] jc_ma_um2]
} -result {1.02 1.02}

test ft-check-low {a quasi-static estimate just below 0.8 of fT fails} -body {
    error_of {rocsa::characterise::ft_check [check_rows 79.9]}
} -result {fT check at 1.02 mA/um^2: |h21| f gives 100 GHz and gm / 2 pi (Cbe + Ccb) 79.9 GHz, a ratio of 0.799 outside 0.8 to 1.25}

test ft-check-high {one just above 1.25 fails} -body {
    error_of {rocsa::characterise::ft_check [check_rows 125.1]}
} -result {fT check at 1.02 mA/um^2: |h21| f gives 100 GHz and gm / 2 pi (Cbe + Ccb) 125.1 GHz, a ratio of 1.251 outside 0.8 to 1.25}

test ft-check-missing {no row at the check point fails} -body {
    error_of {rocsa::characterise::ft_check [lrange [check_rows 100] 2 2]}
} -result {no row for the fT check (typical, VCE 1.2 V, Nx 1)}

proc scaled_peaks {density ft {order {1 4}}} {
    set peaks {}
    foreach nx $order {
        lappend peaks [dict create corner typical vce_v 1.2 nx $nx \
            jc_ma_um2 [expr {$nx == 1 ? 20.0 : $density}] ft_ghz [expr {$nx == 1 ? 350.0 : $ft}]]
    }
    lappend peaks [dict create corner slow_hot vce_v 1.2 nx 1 jc_ma_um2 18 ft_ghz 260] \
        [dict create corner slow_hot vce_v 1.2 nx 4 jc_ma_um2 18 ft_ghz 260]
    return $peaks
}

test scaling-inside {4.9 % in density and 1.9 % in fT pass, above and below, in both orders} -body {
    lmap case {{20.98 356.6 {1 4}} {19.02 343.4 {4 1}}} {
        lassign $case density ft order
        lmap value [rocsa::characterise::scaling [scaled_peaks $density $ft $order]] {format %.3f $value}
    }
} -result {{0.049 0.019} {0.049 0.019}}

test scaling-density {5.1 % in density fails, whichever Nx comes first} -body {
    list [outcome {rocsa::characterise::scaling [scaled_peaks 21.02 350 {1 4}]}] \
        [outcome {rocsa::characterise::scaling [scaled_peaks 18.98 350 {4 1}]}]
} -result {fails fails}

test scaling-groups {the greatest change is found in either corner, first or second} -body {
    set shifted [lreplace [scaled_peaks 20 350] 3 3 [dict create corner slow_hot vce_v 1.2 nx 4 jc_ma_um2 18.954 ft_ghz 260]]
    list [outcome {rocsa::characterise::scaling $shifted}] [outcome {rocsa::characterise::scaling [lreverse $shifted]}] \
        [outcome {rocsa::characterise::scaling [scaled_peaks 21.02 350]}]
} -result {fails fails fails}

test scaling-ft {2.1 % in fT fails} -body {
    error_of {rocsa::characterise::scaling [scaled_peaks 20 357.35]}
} -result {per-emitter scaling fails: peak density moves by 0.0 % (at most 5.0 %) and peak fT by 2.10 % (at most 2.00 %) between Nx values}

test scaling-one-nx {a corner with one Nx only fails} -body {
    error_of {rocsa::characterise::scaling [lrange [scaled_peaks 20 350] 0 2]}
} -result {no second Nx at slow_hot, VCE 1.2 V to check the per-emitter scaling}

# run output

proc run_rows {text} {
    set corner [dict create name typical]
    return [rocsa::characterise::rows $text $corner 1.2 1 0.1152 run]
}

set point0 "point 0 1.152E-05 0.73 1.5E-08 0.000433 2.7E-15 0 3.5E-16 0 8.8E-16 1.1E-15 2.07E-16 5.9E-16 0.157"
set point1 "point 1 1.45E-05 0.736 1.8E-08 0.000544 2.75E-15 0 3.5E-16 0 8.8E-16 1.1E-15 2.07E-16 5.9E-16 0.198"

test run-ended {a sweep that ends early gives its rows and the reason} -body {
    set result [run_rows "$point0\nh21 0 1.45\n$point1\nh21 1 1.8\nend 2 saturated\n"]
    list [llength [dict get $result rows]] [dict get $result stop]
} -result {2 {0.125893 saturated}}

test run-garbled {a point line with a field missing fails} -body {
    error_of {run_rows "[string range $point0 0 end-6]\nh21 0 1.45\nend 1 saturated\n"}
} -result "run: garbled line '[string range $point0 0 end-6]'"

test run-nan {a point that is not a number fails} -body {
    error_of {run_rows "[string map {0.73 -NAN} $point0]\nh21 0 1.45\nend 1 saturated\n"}
} -result "run: '-NAN' is not a number in '[string map {0.73 -NAN} $point0]'"

test run-index {a point whose index is not a whole number fails} -body {
    error_of {run_rows "[string map {{point 0} {point 0.5}} $point0]\nh21 0 1.45\nend 1 saturated\n"}
} -result "run: garbled line '[string map {{point 0} {point 0.5}} $point0]'"

test run-first-end {a sweep that ends before its first point fails} -body {
    error_of {run_rows "end 0 saturated\n"}
} -result {run: the sweep ends before its first point}

test run-no-forward {a point with no base current fails} -body {
    error_of {run_rows "[string map {1.5E-08 0} $point0]\nh21 0 1.45\nend 1 saturated\n"}
} -result {run: point 0 has no forward operation (ic 1.152E-05, ib 0, gm 0.000433)}

test run-missing-gain {a point without its gain fails} -body {
    error_of {run_rows "$point0\n$point1\nh21 1 1.8\nend 2 saturated\n"}
} -result {run: 2 operating points and 1 gains, expected 2 of each}

test run-reason {an end with an unknown reason fails} -body {
    error_of {run_rows "$point0\nh21 0 1.45\nend 1 tired\n"}
} -result {run: garbled line 'end 1 tired'}

test run-cut {a run cut off before its end fails} -body {
    error_of {run_rows "$point0\nh21 0 1.45\n"}
} -result {run: 1 operating points and 1 gains, expected 59 of each}

test run-after-end {a point after the end fails} -body {
    error_of {run_rows "end 0 saturated\n$point0\n"}
} -result "run: '$point0' after the end of the sweep"

# runs of ngspice

test kit-wrong {a kit this tool does not know fails before any run} -body {
    set saved $rocsa::kit
    set rocsa::kit nokit
    set message [error_of {rocsa::characterise::emitter_area}]
    set rocsa::kit $saved
    set message
} -result {unknown kit 'nokit' (this tool knows ihp-sg13g2)}

test area-garbled {a kit whose npn13G2 has no readable le and we fails, naming the model file} -body {
    set kit [scratch garbled_kit]
    set models [file join $kit ihp-sg13g2 libs.tech ngspice models]
    file mkdir $models
    rocsa::write_text [file join $models sg13g2_hbt_mod.lib] ".subckt npn13G2 c b e bn\n.param Nx=1 le=0.96u we=0.12e-6\n.ends\n"
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $kit
    set message [error_of {rocsa::characterise::emitter_area}]
    set env(PDK_ROOT) $saved
    set message
} -result "[file join $scratch_root garbled_kit ihp-sg13g2 libs.tech ngspice models sg13g2_hbt_mod.lib]: no le and we defaults for npn13G2"

test run-no-ngspice {without ngspice on the PATH the sweep fails} -body {
    without_tools {error_of {rocsa::characterise::sweep [list [typical]] 1.2 1 [run_name missing] 0.1152}}
} -result {ngspice is not on the PATH}

# a stand-in tool on the PATH ahead of the real ones
proc stand_in {name text} {
    set bin [scratch stand_in_$name]
    rocsa::write_text [file join $bin $name] $text
    file attributes [file join $bin $name] -permissions 0755
    return $bin:$::env(PATH)
}

test run-failed {an ngspice that exits with an error fails the sweep, naming the run folder} -body {
    with_path [stand_in ngspice "#!/bin/sh\necho 'deliberate test failure' >&2\nexit 1\n"] {
        error_of {rocsa::characterise::sweep [list [typical]] 1.2 1 [run_name failed] 0.1152}
    }
} -result "1 of 1 runs failed: ngspice failed in [run_folder_of failed]_typical_vce1.2_nx1 (see run.log there)"

test run-error-stream {an error that ngspice prints on its error stream fails the run, though it exits with 0} -body {
    with_path [stand_in ngspice "#!/bin/sh\necho 'Error: deliberate test error' >&2\nexit 0\n"] {
        error_of {rocsa::characterise::sweep [list [typical]] 1.2 1 [run_name error_stream] 0.1152}
    }
} -result "1 of 1 runs failed: ngspice run in [run_folder_of error_stream]_typical_vce1.2_nx1: Error: deliberate test error"

test area-missing {a kit without the HBT model file fails, naming it} -body {
    set kit [scratch bare_kit]
    file mkdir [file join $kit ihp-sg13g2]
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $kit
    set message [error_of {rocsa::characterise::emitter_area}]
    set env(PDK_ROOT) $saved
    set message
} -result "kit file missing: [file join $scratch_root bare_kit ihp-sg13g2 libs.tech ngspice models sg13g2_hbt_mod.lib]"

test command-options {a missing option value, an unknown option and an unknown corner each fail} -body {
    list [error_of {rocsa::characterise::main --corner}] [error_of {rocsa::characterise::main --out}] \
        [error_of {rocsa::characterise::main --fast}] [error_of {rocsa::characterise::main --corner nocorner}]
} -result {{--corner needs a name} {--out needs a folder} {unknown option '--fast' (usage: rocsa characterise ?--corner NAME ...? ?--out FOLDER?)} {no corner 'nocorner' in the limits}}

# one sweep, held against closed-form values and a second simulation

set area [rocsa::characterise::emitter_area]
set swept [rocsa::characterise::sweep [list [typical]] 1.2 1 [run_name sweep] $area]

proc swept_row {density} {
    set chosen ""
    foreach row $::swept {
        if {$chosen eq "" || abs(log([dict get $row jc_ma_um2] / $density)) < abs(log([dict get $chosen jc_ma_um2] / $density))} {
            set chosen $row
        }
    }
    return $chosen
}

# the npn_point case at the VBE and VCE of a table row, voltage driven
proc second {row} {
    set folder [rocsa::run_folder [run_name second_[dict get $row jc_ma_um2]]]
    file copy [file join $::cases npn_point.spice] $folder
    rocsa::write_text [file join $folder point.inc] [join [list \
        [rocsa::characterise::hbt_library [typical]] \
        ".temp [dict get [typical] temp]" \
        ".param vbe=[dict get $row vbe_v] vce=[dict get $row vce_v] nx=[dict get $row nx]"] \n]\n
    return [rocsa::figures [rocsa::ngspice $folder npn_point.spice] {ic ib dt c11 g21 h21 c12 c22} $folder]
}

test area-kit {the emitter area comes from the kit's le and we, 0.96 um by 0.12 um} -body {
    format %.5f $area
} -result 0.11520

test sweep-density {the density is the collector current over the emitter area, within 0.1 % of its grid point, at every row} -body {
    set bad {}
    foreach row $swept grid [rocsa::characterise::densities] {
        set expected [expr {[dict get $row ic_ma] / (0.1152 * [dict get $row nx])}]
        if {[close_to [dict get $row jc_ma_um2] $expected 0.0005] ne "ok" || [close_to [dict get $row jc_ma_um2] $grid 0.001] ne "ok"} {
            lappend bad $row
        }
    }
    list [llength $swept] $bad
} -result {59 {}}

test sweep-saturation {at VCE 0.5 V the sweep ends where the device saturates, and every row kept has a beta of 5 or more} -body {
    set folder [run_folder_of low_vce]_typical_vce0.5_nx1
    set rows [rocsa::characterise::sweep [list [typical]] 0.5 1 [run_name low_vce] $area]
    set result [rocsa::characterise::rows [rocsa::read_text [file join $folder run.log]] [typical] 0.5 1 $area $folder]
    set low [lmap row $rows {if {[dict get $row beta] >= 4.995} continue; set row}]
    list [lindex [dict get $result stop] 1] [expr {[llength $rows] < 59}] $low
} -result {saturated 1 {}}

test sweep-peak {the peak at typical and VCE 1.2 V lies between 2 and 3 mA an emitter} -body {
    set peak [lindex [rocsa::characterise::peaks $swept $area] 0]
    expr {[dict get $peak ic_ma_per_emitter] > 2 && [dict get $peak ic_ma_per_emitter] < 3}
} -result 1

test second-current {at 1 mA/um^2 and at the peak, the voltage-driven device carries the row's Ic and beta} -body {
    lmap density {1 22} {
        set row [swept_row $density]
        set figures [second $row]
        list [close_to [expr {[dict get $figures ic] * 1e3}] [dict get $row ic_ma] 0.01] \
            [close_to [expr {[dict get $figures ic] / [dict get $figures ib]}] [dict get $row beta] 0.01] \
            [close_to [dict get $figures dt] [dict get $row dt_k] 0.01]
    }
} -result {{ok ok ok} {ok ok ok}}

test second-ft {|h21| f at 10 GHz from the y-parameters agrees with the row's fT at 1 and 22 mA/um^2} -body {
    lmap density {1 22} {
        set row [swept_row $density]
        close_to [expr {[dict get [second $row] h21] * 10}] [dict get $row ft_ghz] 0.01
    }
} -result {ok ok}

test second-capacitance {Cbe + Ccb from Im y11 and Ccb from Im y12 at 100 MHz agree with the row at 1 mA/um^2} -body {
    set row [swept_row 1]
    set figures [second $row]
    list [close_to [expr {[dict get $figures c11] * 1e15}] [expr {[dict get $row cbe_ff] + [dict get $row ccb_ff]}] 0.03] \
        [close_to [expr {[dict get $figures c12] * 1e15}] [dict get $row ccb_ff] 0.03]
} -result {ok ok}

test second-gm {the intrinsic gm, from Re y21 with the model's 28.52 ohm emitter resistance taken out, agrees at 1 mA/um^2} -body {
    set row [swept_row 1]
    set terminal [dict get [second $row] g21]
    close_to [expr {1e3 * $terminal / (1 - $terminal * 28.52)}] [dict get $row gm_ms] 0.02
} -result ok

test closed-gm {gm at 1 mA/um^2 is near Ic / VT at the device's temperature} -body {
    set row [swept_row 1]
    set thermal [expr {1.380649e-23 * (300.15 + [dict get $row dt_k]) / 1.602176634e-19}]
    close_to [dict get $row gm_ms] [expr {[dict get $row ic_ma] / $thermal}] 0.1
} -result ok

test closed-vbe {VBE rises by about VT ln 10 a decade between 0.1 and 1 mA/um^2} -body {
    set low [swept_row 0.1]
    set high [swept_row 1]
    set decade [expr {log10([dict get $high jc_ma_um2] / [dict get $low jc_ma_um2])}]
    set slope [expr {([dict get $high vbe_v] - [dict get $low vbe_v]) / $decade}]
    close_to $slope [expr {1.380649e-23 * 300.15 / 1.602176634e-19 * log(10)}] 0.1
} -result ok

test closed-self-heating {the rise at 1 mA/um^2 is the model's 11352 K/W times the power} -body {
    set row [swept_row 1]
    set power [expr {[dict get $row ic_ma] * 1e-3 * 1.2 + [dict get $row ic_ma] * 1e-3 / [dict get $row beta] * [dict get $row vbe_v]}]
    close_to [dict get $row dt_k] [expr {11352 * $power}] 0.02
} -result ok

test closed-substrate {Ccs is the model's 1.507 fF substrate junction reverse biased by 1.2 V} -body {
    set row [swept_row 1]
    close_to [dict get $row ccs_ff] [expr {4.56 * 0.25 ** 0.8 * (1 + 1.2 / 0.46) ** -0.23}] 0.01
} -result ok

test closed-quasi-static {ft_qs is gm / 2 pi (Cbe + Ccb) of the same row} -body {
    set row [swept_row 22]
    close_to [dict get $row ft_qs_ghz] [expr {[dict get $row gm_ms] * 1e-3 / (2 * acos(-1) * ([dict get $row cbe_ff] + [dict get $row ccb_ff]) * 1e-15) / 1e9}] 0.001
} -result ok

test plot-no-gnuplot {without gnuplot on the PATH the figure fails} -body {
    without_tools {error_of {rocsa::characterise::plot $swept [file join $scratch_root npn13g2.svg]}}
} -result {gnuplot is not on the PATH}

test plot-no-rows {rows without VCE 1.2 V and Nx 1 give no figure and fail} -body {
    error_of {rocsa::characterise::plot [lmap row $swept {dict set row nx 4}] [file join $scratch_root none.svg]}
} -result {no rows at VCE 1.2 V and Nx 1 to plot}

test plot-gnuplot-fails {a gnuplot that exits with an error fails the figure} -body {
    with_path [stand_in gnuplot "#!/bin/sh\necho 'deliberate test failure'\nexit 1\n"] {
        error_of {rocsa::characterise::plot $swept [file join $scratch_root failed.svg]}
    }
} -match glob -result {gnuplot failed on *plot.gp: deliberate test failure*}

test ft-check-swept {the fT check holds on the sweep} -body {
    format %.2f [lindex [rocsa::characterise::ft_check $swept] 1]
} -result 1.10

finish
