source [file join [file dirname [file normalize [info script]]] common.tcl]

set pi [expr {acos(-1)}]

# values rounded for comparison, so that a result can be held against its hand value
proc rounded {values {digits 9}} {
    return [lmap value $values {format %.${digits}f $value}]
}

# class C efficiency

test efficiency-full {at 2 pi sin(2 pi) = sin(pi) = 0 and cos(pi) = -1, so the efficiency is 50 %} -body {
    set hand [expr {0.25 * (2 * $pi - 0) / (0 - $pi * -1)}]
    rounded [list [rocsa::relations::efficiency [expr {2 * $pi}]] $hand]
} -result {0.500000000 0.500000000}

test efficiency-half {at pi sin(pi) = 0, sin(pi/2) = 1 and cos(pi/2) = 0, so the efficiency is pi/4} -body {
    set hand [expr {0.25 * ($pi - 0) / (1 - ($pi / 2) * 0)}]
    expr {[rounded [rocsa::relations::efficiency $pi]] eq [rounded $hand] && [rounded $hand] eq [rounded [expr {$pi / 4}]]}
} -result 1

test efficiency-between {at 3 pi/2 and pi/2 the efficiency follows from sin and cos at multiples of pi/4} -body {
    set root [expr {sqrt(2) / 2}]
    set three_halves [expr {0.25 * (3 * $pi / 2 + 1) / ($root + (3 * $pi / 4) * $root)}]
    set one_half [expr {0.25 * ($pi / 2 - 1) / ($root - ($pi / 4) * $root)}]
    list [expr {[rounded [rocsa::relations::efficiency [expr {3 * $pi / 2}]]] eq [rounded $three_halves]}] \
        [expr {[rounded [rocsa::relations::efficiency [expr {$pi / 2}]]] eq [rounded $one_half]}] \
        [rounded [list $three_halves $one_half] 3]
} -result {1 1 {0.602 0.940}}

test efficiency-upper {2 pi passes and the next number above it fails} -body {
    list [rounded [rocsa::relations::efficiency [expr {2 * $pi}]] 3] \
        [outcome {rocsa::relations::efficiency [expr {2 * $pi + 1e-15}]}] \
        [outcome {rocsa::relations::efficiency 7}]
} -result {0.500 fails fails}

test efficiency-lower {an angle of zero or below fails} -body {
    list [outcome {rocsa::relations::efficiency 0}] [outcome {rocsa::relations::efficiency -1e-9}] \
        [error_of {rocsa::relations::efficiency -0.5}]
} -result {fails fails {conduction angle -0.5 rad is outside 0 (excluded) to 2 pi}}

test efficiency-small {below 1e-3 rad the limit 1 is returned, and from 1e-3 rad on the formula is within 1e-8 of 1 - theta^2/40} -body {
    list [rocsa::relations::efficiency 0.999e-3] [rocsa::relations::efficiency 1e-300] \
        [expr {abs([rocsa::relations::efficiency 1e-3] - (1 - 1e-6 / 40)) < 1e-8}] \
        [expr {abs([rocsa::relations::efficiency 2e-3] - (1 - 4e-6 / 40)) < 1e-8}]
} -result {1.0 1.0 1 1}

test efficiency-garbled {a word, an empty string, NaN, Inf and a hexadecimal angle fail} -body {
    list [error_of {rocsa::relations::efficiency pi}] [error_of {rocsa::relations::efficiency ""}] \
        [outcome {rocsa::relations::efficiency NaN}] [outcome {rocsa::relations::efficiency 1e999}] \
        [outcome {rocsa::relations::efficiency 0x1}]
} -result {{conduction angle 'pi' is not a number} {conduction angle '' is not a number} fails fails fails}

# subcarriers

test subcarriers-wifi6 {20 MHz at 78.125 kHz: 20 000 000 / 78 125 = 256} -body {
    list [rocsa::relations::subcarriers 20e6 78.125e3] [expr {20000000 / 78125}] [expr {20000000 % 78125}]
} -result {256 256 0}

test subcarriers-fraction {a spacing that leaves 255.999 subcarriers fails} -body {
    outcome {rocsa::relations::subcarriers 20e6 [expr {20e6 / 255.999}]}
} -result fails

