namespace eval rocsa::relations {
    # the efficiency formula is 0/0 at zero angle and loses digits to cancellation near it, so
    # below this angle its limit 1 is returned. The exact value there is 1 - theta^2/40, within
    # 2.5e-8 of 1, and the formula itself is off by a few 1e-9 at this angle.
    variable small_angle 1e-3

    # bandwidth over spacing must be a whole count within this fraction
    variable whole 1e-9

    # printed examples
    variable bond_wire {vmax 0.1 frequency 1e9 current 2}
    variable angles {{2 pi} 2.0 {3 pi/2} 1.5 pi 1.0 pi/2 0.5}
    variable channel {bandwidth 20e6 spacing 78.125e3}
    variable cascode {vcc 2.5 ic 6.3e-3 rc 140 vp 0.5 vb 1.6 vbe 0.78 vm 0.9 v0 0.3}
}

# input checks

proc rocsa::relations::number {name value} {
    if {![rocsa::decimal $value]} {
        rocsa::fail "$name '$value' is not a number"
    }
    return [expr {double($value)}]
}

proc rocsa::relations::positive {name value} {
    set value [number $name $value]
    if {!($value > 0)} {
        rocsa::fail "$name $value is not positive"
    }
    return $value
}

proc rocsa::relations::not_negative {name value} {
    set value [number $name $value]
    if {$value < 0} {
        rocsa::fail "$name $value is negative"
    }
    return $value
}

# cascode peak voltages, after "Radio Frequency Integrated Circuits, Lecture 11: Power
# amplifiers", section "Higher supply: cascode stage", with bipolar devices

proc rocsa::relations::collector_dc {vcc ic rc} {
    set vcc [number "supply voltage" $vcc]
    set ic [not_negative "collector current" $ic]
    set rc [not_negative "collector resistance" $rc]
    set vdc [expr {$vcc - $ic * $rc}]
    if {!($vdc > 0)} {
        rocsa::fail "the load drop of $ic A in $rc ohm leaves no collector voltage from a $vcc V supply"
    }
    return $vdc
}

# the input device is nearly off at the bottom of the input swing while the collector is at
# the top of its own swing, so vbe is the cascode's VBE at that low current
proc rocsa::relations::cascode_peaks {vdc vp vb vbe vm v0} {
    set vdc [number "collector dc voltage" $vdc]
    set vp [not_negative "collector peak swing" $vp]
    set vb [number "cascode base voltage" $vb]
    set vbe [number "cascode VBE" $vbe]
    set vm [number "input dc level" $vm]
    set v0 [not_negative "input peak amplitude" $v0]
    set node [expr {$vb - $vbe}]
    set top [expr {$vdc + $vp}]
    return [dict create \
        vce1 $node \
        vbe1 [expr {$vm - $v0}] \
        vcb1 [expr {$node - ($vm - $v0)}] \
        vce2 [expr {$top - $node}] \
        vcb2 [expr {$top - $vb}] \
        vcs2 $top]
}

# class C efficiency, after the same lecture, section "Class C"

proc rocsa::relations::efficiency {theta} {
    variable small_angle
    set theta [number "conduction angle" $theta]
    set full [expr {2 * acos(-1)}]
    if {!($theta > 0 && $theta <= $full)} {
        rocsa::fail "conduction angle $theta rad is outside 0 (excluded) to 2 pi"
    }
    if {$theta < $small_angle} {
        return 1.0
    }
    set half [expr {$theta / 2}]
    return [expr {0.25 * ($theta - sin($theta)) / (sin($half) - $half * cos($half))}]
}

# OFDMA subcarriers, after "Integrated CMOS Wi-Fi 6 RF power amplifier", sections 3.5
# "Peak-to-average ratio" and 4.2 "Modulation and radio spectrum specifications"

proc rocsa::relations::subcarriers {bandwidth spacing} {
    variable whole
    set bandwidth [positive "channel bandwidth" $bandwidth]
    set spacing [positive "subcarrier spacing" $spacing]
    set ratio [expr {$bandwidth / $spacing}]
    set count [expr {round($ratio)}]
    if {$count < 1 || abs($ratio - $count) > $whole * $ratio} {
        rocsa::fail "a $bandwidth Hz channel at $spacing Hz spacing holds $ratio subcarriers, not a whole number"
    }
    return $count
}

