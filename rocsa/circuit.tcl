namespace eval rocsa::circuit {
    variable mirror_params {}
    variable nmos_params {}
}

proc rocsa::circuit::npn {name c b e} {
    return [list name $name kind npn13G2 pins [list C $c B $b E $e S gnd] params {Nx 1}]
}

proc rocsa::circuit::npns {prefix count c b e} {
    set devices {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend devices [npn ${prefix}_$index $c $b $e]
    }
    return $devices
}

# unit devices with an emitter resistor each, so that no emitter bus adds to the degeneration
proc rocsa::circuit::degenerated {prefix count c b resistor_name value} {
    set devices {}
    for {set index 1} {$index <= $count} {incr index} {
        set emitter ${prefix}_e$index
        lappend devices [npn ${prefix}_$index $c $b $emitter]
        lappend devices [resistor ${resistor_name}_$index $value $emitter gnd]
    }
    return $devices
}

# sizing lengths are in micrometres; the kit's symbols pass sizes to the models in metres
proc rocsa::circuit::micrometres {value} {
    return [list w [dict get $value w]u l [dict get $value l]u]
}

proc rocsa::circuit::resistor {name value p m} {
    set params [micrometres $value]
    return [list name $name kind [dict get $value kind] pins [list P $p M $m] params $params]
}

# the kit's cmim stops at 30 um a side, so a larger capacitor is several equal units in parallel
proc rocsa::circuit::cap {name value top bottom} {
    set params [micrometres $value]
    set units 1
    if {[dict exists $value units]} {
        set units [dict get $value units]
    }
    if {$units == 1} {
        return [list [list name $name kind cap_cmim pins [list c0 $top c1 $bottom] params $params]]
    }
    set devices {}
    for {set index 1} {$index <= $units} {incr index} {
        lappend devices [list name ${name}_$index kind cap_cmim pins [list c0 $top c1 $bottom] params $params]
    }
    return $devices
}

# lv MOS units: pmos with source and well on vcc, nmos with source and body on gnd
proc rocsa::circuit::mos {kind name d g} {
    variable mirror_params
    variable nmos_params
    if {$kind eq "pmos"} {
        return [list name $name kind sg13_lv_pmos pins [list D $d G $g S vcc B vcc] params $mirror_params]
    }
    return [list name $name kind sg13_lv_nmos pins [list D $d G $g S gnd B gnd] params $nmos_params]
}

proc rocsa::circuit::mos_units {kind prefix count d g} {
    set devices {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend devices [mos $kind ${prefix}_$index $d $g]
    }
    return $devices
}

# the driver: two cascode halves, p and n
proc rocsa::circuit::driver {sizing} {
    set devices {}
    foreach half {p n} {
        lappend devices {*}[cap cin_$half [dict get $sizing coupling_cap] in$half b_$half]
        lappend devices [resistor rt_$half [dict get $sizing termination] b_$half vb1]
        lappend devices {*}[degenerated qin_$half [dict get $sizing input_units] mid_$half b_$half rdeg_$half [dict get $sizing degeneration]]
        lappend devices {*}[npns qcas_$half [dict get $sizing cascode_units] c_$half vb2 mid_$half]
        lappend devices {*}[cap cb_$half [dict get $sizing cascode_base_cap] vb2 gnd]
        lappend devices [resistor rl_$half [dict get $sizing load] vcc c_$half]
        lappend devices {*}[cap cout_$half [dict get $sizing coupling_cap] c_$half out$half]
    }
    lappend devices {*}[cap csup [dict get $sizing supply_cap] vcc gnd]

    # dummies at the row ends: two input rows and two cascode rows
    set dummies [expr {2 * [dict get $sizing input_dummies] + 2 * [dict get $sizing cascode_dummies]}]
    lappend devices {*}[npns qdum $dummies gnd gnd gnd]

    lappend devices [list name xbias kind ppa_bias pins {vcc vcc gnd gnd vb1 vb1 vb2 vb2} params {}]
    return [list ports {inp inn outp outn vcc gnd} devices $devices]
}

proc rocsa::circuit::bias {sizing} {
    variable mirror_params
    variable nmos_params
    set mirror_params [concat [micrometres [dict get $sizing mirror]] {ng 1}]
    set nmos_params [concat [micrometres [dict get $sizing nmos]] {ng 1}]
    set devices {}

    # delta-VBE core with its start-up resistor
    lappend devices [mos pmos mp1 pg pg] {*}[mos_units pmos mp2 [dict get $sizing core_mirror_units] ya pg]
    lappend devices {*}[npns qd1 [dict get $sizing level_shift_units] pg pg xb]
    lappend devices {*}[npns qb [dict get $sizing core_large_units] xb nb r1]
    lappend devices [resistor r1 [dict get $sizing reference] r1 gnd]
    lappend devices {*}[npns qd2 [dict get $sizing level_shift_units] ya ya nb]
    lappend devices {*}[npns qa [dict get $sizing core_small_units] nb nb gnd]
    lappend devices [resistor rstart [dict get $sizing startup] vcc nb]

    # nmos mirror of the sinks, fed from the core through a drop element that keeps the pmos
    # drain within 1.5 V of its well
    lappend devices {*}[mos_units pmos mp5 [dict get $sizing sink_leg_units] nd pg]
    lappend devices [npn qd3 nd nd ne] [resistor rnd [dict get $sizing sink_drop] ne ng]
    lappend devices {*}[mos_units nmos mn0 [dict get $sizing sink_diode_units] ng ng]

    # replica of the input and cascode units, buffered onto vb1
    set replica [dict get $sizing replica_units]
    lappend devices {*}[mos_units pmos mp3 [dict get $sizing replica_mirror_units] x pg]
    lappend devices {*}[npns qrc $replica x vb2 y]
    lappend devices {*}[degenerated qr $replica y vb1r rrdeg [dict get $sizing degeneration]]
    lappend devices [resistor rrb [dict get $sizing replica_base] vb1 vb1r]
    lappend devices {*}[cap crep [dict get $sizing replica_cap] x xz]
    lappend devices [resistor rz [dict get $sizing replica_zero] xz gnd]
    lappend devices [npn qdh vcc vcc hc] [npn qh hc x vb1]
    lappend devices {*}[mos_units nmos mn1 [dict get $sizing buffer_sink_units] vb1 ng]
    lappend devices {*}[cap cvb1 [dict get $sizing input_bias_cap] vb1 gnd]

    # cascode base shunt regulator
    lappend devices {*}[mos_units pmos mp4 [dict get $sizing cascode_mirror_units] vb2 pg]
    lappend devices [resistor r2 [dict get $sizing cascode_drop] vb2 t]
    lappend devices {*}[mos_units nmos mn2 [dict get $sizing cascode_sink_units] t ng]
    lappend devices [npn qds vb2 vb2 sc] [npn qs sc t gnd]
    lappend devices {*}[cap cvb2 [dict get $sizing cascode_bias_cap] vb2 gnd]
    return [list ports {vcc gnd vb1 vb2} devices $devices]
}

proc rocsa::circuit::cells {sizing} {
    set bias [bias $sizing]
    return [dict create ppa5g [driver $sizing] ppa_bias $bias]
}