test subcarriers-tolerance {256 off by 0.5e-9 of itself passes, off by 2e-9 fails} -body {
    list [rocsa::relations::subcarriers 20e6 [expr {20e6 / (256 * (1 + 0.5e-9))}]] \
        [outcome {rocsa::relations::subcarriers 20e6 [expr {20e6 / (256 * (1 + 2e-9))}]}] \
        [outcome {rocsa::relations::subcarriers 20e6 [expr {20e6 / (256 * (1 - 2e-9))}]}]
} -result {256 fails fails}

test subcarriers-less-than-one {a channel narrower than its spacing fails} -body {
    list [outcome {rocsa::relations::subcarriers 78.124e3 78.125e3}] [rocsa::relations::subcarriers 78.125e3 78.125e3]
} -result {fails 1}

test subcarriers-inputs {a zero or negative bandwidth or spacing fails, and so does a word, an empty string or NaN} -body {
    list [error_of {rocsa::relations::subcarriers 0 78.125e3}] [outcome {rocsa::relations::subcarriers 20e6 -78.125e3}] \
        [error_of {rocsa::relations::subcarriers 20e6 wide}] [outcome {rocsa::relations::subcarriers "" 78.125e3}] \
        [outcome {rocsa::relations::subcarriers 20e6 NaN}]
} -result {{channel bandwidth 0.0 is not positive} fails {subcarrier spacing 'wide' is not a number} fails fails}

# bond wire

test bond-wire-lecture {100 mV at 2 A and 1 GHz: 0.1 / (2 x 3.14159265 x 1e9 x 2) = 7.96 pH} -body {
    set limit [rocsa::relations::bond_wire_limit 0.1 1e9 2]
    set hand [expr {0.1 / (2 * 3.14159265 * 1e9 * 2)}]
    list [format %.2f [expr {$limit * 1e12}]] [expr {abs($limit - 7.96e-12) <= 0.01e-12}] \
        [expr {abs($limit / $hand - 1) < 1e-8}]
} -result {7.96 1 1}

test bond-wire-scaling {twice the allowed drop doubles the limit, twice the current or frequency halves it} -body {
    set base [rocsa::relations::bond_wire_limit 0.1 1e9 2]
    rounded [list [expr {[rocsa::relations::bond_wire_limit 0.2 1e9 2] / $base}] \
        [expr {[rocsa::relations::bond_wire_limit 0.1 1e9 4] / $base}] \
        [expr {[rocsa::relations::bond_wire_limit 0.1 2e9 2] / $base}]] 6
} -result {2.000000 0.500000 0.500000}

test bond-wire-inputs {a zero, negative, garbled or empty input fails in each place} -body {
    list [error_of {rocsa::relations::bond_wire_limit 0 1e9 2}] [outcome {rocsa::relations::bond_wire_limit 0.1 -1e9 2}] \
        [outcome {rocsa::relations::bond_wire_limit 0.1 1e9 0}] [error_of {rocsa::relations::bond_wire_limit 0.1 1GHz 2}] \
        [outcome {rocsa::relations::bond_wire_limit "" 1e9 2}] [outcome {rocsa::relations::bond_wire_limit 0.1 1e9 NaN}]
} -result {{allowed drop 0.0 is not positive} fails fails {frequency '1GHz' is not a number} fails fails}

# cascode peaks

test collector-dc {2.5 V - 6.3 mA x 140 ohm = 2.5 - 0.882 = 1.618 V} -body {
    rounded [list [rocsa::relations::collector_dc 2.5 6.3e-3 140] [expr {2.5 - 0.882}]]
} -result {1.618000000 1.618000000}

test collector-dc-bound {a load drop of 2.492 V from 2.5 V passes, 2.5 V and 2.506 V fail} -body {
    list [rounded [rocsa::relations::collector_dc 2.5 17.8e-3 140] 3] \
        [outcome {rocsa::relations::collector_dc 2.5 [expr {2.5 / 140}] 140}] \
        [outcome {rocsa::relations::collector_dc 2.5 17.9e-3 140}]
} -result {0.008 fails fails}