# source bond wire, after the lecture, section "PA package + bondwires"

# the drain current I0 cos(w t) + I0 drops a peak of L w I0 across the source inductance
proc rocsa::relations::bond_wire_limit {vmax frequency current} {
    set vmax [positive "allowed drop" $vmax]
    set frequency [positive "frequency" $frequency]
    set current [positive "current amplitude" $current]
    return [expr {$vmax / (2 * acos(-1) * $frequency * $current)}]
}

# printing

# a value with an SI prefix, in the given number of significant digits
proc rocsa::relations::quantity {value unit {digits 4}} {
    set prefixes {-15 f -12 p -9 n -6 u -3 m 0 {} 3 k 6 M 9 G}
    set power 0
    if {$value != 0} {
        set power [expr {max(-15, min(9, 3 * int(floor(log10(abs($value)) / 3))))}]
    }
    set text [format %.${digits}g [expr {$value / 10.0 ** $power}]]
    if {abs($text) >= 1000 && $power < 9} {
        incr power 3
        set text [format %.${digits}g [expr {$value / 10.0 ** $power}]]
    }
    return "$text [dict get $prefixes $power]$unit"
}

proc rocsa::relations::volts {value} {
    return [format "%.3f V" $value]
}

proc rocsa::relations::rows {} {
    variable bond_wire
    variable angles
    variable channel
    variable cascode
    set rows {}

    dict with bond_wire {}
    set limit [bond_wire_limit $vmax $frequency $current]
    lappend rows [list "bond-wire limit" \
        "vmax [quantity $vmax V], f [quantity $frequency Hz], I0 [quantity $current A]" \
        "L < [format %.2f [expr {$limit * 1e12}]] pH"]

    foreach {name turns} $angles {
        set theta [expr {$turns * acos(-1)}]
        lappend rows [list "efficiency" "theta $name ([format %.4f $theta] rad)" \
            [format "%.1f %%" [expr {100 * [efficiency $theta]}]]]
    }

    dict with channel {}
    lappend rows [list "subcarriers" \
        "bandwidth [quantity $bandwidth Hz 6], spacing [quantity $spacing Hz 6]" \
        [subcarriers $bandwidth $spacing]]

    dict with cascode {}
    set vdc [collector_dc $vcc $ic $rc]
    set peaks [cascode_peaks $vdc $vp $vb $vbe $vm $v0]
    lappend rows [list "collector dc" "vcc [quantity $vcc V], ic [quantity $ic A], rc [quantity $rc ohm]" [volts $vdc]]
    set shown [format %.4g $vdc]
    foreach {key formula numbers} [list \
        vce1 "vb - vbe" "$vb - $vbe" \
        vbe1 "vm - v0" "$vm - $v0" \
        vcb1 "vb - vbe - (vm - v0)" "$vb - $vbe - ($vm - $v0)" \
        vce2 "vdc + vp - (vb - vbe)" "$shown + $vp - ($vb - $vbe)" \
        vcb2 "vdc + vp - vb" "$shown + $vp - $vb" \
        vcs2 "vdc + vp" "$shown + $vp"] {
        lappend rows [list "cascode $key" "$formula = $numbers V" [volts [dict get $peaks $key]]]
    }
    return $rows
}

proc rocsa::relations::main {args} {
    if {[llength $args] > 0} {
        rocsa::fail "unknown argument '[lindex $args 0]' (usage: rocsa relations)"
    }
    set rows [rows]
    set widths {0 0}
    foreach row [linsert $rows 0 {relation inputs result}] {
        foreach column {0 1} {
            lset widths $column [expr {max([lindex $widths $column], [string length [lindex $row $column]])}]
        }
    }
    lassign $widths first second
    puts [format "%-${first}s  %-${second}s  %s" relation inputs result]
    foreach row $rows {
        puts [format "%-${first}s  %-${second}s  %s" {*}$row]
    }
}

rocsa::command relations rocsa::relations::main "print the cascode, conduction-angle, subcarrier and bond-wire relations"