test collector-dc-inputs {a negative current or resistance fails, and so does a garbled supply} -body {
    list [error_of {rocsa::relations::collector_dc 2.5 -1e-3 140}] [outcome {rocsa::relations::collector_dc 2.5 6.3e-3 -140}] \
        [outcome {rocsa::relations::collector_dc VCC 6.3e-3 140}] [outcome {rocsa::relations::collector_dc "" 6.3e-3 140}] \
        [outcome {rocsa::relations::collector_dc 2.5 NaN 140}]
} -result {{collector current -0.001 is negative} fails fails fails fails}

test cascode-unequal {with vdc 1.7, vp 0.45, vb 1.55, vbe 0.8, vm 0.9 and v0 0.35 V a swapped sign or term shows in every peak} -body {
    set peaks [rocsa::relations::cascode_peaks 1.7 0.45 1.55 0.8 0.9 0.35]
    set hand [dict create \
        vce1 [expr {1.55 - 0.8}] \
        vbe1 [expr {0.9 - 0.35}] \
        vcb1 [expr {1.55 - 0.8 - (0.9 - 0.35)}] \
        vce2 [expr {1.7 + 0.45 - (1.55 - 0.8)}] \
        vcb2 [expr {1.7 + 0.45 - 1.55}] \
        vcs2 [expr {1.7 + 0.45}]]
    list [dict keys $peaks] [expr {[rounded [dict values $peaks]] eq [rounded [dict values $hand]]}] \
        [rounded [dict values $hand] 2]
} -result {{vce1 vbe1 vcb1 vce2 vcb2 vcs2} 1 {0.75 0.55 0.20 1.40 0.60 2.15}}

test cascode-worked {the worked case from a 2.5 V supply: 0.82, 0.6, 0.22, 1.298, 0.518 and 2.118 V} -body {
    set vdc [rocsa::relations::collector_dc 2.5 6.3e-3 140]
    rounded [dict values [rocsa::relations::cascode_peaks $vdc 0.5 1.6 0.78 0.9 0.3]] 3
} -result {0.820 0.600 0.220 1.298 0.518 2.118}

test cascode-swings {zero swings pass, a negative collector swing or input amplitude fails} -body {
    list [rounded [dict values [rocsa::relations::cascode_peaks 1.7 0 1.55 0.8 0.9 0]] 2] \
        [error_of {rocsa::relations::cascode_peaks 1.7 -0.01 1.55 0.8 0.9 0.35}] \
        [outcome {rocsa::relations::cascode_peaks 1.7 0.45 1.55 0.8 0.9 -0.01}]
} -result {{0.75 0.90 -0.15 0.95 0.15 1.70} {collector peak swing -0.01 is negative} fails}

test cascode-garbled {a word, an empty string or NaN fails in any place} -body {
    list [error_of {rocsa::relations::cascode_peaks 1.7 0.45 high 0.8 0.9 0.35}] \
        [outcome {rocsa::relations::cascode_peaks "" 0.45 1.55 0.8 0.9 0.35}] \
        [outcome {rocsa::relations::cascode_peaks 1.7 0.45 1.55 NaN 0.9 0.35}] \
        [outcome {rocsa::relations::cascode_peaks 1.7 0.45 1.55 0.8 nan 0.35}] \
        [outcome {rocsa::relations::cascode_peaks 1.7 0.45 1.55 0.8 0.9 {}}]
} -result {{cascode base voltage 'high' is not a number} fails fails fails fails}

# command

test command-table {rocsa relations exits with 0 and prints 256 subcarriers, 7.96 pH and the efficiencies} -body {
    set run [rocsa_in $project {} relations]
    set out [dict get $run stdout]
    list [dict get $run status] [regexp -line {^subcarriers .* 256$} $out] [regexp -line {^bond-wire limit .* 7\.96 pH$} $out] \
        [regexp -all -line {^efficiency .* (50\.0|60\.2|78\.5|94\.0) %$} $out] \
        [regexp -line {^cascode vce2 .* 1\.298 V$} $out] [dict get $run stderr]
} -result {0 1 1 4 1 {}}

test command-argument {an argument fails with the usage} -body {
    set run [rocsa_in $project {} relations --theta 1]
    list [dict get $run status] [string trim [dict get $run stderr]]
} -result {1 {rocsa relations: unknown argument '--theta' (usage: rocsa relations)}}

finish
