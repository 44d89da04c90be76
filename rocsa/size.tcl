namespace eval rocsa::size {
    variable spec_names {
        block limits characterisation centre band stability load source supply margins
        mismatch_sigma_unit mismatch_allowance_sigma vce_saturation cascode_peak_ratio input_units degeneration_ohm
        cascode_base_v load_ohm steps degeneration_width load_width termination_width
        reference_width cascode_drop_width coupling_reactance coupling_unit fixed
        nmos_width nmos_lengths sink_ratio_error sink_drop_width supply_high
    }
    variable margin_names {gain_db op1db_dbm oip3_dbm icc_ma vce_peak_v mos_vmax_v mu}

    variable boltzmann_over_q 8.617333262e-5
    variable grid_points 32
    variable stability_points 39

    # device curves at one VCE, kept by corner and VCE to the millivolt
    variable curves
}

proc rocsa::size::thermal_voltage {celsius} {
    variable boltzmann_over_q
    return [expr {$boltzmann_over_q * ($celsius + 273.15)}]
}

# specification

proc rocsa::size::load_spec {path} {
    variable spec_names
    variable margin_names
    set text [rocsa::read_text $path]
    set interp [interp create -safe]
    if {[catch {$interp eval $text} message]} {
        interp delete $interp
        rocsa::fail "$path: $message"
    }
    set spec [dict create]
    foreach name $spec_names {
        if {[catch {$interp eval [list set $name]} value]} {
            interp delete $interp
            rocsa::fail "$path: $name is not set"
        }
        dict set spec $name $value
    }
    interp delete $interp

    foreach name {centre load source supply mismatch_sigma_unit mismatch_allowance_sigma vce_saturation cascode_peak_ratio
                  degeneration_width load_width termination_width reference_width cascode_drop_width
                  coupling_reactance coupling_unit steps nmos_width sink_ratio_error sink_drop_width supply_high} {
        if {![rocsa::sizing::positive [dict get $spec $name]]} {
            rocsa::fail "$path: $name = '[dict get $spec $name]' is not a positive number"
        }
    }
    foreach name {band stability} {
        set pair [dict get $spec $name]
        if {[llength $pair] != 2 || ![rocsa::sizing::positive [lindex $pair 0]] || ![rocsa::sizing::positive [lindex $pair 1]]
            || [lindex $pair 0] >= [lindex $pair 1]} {
            rocsa::fail "$path: $name must be two rising frequencies, not '$pair'"
        }
    }
    set margins [dict get $spec margins]
    if {[llength $margins] % 2} {
        rocsa::fail "$path: margins is garbled"
    }
    foreach name $margin_names {
        if {![dict exists $margins $name] || ![rocsa::decimal [dict get $margins $name]]
            || [dict get $margins $name] < 0} {
            rocsa::fail "$path: margins has no $name of zero or more"
        }
    }
    foreach name {input_units degeneration_ohm cascode_base_v load_ohm} {
        set lever [dict get $spec $name]
        if {[llength $lever] != 3} {
            rocsa::fail "$path: lever $name must be {start last step}"
        }
        lassign $lever start last step
        if {!($name eq "input_units" && $start eq "auto") && ![rocsa::sizing::positive $start]} {
            rocsa::fail "$path: lever $name starts at '$start'"
        }
        if {![rocsa::sizing::positive $last] || ![rocsa::sizing::positive $step]} {
            rocsa::fail "$path: lever $name has a last value or step that is not positive"
        }
    }
    set lengths [dict get $spec nmos_lengths]
    if {[llength $lengths] == 0} {
        rocsa::fail "$path: nmos_lengths is empty"
    }
    set previous 0
    foreach length $lengths {
        if {![rocsa::sizing::positive $length] || $length <= $previous} {
            rocsa::fail "$path: nmos_lengths must be positive and rising, not '$lengths'"
        }
        set previous $length
    }
    if {[dict get $spec supply_high] < 1} {
        rocsa::fail "$path: supply_high = '[dict get $spec supply_high]' is below 1"
    }
    if {[llength [dict get $spec fixed]] % 2} {
        rocsa::fail "$path: fixed is garbled"
    }
    return $spec
}

# characterisation table

# rows of one corner at Nx = 1, as a dict vce -> list of {ln_j vbe beta gm cbe ccb ccs ft}, rising in j
proc rocsa::size::corner_table {rows corner} {
    set grouped [dict create]
    foreach row $rows {
        if {[dict get $row corner] ne $corner || [dict get $row nx] != 1} {
            continue
        }
        dict lappend grouped [dict get $row vce_v] [list \
            [expr {log([dict get $row jc_ma_um2])}] [dict get $row vbe_v] [dict get $row beta] \
            [expr {[dict get $row gm_ms] * 1e-3}] [expr {[dict get $row cbe_ff] * 1e-15}] \
            [expr {[dict get $row ccb_ff] * 1e-15}] [expr {[dict get $row ccs_ff] * 1e-15}] \
            [dict get $row ft_ghz]]
    }
    if {[dict size $grouped] < 2} {
        rocsa::fail "the characterisation holds fewer than two VCE sweeps of Nx = 1 at $corner"
    }
    set table [dict create]
    foreach vce [lsort -real [dict keys $grouped]] {
        set points [lsort -real -index 0 [dict get $grouped $vce]]
        if {[llength $points] < 3} {
            rocsa::fail "the characterisation holds fewer than three points at $corner, VCE $vce V"
        }
        dict set table $vce $points
    }
    return $table
}

# one device curve at a fixed VCE: the two nearest sweeps, linear in VCE, on the lower sweep's grid
proc rocsa::size::curve {table vce} {
    set levels [dict keys $table]
    set below [lindex $levels 0]
    set above [lindex $levels 1]
    foreach level [lrange $levels 1 end] {
        set above $level
        if {$level >= $vce} {
            break
        }
        set below $level
    }
    if {$below == $above} {
        set below [lindex $levels end-1]
    }
    set weight [expr {($vce - $below) / double($above - $below)}]
    set lower [dict get $table $below]
    set upper [dict get $table $above]
    set last [expr {min([llength $lower], [llength $upper]) - 1}]
    set points {}
    for {set k 0} {$k <= $last} {incr k} {
        set a [lindex $lower $k]
        set b [lindex $upper $k]
        if {abs([lindex $a 0] - [lindex $b 0]) > 0.01} {
            rocsa::fail "the sweeps at VCE $below and $above V do not share a density grid"
        }
        set point [list [lindex $a 0]]
        foreach x [lrange $a 1 end] y [lrange $b 1 end] {
            lappend point [expr {$x + $weight * ($y - $x)}]
        }
        lappend points $point
    }
    return $points
}

# values of a curve at ln j; below the table VBE follows the slope of its two lowest points and
# the other columns hold their lowest value, above it the device is not characterised
proc rocsa::size::at {points ln_j} {
    set first [lindex $points 0]
    if {$ln_j <= [lindex $first 0]} {
        set second [lindex $points 1]
        set slope [expr {([lindex $second 1] - [lindex $first 1]) / ([lindex $second 0] - [lindex $first 0])}]
        return [lreplace $first 1 1 [expr {[lindex $first 1] + $slope * ($ln_j - [lindex $first 0])}]]
    }
    if {$ln_j > [lindex $points end 0] + 1e-9} {
        rocsa::fail "a current density of [format %.3g [expr {exp($ln_j)}]] mA/um^2 lies above the characterisation"
    }
    set low 0
    set high [expr {[llength $points] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $points $middle 0] <= $ln_j} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set a [lindex $points $low]
    set b [lindex $points $high]
    set weight [expr {($ln_j - [lindex $a 0]) / ([lindex $b 0] - [lindex $a 0])}]
    set result [list $ln_j]
    foreach x [lrange $a 1 end] y [lrange $b 1 end] {
        lappend result [expr {$x + $weight * ($y - $x)}]
    }
    return $result
}

# a device context: the corner's table, the case temperature and the passives of the kit probe
proc rocsa::size::points {context vce} {
    variable curves
    set key "[dict get $context table_name] $vce"
    if {![info exists curves] || ![dict exists $curves $key]} {
        dict set curves $key [curve [dict get $context table] $vce]
    }
    return [dict get $curves $key]
}

# a device at ln j and any VCE, between the curves kept at the 10 mV steps on either side; the
# curves are linear in VCE, so the result equals the table's own interpolation
proc rocsa::size::sample {context vce ln_j} {
    set step [expr {floor($vce * 100)}]
    set weight [expr {$vce * 100 - $step}]
    set lower [at [points $context [format %.2f [expr {$step / 100.0}]]] $ln_j]
    if {$weight < 1e-12} {
        return $lower
    }
    set upper [at [points $context [format %.2f [expr {($step + 1) / 100.0}]]] $ln_j]
    set result {}
    foreach a $lower b $upper {
        lappend result [expr {$a + $weight * ($b - $a)}]
    }
    return $result
}

proc rocsa::size::unit {context current vce} {
    set ln_j [expr {log(max($current, 1e-15) * 1e3 / [dict get $context area])}]
    lassign [sample $context $vce $ln_j] - vbe beta gm cbe ccb ccs ft
    set vbe [shift_vbe $context $vbe $current]
    return [dict create vbe $vbe beta $beta gm $gm cbe $cbe ccb $ccb ccs $ccs ft $ft ic $current]
}

# VBE at a temperature that the table does not hold: the table's value moved by the change of a
# diode-connected unit's VBE at the same current between the corner's temperature and the case's
proc rocsa::size::shift_vbe {context vbe current} {
    if {[dict get $context table_temp] == [dict get $context temp]} {
        return $vbe
    }
    set current [expr {max($current, 1.001e-6)}]
    return [expr {$vbe + [rocsa::kit::diode_vbe [dict get $context probe] $current]
                  - [rocsa::kit::diode_vbe [dict get $context corner_probe] $current]}]
}

proc rocsa::size::vbe {context current vce} {
    return [dict get [unit $context $current $vce] vbe]
}

# output of a mirror PMOS over its reference, at its source-drain voltage
proc rocsa::size::mirror {context vsd} {
    return [rocsa::kit::mirror_ratio [dict get $context probe] $vsd]
}

proc rocsa::size::nmos_ratio {context l vds} {
    return [rocsa::kit::nmos_ratio [dict get $context probe] $l $vds]
}

# a diode-connected unit, whose VCE is its own VBE
proc rocsa::size::diode {context current} {
    set vbe [vbe $context $current 0.85]
    return [vbe $context $current $vbe]
}

proc rocsa::size::beta {context current vce} {
    return [dict get [unit $context $current $vce] beta]
}

# ln j of the highest density held at a VCE, on both neighbouring curves
proc rocsa::size::top_density {context vce} {
    set step [expr {floor($vce * 100)}]
    set lower [lindex [points $context [format %.2f [expr {$step / 100.0}]]] end 0]
    set upper [lindex [points $context [format %.2f [expr {($step + 1) / 100.0}]]] end 0]
    return [expr {min($lower, $upper)}]
}

# current of one unit whose VBE plus its emitter drop meets a voltage, by bisection in ln Ic
proc rocsa::size::unit_current {context target vce {emitter 0.0} {base 0.0} {bounded 0}} {
    set offset [expr {log(1e3 / [dict get $context area])}]
    set low [expr {log(1e-12)}]
    set top [expr {[top_density $context $vce] - $offset}]
    set high $top
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set current [expr {exp($middle)}]
        lassign [sample $context $vce [expr {$middle + $offset}]] - vbe beta
        set drop [expr {[shift_vbe $context $vbe $current] + $current * (1 + 1 / $beta) * $emitter + $current / $beta * $base}]
        if {$drop > $target} {
            set high $middle
        } else {
            set low $middle
        }
    }
    if {!$bounded && $top - $low < 1e-6} {
        rocsa::fail "[dict get $context name]: a unit needs more current than the characterisation holds to reach [format %.4f $target] V"
    }
    return [expr {exp(($low + $high) / 2)}]
}

# passives of one case, from the kit probe

proc rocsa::size::resistor {context value} {
    return [rocsa::kit::resistance [dict get $context probe] [dict get $value kind] [dict get $value w] [dict get $value l]]
}

proc rocsa::size::cap {context value} {
    set units 1
    if {[dict exists $value units]} {
        set units [dict get $value units]
    }
    return [expr {$units * [rocsa::kit::capacitance [dict get $context probe] [dict get $value w] [dict get $value l]]}]
}

# DC operating point of the driver and its bias cell

proc rocsa::size::operating_point {sizing context} {
    set vcc [dict get $context vdd]
    set r1 [resistor $context [dict get $sizing reference]]
    set rstart [resistor $context [dict get $sizing startup]]
    set r2 [resistor $context [dict get $sizing cascode_drop]]
    set rdeg [resistor $context [dict get $sizing degeneration]]
    set rt [resistor $context [dict get $sizing termination]]
    set rc [resistor $context [dict get $sizing load]]
    set rrb [resistor $context [dict get $sizing replica_base]]
    set rnd [resistor $context [dict get $sizing sink_drop]]
    set small [dict get $sizing core_small_units]
    set large [dict get $sizing core_large_units]
    set nmos_l [dict get $sizing nmos l]
    set replica [dict get $sizing replica_units]
    set inputs [dict get $sizing input_units]
    set cascodes [dict get $sizing cascode_units]

    # guesses for the loop
    set v [dict create vb1 0.9 vb2 1.6 x 1.7 y 0.75 hc 1.65 c 1.6 mid 0.75 sc 0.8 nb 0.8 ya 1.6 e_in 0.01 \
               e_qr 0.01 ib_in 0 ib_cas 0 ib_qh 0 ib_qr 0 nd 1.4 t 0.8]
    set settled 0
    for {set pass 0} {$pass < 60} {incr pass} {
        set before [list [dict get $v vb1] [dict get $v vb2] [dict get $v c]]

        # delta-VBE core: bisection on I0 in ln I0
        set low [expr {log(1e-7)}]
        set high [expr {log(2e-3)}]
        for {set step 0} {$step < 60} {incr step} {
            set i0 [expr {exp(($low + $high) / 2)}]
            set core [core $context $sizing $i0 $r1 $rstart $vcc [dict get $v nb] [dict get $v ya]]
            if {[dict get $core error] > 0} {
                set low [expr {log($i0)}]
            } else {
                set high [expr {log($i0)}]
            }
        }
        dict for {key value} $core {
            dict set v $key $value
        }
        set ic_qa [dict get $v ic_qa]

        # nmos sink mirror: the pmos leg through qd3 and rnd into the nmos diode
        set i_leg [expr {[dict get $sizing sink_leg_units] * $i0 * [mirror $context [expr {$vcc - [dict get $v nd]}]]}]
        set i_unit [expr {$i_leg / [dict get $sizing sink_diode_units]}]
        set ng [rocsa::kit::nmos_vgs [dict get $context probe] $nmos_l $i_unit]
        set ne [expr {$ng + $i_leg * $rnd}]
        dict set v ng $ng
        dict set v ne $ne
        dict set v nd [expr {$ne + [diode $context $i_leg]}]
        dict set v i_leg $i_leg
        dict set v i_unit $i_unit

        # cascode base shunt regulator
        set i_mn2 [expr {[dict get $sizing cascode_sink_units] * $i_unit * [nmos_ratio $context $nmos_l [dict get $v t]]}]
        set mirror_cas [expr {[dict get $sizing cascode_mirror_units] * $i0 * [mirror $context [expr {$vcc - [dict get $v vb2]}]]}]
        set ic_qs [expr {$mirror_cas - $i_mn2 - [dict get $v ib_cas]}]
        if {$ic_qs <= 0} {
            rocsa::fail "the cascode base regulator has no current left for its shunt (the bases take [format %.3g [dict get $v ib_cas]] A)"
        }
        set beta_qs [beta $context $ic_qs [dict get $v sc]]
        set ic_qs [expr {$ic_qs / (1 + 1 / $beta_qs)}]
        set t [vbe $context $ic_qs [dict get $v sc]]
        set vb2 [expr {$t + $r2 * ($i_mn2 + $ic_qs / $beta_qs)}]
        if {$vb2 > $vcc - 0.3} {
            rocsa::fail "[dict get $context name]: the cascode base would sit at [format %.2f $vb2] V, where its PMOS mirror leaves saturation"
        }
        dict set v sc [expr {$vb2 - [diode $context $ic_qs]}]
        dict set v t $t
        dict set v vb2 $vb2
        dict set v ic_qs $ic_qs
        dict set v i_mn2 $i_mn2

        # replica and its follower onto vb1
        set i_x [expr {[dict get $sizing replica_mirror_units] * $i0 * [mirror $context [expr {$vcc - [dict get $v x]}]]}]
        set vce_qrc [expr {[dict get $v x] - [dict get $v y]}]
        set ic_qrc [expr {($i_x - [dict get $v ib_qh]) / $replica}]
        set beta_qrc [beta $context $ic_qrc $vce_qrc]
        set y [expr {$vb2 - [vbe $context $ic_qrc $vce_qrc]}]
        set ic_qr [expr {$ic_qrc * (1 + 1 / $beta_qrc)}]
        set beta_qr [beta $context $ic_qr [expr {$y - [dict get $v e_qr]}]]
        set e_qr [expr {$ic_qr * (1 + 1 / $beta_qr) * $rdeg}]
        set vb1r [expr {[vbe $context $ic_qr [expr {$y - $e_qr}]] + $e_qr}]
        set vb1 [expr {$vb1r + $replica * $ic_qr / $beta_qr * $rrb}]
        set i_sink [expr {[dict get $sizing buffer_sink_units] * $i_unit * [nmos_ratio $context $nmos_l [dict get $v vb1]]}]
        set ie_qh [expr {$i_sink + 2 * $inputs * [dict get $v ib_in] + $replica * $ic_qr / $beta_qr}]
        set beta_qh [beta $context $ie_qh [expr {[dict get $v hc] - $vb1}]]
        set ic_qh [expr {$ie_qh * $beta_qh / ($beta_qh + 1)}]
        set hc [expr {$vcc - [diode $context $ic_qh]}]
        set x [expr {$vb1 + [vbe $context $ic_qh [expr {$hc - $vb1}]]}]
        dict set v x $x
        dict set v y $y
        dict set v hc $hc
        dict set v vb1r $vb1r
        dict set v e_qr $e_qr
        dict set v vb1 $vb1
        dict set v ic_qr $ic_qr
        dict set v ic_qrc $ic_qrc
        dict set v ic_qh $ic_qh
        dict set v i_sink $i_sink
        dict set v ib_qh [expr {$ie_qh / ($beta_qh + 1)}]
        dict set v ib_qr [expr {$ic_qr / $beta_qr}]

        # driver half
        set vce_in [expr {[dict get $v mid] - [dict get $v e_in]}]
        set b [expr {$vb1 - $inputs * [dict get $v ib_in] * $rt}]
        set ic_in [unit_current $context $b $vce_in $rdeg]
        set beta_in [beta $context $ic_in $vce_in]
        set ie_in [expr {$ic_in * (1 + 1 / $beta_in)}]
        set ie_cas [expr {$inputs * $ic_in / $cascodes}]
        set vce_cas [expr {[dict get $v c] - [dict get $v mid]}]
        set beta_cas [beta $context $ie_cas $vce_cas]
        set ic_cas [expr {$ie_cas * $beta_cas / ($beta_cas + 1)}]
        set mid [expr {$vb2 - [vbe $context $ic_cas $vce_cas]}]
        set c [expr {$vcc - $rc * $cascodes * $ic_cas}]
        dict set v b $b
        dict set v e_in [expr {$ie_in * $rdeg}]
        dict set v mid $mid
        dict set v c $c
        dict set v ic_in $ic_in
        dict set v ic_cas $ic_cas
        dict set v ib_in [expr {$ic_in / $beta_in}]
        dict set v ib_cas [expr {2 * $cascodes * $ic_cas / $beta_cas + $replica * $ic_qrc / $beta_qrc}]

        set after [list $vb1 $vb2 $c]
        set change 0.0
        foreach p $before q $after {
            set change [expr {max($change, abs($p - $q))}]
        }
        if {$pass > 2 && $change < 1e-7} {
            set settled 1
            break
        }
    }
    if {!$settled} {
        rocsa::fail "the operating point at [dict get $context name] did not settle in 60 passes"
    }

    # supply current: the five mirrors, the start-up resistor, the follower and both loads
    set mirrors [expr {$i0 + [dict get $v mirror_core] + $i_x + $mirror_cas + [dict get $v i_leg]}]
    set icc [expr {$mirrors + [dict get $v i_start] + [dict get $v ic_qh] + 2 * $cascodes * [dict get $v ic_cas]}]
    dict set v icc $icc
    dict set v i0 $i0
    dict set v r1 [dict get $v v_r1]
    dict set v rdeg $rdeg
    dict set v rt $rt
    dict set v rc $rc
    dict set v vcc $vcc
    return $v
}

# the delta-VBE core at a trial I0: the error is positive while I0 is below its settled value
proc rocsa::size::core {context sizing i0 r1 rstart vcc nb ya} {
    set small [dict get $sizing core_small_units]
    set large [dict get $sizing core_large_units]
    set i_start [expr {($vcc - $nb) / $rstart}]
    set mirror [expr {[dict get $sizing core_mirror_units] * $i0 * [mirror $context [expr {$vcc - $ya}]]}]
    set beta_qb [beta $context [expr {$i0 / $large}] 0.9]
    set beta_qa [beta $context [expr {$mirror / $small}] $nb]
    set ic_qa [expr {($mirror + $i_start - $i0 / $beta_qb) / (1 + 1.0 / $beta_qa)}]
    set nb [vbe $context [expr {$ic_qa / $small}] $nb]
    set v_r1 [expr {$i0 * (1 + 1 / $beta_qb) * $r1}]
    set pg [expr {$vcc - [rocsa::kit::vsg [dict get $context probe] $i0]}]
    set xb [expr {$pg - [diode $context $i0]}]
    set vbe_qb [vbe $context [expr {$i0 / $large}] [expr {$xb - $v_r1}]]
    set ya [expr {$nb + [diode $context $mirror]}]
    return [dict create error [expr {$nb - $v_r1 - $vbe_qb}] nb $nb ic_qa $ic_qa i_start $i_start mirror_core $mirror \
                v_r1 $v_r1 pg $pg xb $xb ya $ya]
}

# terminal voltages of every HBT group and every bias node
proc rocsa::size::nodes {v} {
    set nodes [dict create]
    foreach {name key} {vb1 vb1 vb2 vb2 b_p b mid_p mid c_p c qin_p_e1 e_in
                        xbias.pg pg xbias.xb xb xbias.nb nb xbias.r1 r1 xbias.ya ya xbias.x x
                        xbias.y y xbias.vb1r vb1r xbias.qr_e1 e_qr xbias.hc hc xbias.t t xbias.sc sc
                        xbias.nd nd xbias.ne ne xbias.ng ng} {
        dict set nodes $name [dict get $v $key]
    }
    dict set nodes vcc [dict get $v vcc]
    dict set nodes gnd 0.0
    return $nodes
}

proc rocsa::size::terminals {} {
    return {
        qin_p {mid_p b_p qin_p_e1}
        qcas_p {c_p vb2 mid_p}
        xbias.qd1 {xbias.pg xbias.pg xbias.xb}
        xbias.qb {xbias.xb xbias.nb xbias.r1}
        xbias.qd2 {xbias.ya xbias.ya xbias.nb}
        xbias.qa {xbias.nb xbias.nb gnd}
        xbias.qrc {xbias.x vb2 xbias.y}
        xbias.qr {xbias.y xbias.vb1r xbias.qr_e1}
        xbias.qdh {vcc vcc xbias.hc}
        xbias.qh {xbias.hc xbias.x vb1}
        xbias.qd3 {xbias.nd xbias.nd xbias.ne}
        xbias.qds {vb2 vb2 xbias.sc}
        xbias.qs {xbias.sc xbias.t gnd}
    }
}

# drain, gate, source and bulk of every lv MOS group
proc rocsa::size::mos_terminals {} {
    return {
        xbias.mp1 {xbias.pg xbias.pg vcc vcc}
        xbias.mp2 {xbias.ya xbias.pg vcc vcc}
        xbias.mp3 {xbias.x xbias.pg vcc vcc}
        xbias.mp4 {vb2 xbias.pg vcc vcc}
        xbias.mp5 {xbias.nd xbias.pg vcc vcc}
        xbias.mn0 {xbias.ng xbias.ng gnd gnd}
        xbias.mn1 {vb1 xbias.ng gnd gnd}
        xbias.mn2 {xbias.t xbias.ng gnd gnd}
    }
}

# gate-source and drain-source voltage and the largest voltage across any two terminals
proc rocsa::size::mos_voltages {nodes} {
    set result [dict create]
    dict for {group pins} [mos_terminals] {
        set voltages [lmap pin $pins {dict get $nodes $pin}]
        lassign $voltages d g s b
        set largest 0.0
        foreach first $voltages {
            foreach second $voltages {
                set largest [expr {max($largest, abs($first - $second))}]
            }
        }
        dict set result $group [dict create vgs [expr {$g - $s}] vds [expr {$d - $s}] vmax $largest]
    }
    return $result
}

proc rocsa::size::hbt_voltages {nodes} {
    set result [dict create]
    dict for {group pins} [terminals] {
        lassign [lmap pin $pins {dict get $nodes $pin}] c b e
        dict set result $group [dict create vbe [expr {$b - $e}] vce [expr {$c - $e}] vbc [expr {$b - $c}]]
    }
    return $result
}

# largest voltage across any two terminals, bulk included, of every lv MOS at rest
proc rocsa::size::mos_vmax {nodes} {
    set worst 0.0
    dict for {group voltages} [mos_voltages $nodes] {
        set worst [expr {max($worst, [dict get $voltages vmax])}]
    }
    return $worst
}

# complex numbers as {re im}

proc rocsa::size::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc rocsa::size::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc rocsa::size::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc rocsa::size::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        rocsa::fail "division by zero in the small-signal network"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc rocsa::size::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

proc rocsa::size::conj {a} {
    return [list [lindex $a 0] [expr {-[lindex $a 1]}]]
}

# nodal analysis: Y V = I by Gaussian elimination with partial pivoting

proc rocsa::size::solve {matrix rhs} {
    set n [llength $rhs]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set r [expr {$k + 1}]} {$r < $n} {incr r} {
            if {[cabs [lindex $matrix $r $k]] > [cabs [lindex $matrix $pivot $k]]} {
                set pivot $r
            }
        }
        if {[cabs [lindex $matrix $pivot $k]] < 1e-30} {
            rocsa::fail "the small-signal network is singular at node $k"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $rhs $k]
            lset rhs $k [lindex $rhs $pivot]
            lset rhs $pivot $value
        }
        set top [lindex $matrix $k $k]
        for {set r [expr {$k + 1}]} {$r < $n} {incr r} {
            set factor [cdiv [lindex $matrix $r $k] $top]
            if {[lindex $factor 0] == 0 && [lindex $factor 1] == 0} {
                continue
            }
            for {set col $k} {$col < $n} {incr col} {
                lset matrix $r $col [csub [lindex $matrix $r $col] [cmul $factor [lindex $matrix $k $col]]]
            }
            lset rhs $r [csub [lindex $rhs $r] [cmul $factor [lindex $rhs $k]]]
        }
    }
    set result [lrepeat $n {0.0 0.0}]
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $rhs $k]
        for {set col [expr {$k + 1}]} {$col < $n} {incr col} {
            set sum [csub $sum [cmul [lindex $matrix $k $col] [lindex $result $col]]]
        }
        lset result $k [cdiv $sum [lindex $matrix $k $k]]
    }
    return $result
}

# an admittance between two nodes; ground is -1
proc rocsa::size::stamp {matrixVar a b y} {
    upvar 1 $matrixVar matrix
    foreach {p q sign} [list $a $a 1 $b $b 1 $a $b -1 $b $a -1] {
        if {$p < 0 || $q < 0} {
            continue
        }
        set term [list [expr {$sign * [lindex $y 0]}] [expr {$sign * [lindex $y 1]}]]
        lset matrix $p $q [cadd [lindex $matrix $p $q] $term]
    }
}

# a transconductance: g (v(in) - v(ref)) flows from node out to node ref inside the device
proc rocsa::size::stamp_gm {matrixVar out ref in g} {
    upvar 1 $matrixVar matrix
    foreach {row col value} [list $out $in $g $out $ref [expr {-$g}] $ref $in [expr {-$g}] $ref $ref $g] {
        if {$row < 0 || $col < 0} {
            continue
        }
        lset matrix $row $col [cadd [lindex $matrix $row $col] [list $value 0.0]]
    }
}

proc rocsa::size::conductance {ohms} {
    return [list [expr {1.0 / $ohms}] 0.0]
}

proc rocsa::size::susceptance {omega farads} {
    return [list 0.0 [expr {$omega * $farads}]]
}

# one half of the driver at one frequency, in differential (dm) or common (cm) mode; the
# devices are the hybrid-pi of the characterisation at the operating point
proc rocsa::size::half_network {small omega mode} {
    set nodes {p1 b bi ei e mid bic eic c p2 vb1 vb2}
    set index [dict create]
    foreach name $nodes {
        dict set index $name [dict size $index]
    }
    set n [llength $nodes]
    set matrix [lrepeat $n [lrepeat $n {0.0 0.0}]]
    foreach name $nodes {
        set $name [dict get $index $name]
    }
    set gnd -1
    dict with small {}

    stamp matrix $p1 $b [susceptance $omega $cin]
    stamp matrix $b $vb1 [conductance $rt]
    stamp matrix $b $bi [conductance $rb_in]
    stamp matrix $bi $ei [list [expr {$gm_in / $beta_in}] [expr {$omega * $cbe_in}]]
    stamp_gm matrix $mid $ei $bi $gm_in
    stamp matrix $ei $e [conductance $re_in]
    stamp matrix $e $gnd [conductance $rdeg]
    stamp matrix $bi $mid [susceptance $omega $ccb_in]
    stamp matrix $mid $gnd [susceptance $omega $ccs_in]

    stamp matrix $bic $vb2 [conductance $rb_cas]
    stamp matrix $bic $eic [list [expr {$gm_cas / $beta_cas}] [expr {$omega * $cbe_cas}]]
    stamp_gm matrix $c $eic $bic $gm_cas
    stamp matrix $eic $mid [conductance $re_cas]
    stamp matrix $bic $c [susceptance $omega $ccb_cas]
    stamp matrix $c $gnd [susceptance $omega $ccs_cas]
    stamp matrix $c $gnd [conductance $rc]
    stamp matrix $c $p2 [susceptance $omega $cout]

    # the bias nodes are a virtual ground for the difference; for the sum each half sees twice
    # the impedance of the shared node
    if {$mode eq "dm"} {
        stamp matrix $vb1 $gnd {1e6 0.0}
        stamp matrix $vb2 $gnd {1e6 0.0}
    } else {
        stamp matrix $vb1 $gnd [conductance [expr {2 * $r_vb1}]]
        stamp matrix $vb1 $gnd [susceptance $omega [expr {$c_vb1 / 2}]]
        stamp matrix $vb2 $gnd [conductance [expr {2 * $r_vb2}]]
        stamp matrix $vb2 $gnd [susceptance $omega [expr {$c_vb2_half + $c_vb2 / 2}]]
    }
    return [list $matrix $p1 $p2]
}

# S-parameters of a half, both ports in 50 ohm
proc rocsa::size::sparameters {small frequency mode} {
    set omega [expr {2 * acos(-1) * $frequency}]
    lassign [half_network $small $omega $mode] matrix p1 p2
    set n [llength $matrix]
    set z0 {50.0 0.0}
    set z {}
    foreach port [list $p1 $p2] {
        set rhs [lrepeat $n {0.0 0.0}]
        lset rhs $port {1.0 0.0}
        set voltages [solve $matrix $rhs]
        lappend z [list [lindex $voltages $p1] [lindex $voltages $p2]]
    }
    set z11 [lindex $z 0 0]
    set z21 [lindex $z 0 1]
    set z12 [lindex $z 1 0]
    set z22 [lindex $z 1 1]
    set d [csub [cmul [cadd $z11 $z0] [cadd $z22 $z0]] [cmul $z12 $z21]]
    set s11 [cdiv [csub [cmul [csub $z11 $z0] [cadd $z22 $z0]] [cmul $z12 $z21]] $d]
    set s22 [cdiv [csub [cmul [cadd $z11 $z0] [csub $z22 $z0]] [cmul $z12 $z21]] $d]
    set s12 [cdiv [cmul [list [expr {2 * 50.0}] 0.0] $z12] $d]
    set s21 [cdiv [cmul [list [expr {2 * 50.0}] 0.0] $z21] $d]
    return [list $s11 $s12 $s21 $s22]
}

# least of mu and mu-prime of a two-port
proc rocsa::size::mu {s} {
    lassign $s s11 s12 s21 s22
    set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
    set cross [cabs [cmul $s12 $s21]]
    set mu [expr {(1 - [cabs $s11] ** 2) / ([cabs [csub $s22 [cmul $delta [conj $s11]]]] + $cross)}]
    set mu_prime [expr {(1 - [cabs $s22] ** 2) / ([cabs [csub $s11 [cmul $delta [conj $s22]]]] + $cross)}]
    return [expr {min($mu, $mu_prime)}]
}

proc rocsa::size::decibels {value} {
    return [expr {20 * log10($value)}]
}

# hybrid-pi values of both device groups of a half at the operating point
proc rocsa::size::small_signal {sizing context v} {
    set inputs [dict get $sizing input_units]
    set cascodes [dict get $sizing cascode_units]
    set hbt [dict get $context probe hbt]
    set rb [expr {[dict get $hbt rbx] + [dict get $hbt rbi]}]
    set re [dict get $hbt re]
    set input [unit $context [dict get $v ic_in] [expr {[dict get $v mid] - [dict get $v e_in]}]]
    set cascode [unit $context [dict get $v ic_cas] [expr {[dict get $v c] - [dict get $v mid]}]]
    set vt [thermal_voltage [dict get $context temp]]
    return [dict create \
        cin [cap $context [dict get $sizing coupling_cap]] \
        cout [cap $context [dict get $sizing coupling_cap]] \
        rt [dict get $v rt] rc [dict get $v rc] rdeg [expr {[dict get $v rdeg] / $inputs}] \
        rb_in [expr {$rb / $inputs}] re_in [expr {$re / $inputs}] \
        gm_in [expr {$inputs * [dict get $input gm]}] beta_in [dict get $input beta] \
        cbe_in [expr {$inputs * [dict get $input cbe]}] ccb_in [expr {$inputs * [dict get $input ccb]}] \
        ccs_in [expr {$inputs * [dict get $input ccs]}] \
        rb_cas [expr {$rb / $cascodes}] re_cas [expr {$re / $cascodes}] \
        gm_cas [expr {$cascodes * [dict get $cascode gm]}] beta_cas [dict get $cascode beta] \
        cbe_cas [expr {$cascodes * [dict get $cascode cbe]}] ccb_cas [expr {$cascodes * [dict get $cascode ccb]}] \
        ccs_cas [expr {$cascodes * [dict get $cascode ccs]}] \
        r_vb1 [expr {$vt / ([dict get $v ic_qh] + 1e-12)}] c_vb1 [cap $context [dict get $sizing input_bias_cap]] \
        r_vb2 [expr {$vt / [dict get $v ic_qs]}] c_vb2_half [cap $context [dict get $sizing cascode_base_cap]] \
        c_vb2 [cap $context [dict get $sizing cascode_bias_cap]]]
}

# large signal: one half driven at its base through the source and termination, each unit a
# table device over its own degeneration, the collector on Rc against the 50 ohm half of the load

# the base voltage of one unit at rest, with the drops that a drive moves: its emitter
# resistor and its share of the source and termination in the base
proc rocsa::size::rest_level {context sizing v} {
    set inputs [dict get $sizing input_units]
    set source [expr {1.0 / (1.0 / 50 + 1.0 / [dict get $v rt])}]
    set vce [expr {[dict get $v mid] - [dict get $v e_in]}]
    set rest [dict get $v ic_in]
    set beta [beta $context $rest $vce]
    set level [expr {[vbe $context $rest $vce] + $rest * (1 + 1 / $beta) * [dict get $v rdeg]
                     + $inputs * $rest / $beta * $source}]
    return [list $level $vce [expr {$inputs * $source}]]
}

# one period of the collector voltage at a drive amplitude, and its fundamental
proc rocsa::size::waveform {context sizing v spec amplitude} {
    variable grid_points
    set cascodes [dict get $sizing cascode_units]
    set rc [dict get $v rc]
    set load [expr {1.0 / (1.0 / $rc + 1.0 / 50)}]
    set vb2 [dict get $v vb2]
    set saturation [dict get $spec vce_saturation]
    set top [expr {exp([top_density $context 1.0]) * [dict get $context area] * 1e-3}]
    set pi [expr {acos(-1)}]
    # the drive is even about the half period, so one half of the grid is mirrored
    lassign [rest_level $context $sizing $v] level vce base
    set inputs [dict get $sizing input_units]
    set currents {}
    for {set k 0} {$k < $grid_points / 2} {incr k} {
        set angle [expr {2 * $pi * ($k + 0.5) / $grid_points}]
        set target [expr {$level + $amplitude * cos($angle)}]
        lappend currents [expr {$inputs * [unit_current $context $target $vce [dict get $v rdeg] $base 1]}]
    }
    set currents [concat $currents [lreverse $currents]]
    set mean [expr {[tcl::mathop::+ {*}$currents] / $grid_points}]
    set dc [expr {[dict get $v vcc] - $rc * $mean}]
    set voltages {}
    set fundamental 0.0
    set k 0
    foreach current $currents {
        set angle [expr {2 * $pi * ($k + 0.5) / $grid_points}]
        set floor [expr {$vb2 - [vbe $context [expr {min(max($current, 1e-9) / $cascodes, $top)}] 1.0] + $saturation}]
        set voltage [expr {max($floor, $dc - ($current - $mean) * $load)}]
        lappend voltages $voltage
        set fundamental [expr {$fundamental + 2.0 / $grid_points * $voltage * cos($angle)}]
        incr k
    }
    return [dict create currents $currents voltages $voltages mean $mean dc $dc fundamental [expr {abs($fundamental)}]]
}

# drive for exactly 1 dB of compression, by bisection in ln amplitude
proc rocsa::size::compression {context sizing v spec} {
    set small 1e-4
    set linear [expr {[dict get [waveform $context $sizing $v $spec $small] fundamental] / $small}]
    set target [expr {$linear * 10 ** (-1.0 / 20)}]
    set low [expr {log($small)}]
    set high [expr {log(2.0)}]
    if {[dict get [waveform $context $sizing $v $spec 2.0] fundamental] / 2.0 > $target} {
        rocsa::fail "no 1 dB compression below 2 V of drive at [dict get $context name]"
    }
    for {set step 0} {$step < 24} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set amplitude [expr {exp($middle)}]
        if {[dict get [waveform $context $sizing $v $spec $amplitude] fundamental] / $amplitude > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set amplitude [expr {exp(($low + $high) / 2)}]
    set wave [waveform $context $sizing $v $spec $amplitude]
    set swing [dict get $wave fundamental]

    # both halves, each into its 50 ohm
    set op1db [expr {10 * log10($swing ** 2 / 50 / 1e-3)}]

    # peak VCE: the input unit sees the cascode emitter at its lowest current, the cascode sees
    # the collector's highest voltage over the same emitter
    set cascodes [dict get $sizing cascode_units]
    set floor_current [expr {max([tcl::mathfunc::min {*}[dict get $wave currents]] / $cascodes, 1e-9)}]
    set vbe_low [vbe $context $floor_current 1.0]
    set peak [tcl::mathfunc::max {*}[dict get $wave voltages]]
    set relation [rocsa::relations::cascode_peaks \
        [dict get $wave dc] [expr {$peak - [dict get $wave dc]}] [dict get $v vb2] $vbe_low \
        [dict get $v b] $amplitude]
    set inputs [dict get $sizing input_units]
    set driven [expr {[dict get $v icc] + 2 * ([dict get $wave mean] - $inputs * [dict get $v ic_in])}]
    return [dict create op1db $op1db drive $amplitude swing $swing \
        vce_in [dict get $relation vce1] vce_cas [dict get $relation vce2] icc_driven $driven \
        peak_current [tcl::mathfunc::max {*}[dict get $wave currents]]]
}

# OIP3 of a degenerated exponential: with loop gain T = gm Re the third-order term is
# gm (1 - 2T) / (6 VT^2 (1 + T)^5), so the input intercept is 8 VT^2 (1 + T)^4 / |1 - 2T|
proc rocsa::size::intercept {sizing context v small} {
    set inputs [dict get $sizing input_units]
    set hbt [dict get $context probe hbt]
    set source [expr {1.0 / (1.0 / 50 + 1.0 / [dict get $v rt])}]
    set gm [expr {[dict get $small gm_in] / $inputs}]
    set beta [dict get $small beta_in]
    set vt [expr {[dict get $v ic_in] / $gm}]
    set series [expr {[dict get $v rdeg] + [dict get $hbt re]
                      + ([dict get $hbt rbx] + [dict get $hbt rbi] + $inputs * $source) / ($beta + 1)}]
    set loop [expr {$gm * $series}]
    set cancel [expr {max(abs(1 - 2 * $loop), 1e-6)}]
    set amplitude [expr {sqrt(8 * $vt ** 2 * (1 + $loop) ** 4 / $cancel)}]
    set rc [dict get $v rc]
    set load [expr {1.0 / (1.0 / $rc + 1.0 / 50)}]
    set swing [expr {$inputs * $gm / (1 + $loop) * $amplitude * $load}]
    return [dict create oip3 [expr {10 * log10($swing ** 2 / 50 / 1e-3)}] loop $loop]
}

# input admittance of the devices at the base node of a half, termination left out
proc rocsa::size::device_admittance {small frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    dict set small rt 1e12
    lassign [half_network $small $omega dm] matrix p1 p2
    stamp matrix $p2 -1 [conductance 50.0]
    set n [llength $matrix]
    set rhs [lrepeat $n {0.0 0.0}]
    set base 1
    lset rhs $base {1.0 0.0}
    return [cdiv {1.0 0.0} [lindex [solve $matrix $rhs] $base]]
}

# budget cases

# the locked corners at their own temperature, and every corner's models at each temperature of
# the supply row
proc rocsa::size::cases {limits} {
    set temperatures [dict get [rocsa::limits::spec $limits supply_current_temperature] at temp]
    set cases {}
    foreach corner [rocsa::limits::corners $limits] {
        set name [dict get $corner name]
        lappend cases [dict create name $name corner $corner temp [dict get $corner temp] kind corner]
        foreach temp $temperatures {
            if {$temp != [dict get $corner temp]} {
                lappend cases [dict create name ${name}_at_$temp corner $corner temp $temp kind supply]
            }
        }
    }
    return $cases
}

proc rocsa::size::kit_request {spec} {
    set fixed [dict get $spec fixed]
    set resistors [list \
        [list rsil [dict get $spec degeneration_width]] [list rsil [dict get $spec reference_width]] \
        [list rppd [dict get $spec load_width]] [list rppd [dict get $spec termination_width]] \
        [list rppd [dict get $spec cascode_drop_width]] \
        [list rppd [dict get $fixed replica_base w]] [list [dict get $fixed startup kind] [dict get $fixed startup w]]]
    set caps [list [list [dict get $spec coupling_unit] [dict get $spec coupling_unit]]]
    foreach name {cascode_base_cap input_bias_cap cascode_bias_cap} {
        lappend caps [list [dict get $fixed $name w] [dict get $fixed $name l]]
    }
    set currents {}
    for {set k 0} {$k <= 24} {incr k} {
        lappend currents [format %.4g [expr {2e-6 * 10 ** ($k / 12.0)}]]
    }
    set diodes {}
    for {set k 0} {$k <= 16} {incr k} {
        lappend diodes [format %.4g [expr {1e-6 * 10 ** ($k / 4.0)}]]
    }
    lappend resistors [list rppd [dict get $spec sink_drop_width]]
    set drains {}
    for {set k 4} {$k <= 15} {incr k} {
        lappend drains [format %.2f [expr {$k / 10.0}]]
    }
    set nmos_currents {}
    for {set k 0} {$k <= 32} {incr k} {
        lappend nmos_currents [format %.4g [expr {5e-6 * 10 ** ($k / 16.0)}]]
    }
    set nmos_drains {}
    for {set k 3} {$k <= 15} {incr k} {
        lappend nmos_drains [format %.2f [expr {$k / 10.0}]]
    }

    # both mirrors' output conductance, probed near the core current
    return [dict create resistors [lsort -unique $resistors] caps [lsort -unique $caps] \
        pmos [dict create w [dict get $fixed mirror w] l [dict get $fixed mirror l] currents $currents] \
        diodes $diodes mirror [dict create reference 45e-6 drains $drains] \
        nmos [dict create w [dict get $spec nmos_width] lengths [dict get $spec nmos_lengths] \
                  currents $nmos_currents reference 45e-6 drains $nmos_drains]]
}

proc rocsa::size::contexts {spec limits rows} {
    set area [rocsa::characterise::emitter_area]
    set cases [cases $limits]
    set probes [rocsa::kit::probe [lmap case $cases {dict remove $case kind}] [kit_request $spec] size]
    set contexts {}
    foreach case $cases {
        set corner [dict get $case corner]
        dict set case table [corner_table $rows [dict get $corner name]]
        dict set case table_name [dict get $corner name]
        dict set case table_temp [dict get $corner temp]
        dict set case vdd [dict get $corner vdd]
        dict set case area $area
        dict set case probe [dict get $probes [dict get $case name]]
        dict set case corner_probe [dict get $probes [dict get $corner name]]
        lappend contexts $case
    }
    return $contexts
}

proc rocsa::size::context {contexts name} {
    foreach context $contexts {
        if {[dict get $context name] eq $name} {
            return $context
        }
    }
    rocsa::fail "no budget case '$name'"
}

# length of a resistor of a given value, from the typical probe's fit
proc rocsa::size::length_for {context kind width ohms} {
    set fit [dict get $context probe resistor "$kind $width"]
    set length [expr {($ohms - [dict get $fit end]) / [dict get $fit per_um]}]
    if {$length < [shortest_resistor]} {
        rocsa::fail "a $kind resistor of $width um cannot be [format %.3g $ohms] ohm (length [format %.3g $length] um)"
    }
    return [expr {round($length * 100) / 100.0}]
}

proc rocsa::size::shortest_resistor {} {
    return 0.5
}

proc rocsa::size::even_ceiling {value} {
    set count [expr {int(ceil($value - 1e-9))}]
    return [expr {$count + $count % 2}]
}

# sizing

# a whole sizing from the levers; the reference, the cascode drop and the termination are solved
# so that the supply ceiling, the cascode base and the input match are met
proc rocsa::size::derive {spec limits contexts levers} {
    set typical [context $contexts typical]
    set fixed [dict get $spec fixed]
    set sizing $fixed
    set inputs [dict get $levers input_units]
    dict set sizing input_units $inputs
    dict set sizing cascode_units [dict get $levers cascode_units]
    dict set sizing degeneration [list kind rsil w [dict get $spec degeneration_width] \
        l [length_for $typical rsil [dict get $spec degeneration_width] [expr {$inputs * [dict get $levers degeneration_ohm]}]]]
    dict set sizing load [list kind rppd w [dict get $spec load_width] \
        l [length_for $typical rppd [dict get $spec load_width] [dict get $levers load_ohm]]]
    dict set sizing termination [list kind rppd w [dict get $spec termination_width] \
        l [length_for $typical rppd [dict get $spec termination_width] 50.0]]
    dict set sizing cascode_drop [list kind rppd w [dict get $spec cascode_drop_width] l 8.0]
    dict set sizing reference [list kind rsil w [dict get $spec reference_width] l 150.0]
    dict set sizing sink_drop [list kind rppd w [dict get $spec sink_drop_width] l [shortest_resistor]]
    dict set sizing nmos [list w [dict get $spec nmos_width] l [lindex [dict get $spec nmos_lengths] 0]]

    # coupling: the reactance at the band's low edge, with the least capacitance of any case
    set unit [dict get $spec coupling_unit]
    set least [tcl::mathfunc::min {*}[lmap context $contexts {rocsa::kit::capacitance [dict get $context probe] $unit $unit}]]
    set needed [expr {1.0 / (2 * acos(-1) * [lindex [dict get $spec band] 0] * [dict get $spec coupling_reactance] * 50)}]
    dict set sizing coupling_cap [list w $unit l $unit units [expr {int(ceil($needed / $least))}]]

    set ceiling [expr {[dict get [rocsa::limits::spec $limits supply_current] max] - [dict get $spec margins icc_ma]}]
    set allowance [allowance $spec $sizing]
    for {set pass 0} {$pass < 4} {incr pass} {
        # cascode drop for the cascode base at typical
        for {set step 0} {$step < 4} {incr step} {
            set v [operating_point $sizing $typical]
            set drop [resistor $typical [dict get $sizing cascode_drop]]
            set current [expr {[dict get $v i_mn2] + [dict get $v ic_qs] / [beta $typical [dict get $v ic_qs] [dict get $v sc]]}]
            set wanted [expr {$drop + ([dict get $levers cascode_base_v] - [dict get $v vb2]) / $current}]
            dict set sizing cascode_drop l [length_for $typical rppd [dict get $spec cascode_drop_width] $wanted]
        }

        # termination for a 50 ohm half at the centre frequency
        set small [small_signal $sizing $typical $v]
        set conductance [lindex [device_admittance $small [dict get $spec centre]] 0]
        set wanted [expr {1.0 / (1.0 / 50 - $conductance)}]
        dict set sizing termination l [length_for $typical rppd [dict get $spec termination_width] $wanted]

        # reference for the supply ceiling at the case that draws the most, aimed a little below
        # it because the length is rounded
        for {set step 0} {$step < 12} {incr step} {
            set most [most_current $sizing $contexts]
            set ratio [expr {$most * (1 + $allowance) * 1e3 / (0.999 * $ceiling)}]
            set present [resistor $typical [dict get $sizing reference]]
            dict set sizing reference l [length_for $typical rsil [dict get $spec reference_width] [expr {$present * $ratio}]]

            # the drop across the cascode resistor follows the reference current
            set drop [resistor $typical [dict get $sizing cascode_drop]]
            dict set sizing cascode_drop l [length_for $typical rppd [dict get $spec cascode_drop_width] [expr {$drop * $ratio}]]
            if {abs($ratio - 1) < 2e-4} {
                break
            }
        }

        # the sinks' length and drop once the reference is near its value
        if {$pass == 0} {
            dict set sizing nmos l [nmos_length $spec $sizing $contexts]
            dict set sizing sink_drop [sink_drop $spec $limits $sizing $contexts]
        }
    }
    return $sizing
}

# one sigma of a sink's current error against the nmos diode, from the kit's mismatch
# parameters over the root of each side's gate area, at the diode's gm/I
proc rocsa::size::sink_sigma {sizing gm_over_i sink_units} {
    set mismatch [rocsa::kit::nmos_mismatch]
    set area [expr {[dict get $sizing nmos w] * [dict get $sizing nmos l]}]
    set unit [expr {hypot($gm_over_i * [dict get $mismatch threshold], [dict get $mismatch mobility])}]
    return [expr {$unit * sqrt(1.0 / ($sink_units * $area) + 1.0 / ([dict get $sizing sink_diode_units] * $area))}]
}

# the sinks' current error against the nmos diode, the worse of the two: the part that the
# drain voltages give through the output conductance plus 3 sigma of mismatch
proc rocsa::size::sink_error {sizing context v} {
    set probe [dict get $context probe]
    set l [dict get $sizing nmos l]
    set gm_over_i [rocsa::kit::nmos_gm_over_i $probe $l [dict get $v i_unit]]
    set diode [rocsa::kit::nmos_ratio $probe $l [dict get $v ng]]
    set worst 0.0
    set result {}
    foreach key {buffer_sink_units cascode_sink_units} drain {vb1 t} {
        set systematic [expr {[rocsa::kit::nmos_ratio $probe $l [dict get $v $drain]] / $diode - 1}]
        set random [expr {3 * [sink_sigma $sizing $gm_over_i [dict get $sizing $key]]}]
        set error [expr {abs($systematic) + $random}]
        if {$error >= $worst} {
            set worst $error
            set result [dict create gm_over_i $gm_over_i error $error systematic $systematic random $random]
        }
    }
    return $result
}

# the shortest of the specification's nmos lengths whose sinks hold the error in every case
proc rocsa::size::nmos_length {spec sizing contexts} {
    foreach length [dict get $spec nmos_lengths] {
        dict set sizing nmos l $length
        set worst 0.0
        foreach context $contexts {
            set v [operating_point $sizing $context]
            set worst [expr {max($worst, [dict get [sink_error $sizing $context $v] error])}]
        }
        if {$worst <= [dict get $spec sink_ratio_error]} {
            return $length
        }
    }
    rocsa::fail [format "no nmos length of %s um holds the sinks' error within %.1f %% (%.2f %% at the longest)" \
        [join [dict get $spec nmos_lengths] {, }] [expr {100 * [dict get $spec sink_ratio_error]}] [expr {100 * $worst}]]
}

# a case at the raised supply that the drop element is sized for
proc rocsa::size::raised {spec context} {
    dict set context vdd [expr {[dict get $context vdd] * [dict get $spec supply_high]}]
    dict set context name [dict get $context name]_raised
    return $context
}

# the largest drain-to-well voltage of mp5 over every case at the raised supply, with its case
proc rocsa::size::leg_stress {spec sizing contexts} {
    set worst ""
    foreach context $contexts {
        set high [raised $spec $context]
        set v [operating_point $sizing $high]
        set vsd [expr {[dict get $high vdd] - [dict get $v nd]}]
        if {$worst eq "" || $vsd > [lindex $worst 0]} {
            set worst [list $vsd [dict get $context name] [dict get $v i_leg]]
        }
    }
    return $worst
}

# rnd for mp5's drain-to-well voltage at the raised supply, aimed 10 mV inside the MOS row's bar
proc rocsa::size::sink_drop {spec limits sizing contexts} {
    set limit [dict get [rocsa::limits::spec $limits mos_voltage] max]
    set bar [expr {$limit - [dict get $spec margins mos_vmax_v] - 0.01}]
    set typical [context $contexts typical]
    set width [dict get $spec sink_drop_width]
    set shortest [list kind rppd w $width l [shortest_resistor]]
    for {set step 0} {$step < 4} {incr step} {
        lassign [leg_stress $spec $sizing $contexts] vsd where current
        if {abs($vsd - $bar) < 0.002} {
            break
        }
        set present [resistor $typical [dict get $sizing sink_drop]]
        set wanted [expr {$present + ($vsd - $bar) / $current}]
        if {$wanted <= [resistor $typical $shortest]} {
            return $shortest
        }
        dict set sizing sink_drop l [length_for $typical rppd $width $wanted]
    }
    return [dict get $sizing sink_drop]
}

proc rocsa::size::allowance {spec sizing} {
    return [expr {[dict get $spec mismatch_allowance_sigma] * [dict get $spec mismatch_sigma_unit]
                  / sqrt([dict get $sizing replica_units])}]
}

proc rocsa::size::most_current {sizing contexts} {
    set most 0.0
    foreach context $contexts {
        set most [expr {max($most, [dict get [operating_point $sizing $context] icc])}]
    }
    return $most
}

# budget

# every binding row that the equations cover: figure, the limit's row, and the sense
proc rocsa::size::rows {} {
    return {
        gain_db gain min
        op1db_dbm op1db min
        oip3_dbm oip3 min
        icc_ma supply_current max
        vce_peak_v vce_peak max
        mos_vmax_v mos_voltage max
        mos_vmax_raised_v mos_voltage max
        mu_min stability min
        mu_cm_min stability_common_mode min
    }
}

proc rocsa::size::margin_of {spec figure} {
    if {[string match mu* $figure]} {
        return [dict get $spec margins mu]
    }
    if {$figure eq "mos_vmax_raised_v"} {
        return [dict get $spec margins mos_vmax_v]
    }
    return [dict get $spec margins $figure]
}

# the figures of one locked corner
proc rocsa::size::corner_figures {spec sizing context} {
    variable stability_points
    set v [operating_point $sizing $context]
    set small [small_signal $sizing $context $v]
    set centre [sparameters $small [dict get $spec centre] dm]
    set figures [dict create]
    dict set figures gain_db [decibels [cabs [lindex $centre 2]]]
    dict set figures s11_db [decibels [cabs [lindex $centre 0]]]
    lassign [dict get $spec band] low high
    set gains {}
    foreach frequency [list $low [dict get $spec centre] $high] {
        lappend gains [decibels [cabs [lindex [sparameters $small $frequency dm] 2]]]
    }
    dict set figures gain_ripple_db [expr {[tcl::mathfunc::max {*}$gains] - [tcl::mathfunc::min {*}$gains]}]
    lassign [dict get $spec stability] low high
    foreach mode {dm cm} key {mu_min mu_cm_min} {
        set least 1e30
        for {set k 0} {$k < $stability_points} {incr k} {
            set frequency [expr {$low * ($high / $low) ** (double($k) / ($stability_points - 1))}]
            set least [expr {min($least, [mu [sparameters $small $frequency $mode]])}]
        }
        dict set figures $key $least
    }
    set large [compression $context $sizing $v $spec]
    dict set figures op1db_dbm [dict get $large op1db]
    dict set figures vce_peak_in_v [dict get $large vce_in]
    dict set figures vce_peak_cas_v [dict get $large vce_cas]
    dict set figures vce_peak_v [expr {max([dict get $large vce_in], [dict get $large vce_cas])}]
    dict set figures icc_driven_ma [expr {1e3 * [dict get $large icc_driven]}]
    dict set figures peak_current_ma [expr {1e3 * [dict get $large peak_current]}]
    dict set figures oip3_dbm [dict get [intercept $sizing $context $v $small] oip3]
    dict set figures icc_ma [expr {1e3 * [dict get $v icc]}]
    set nodes [nodes $v]
    dict set figures mos_vmax_v [mos_vmax $nodes]
    set sinks [sink_error $sizing $context $v]
    dict set figures sink_error_pct [expr {100 * [dict get $sinks error]}]
    dict set figures sink_systematic_pct [expr {100 * [dict get $sinks systematic]}]
    dict set figures sink_gm_over_i [dict get $sinks gm_over_i]
    return [dict create figures $figures nodes $nodes hbts [hbt_voltages $nodes] mos [mos_voltages $nodes] op $v]
}

proc rocsa::size::budget {spec limits sizing contexts} {
    set corners [dict create]
    set supply [dict create]
    set raised [dict create]
    set allowance [allowance $spec $sizing]
    foreach context $contexts {
        set name [dict get $context name]
        if {[dict get $context kind] eq "corner"} {
            dict set corners $name [corner_figures $spec $sizing $context]
            set icc [dict get $corners $name figures icc_ma]
        } else {
            set icc [expr {1e3 * [dict get [operating_point $sizing $context] icc]}]
        }
        dict set supply $name [list $icc [expr {$icc * (1 + $allowance)}]]
        dict set raised $name [mos_vmax [nodes [operating_point $sizing [raised $spec $context]]]]
    }

    # the supply row holds the allowance at every case of the supply row's temperatures
    set verdicts {}
    foreach {figure row sense} [rows] {
        set limit [dict get [rocsa::limits::spec $limits $row] $sense]
        set margin [margin_of $spec $figure]
        set bar [expr {$sense eq "min" ? $limit + $margin : $limit - $margin}]
        if {$figure eq "icc_ma"} {
            set values [dict map {name pair} $supply {lindex $pair 1}]
        } elseif {$figure eq "mos_vmax_raised_v"} {
            set values $raised
        } else {
            set values [dict map {name result} $corners {dict get $result figures $figure}]
        }
        set worst [worst $values $sense]
        lassign $worst where value
        set met [verdict $value $limit $margin $sense]
        lappend verdicts [dict create figure $figure row $row sense $sense limit $limit bar $bar \
            worst $value where $where met $met]
    }
    return [dict create corners $corners supply $supply raised $raised verdicts $verdicts allowance $allowance \
        supply_high [dict get $spec supply_high]]
}

# whether a figure clears its limit with the margin
proc rocsa::size::verdict {value limit margin sense} {
    if {$sense eq "min"} {
        return [expr {$value >= $limit + $margin}]
    }
    return [expr {$value <= $limit - $margin}]
}

# the case and value that stand worst against a bar: least for a minimum, greatest for a maximum
proc rocsa::size::worst {values sense} {
    set where ""
    set value ""
    dict for {name figure} $values {
        if {$where eq "" || ($sense eq "min" && $figure < $value) || ($sense eq "max" && $figure > $value)} {
            set where $name
            set value $figure
        }
    }
    if {$where eq ""} {
        rocsa::fail "no figures to judge"
    }
    return [list $where $value]
}

proc rocsa::size::short {budget} {
    set rows {}
    foreach verdict [dict get $budget verdicts] {
        if {![dict get $verdict met]} {
            lappend rows [dict get $verdict figure]
        }
    }
    return $rows
}

# levers

# the next lever setting for the rows that fall short, in the plan's order, or "" when none is left
proc rocsa::size::next_levers {spec levers short} {
    lassign [dict get $spec input_units] - most input_step
    lassign [dict get $spec degeneration_ohm] - least_degeneration degeneration_step
    lassign [dict get $spec cascode_base_v] - lowest_base base_step
    lassign [dict get $spec load_ohm] - highest_load load_step
    set inputs [dict get $levers input_units]
    set degeneration [dict get $levers degeneration_ohm]
    set base [dict get $levers cascode_base_v]
    set load [dict get $levers load_ohm]
    if {"gain_db" in $short} {
        if {$inputs + $input_step <= $most} {
            return [dict replace $levers input_units [expr {$inputs + $input_step}]]
        }
        if {$degeneration - $degeneration_step >= $least_degeneration - 1e-9} {
            return [dict replace $levers degeneration_ohm [expr {$degeneration - $degeneration_step}]]
        }
        if {$load + $load_step <= $highest_load + 1e-9} {
            return [dict replace $levers load_ohm [expr {$load + $load_step}]]
        }
        return ""
    }
    if {"op1db_dbm" in $short || "vce_peak_v" in $short} {
        if {$base - $base_step >= $lowest_base - 1e-9} {
            return [dict replace $levers cascode_base_v [expr {$base - $base_step}]]
        }
        return ""
    }
    return ""
}

# cascode units that hold the quiescent current of a half at a fraction of the peak-fT current,
# so that the class AB peak reaches the peak-fT density and no further
proc rocsa::size::cascodes_for {budget peaks spec inputs} {
    set needed 2
    dict for {corner result} [dict get $budget corners] {
        set half [expr {$inputs * 1e3 * [dict get $result op ic_in]}]
        set per_emitter [expr {[peak_current $peaks $corner] / [dict get $spec cascode_peak_ratio]}]
        set needed [expr {max($needed, [even_ceiling [expr {$half / $per_emitter}]])}]
    }
    return $needed
}

# the peak-fT current of one emitter at a corner, at VCE 1.0 V or the nearest sweep below it
proc rocsa::size::peak_current {peaks corner} {
    set best ""
    foreach peak $peaks {
        if {[dict get $peak corner] ne $corner || [dict get $peak nx] != 1 || [dict get $peak vce_v] > 1.0} {
            continue
        }
        if {$best eq "" || [dict get $peak vce_v] > [dict get $best vce_v]} {
            set best $peak
        }
    }
    if {$best eq ""} {
        rocsa::fail "no peak-fT pick of Nx = 1 at $corner at or below VCE 1.0 V"
    }
    return [dict get $best ic_ma_per_emitter]
}

proc rocsa::size::search {spec limits contexts peaks {report puts}} {
    lassign [dict get $spec input_units] start
    lassign [dict get $spec degeneration_ohm] degeneration
    lassign [dict get $spec cascode_base_v] base
    lassign [dict get $spec load_ohm] load
    set ceiling [expr {[dict get [rocsa::limits::spec $limits supply_current] max] - [dict get $spec margins icc_ma]}]
    if {$start eq "auto"} {
        # the supply ceiling at the peak-fT density of the typical corner
        set fixed [dict get $spec fixed]
        set half [expr {$ceiling / (1 + [allowance $spec $fixed]) / 2}]
        set start [even_ceiling [expr {$half / [peak_current $peaks typical]}]]
    }

    # one unit resistor of the degeneration must still be drawable
    set fit [dict get [context $contexts typical] probe resistor "rsil [dict get $spec degeneration_width]"]
    set shortest [expr {[dict get $fit end] + [dict get $fit per_um] * [shortest_resistor]}]
    set start [expr {max($start, [even_ceiling [expr {$shortest / $degeneration}]])}]
    set levers [dict create input_units $start degeneration_ohm $degeneration cascode_base_v $base \
        load_ohm $load cascode_units 2]
    set best ""
    for {set step 1} {$step <= [dict get $spec steps]} {incr step} {
        set sizing [derive $spec $limits $contexts $levers]
        set budget [budget $spec $limits $sizing $contexts]
        set cascodes [cascodes_for $budget $peaks $spec [dict get $levers input_units]]
        if {$cascodes != [dict get $levers cascode_units]} {
            {*}$report [format "step %2d: %s; cascode units %d -> %d" $step [describe $levers] \
                [dict get $levers cascode_units] $cascodes]
            dict set levers cascode_units $cascodes
            continue
        }
        set short [short $budget]
        {*}$report [format "step %2d: %s; short: %s" $step [describe $levers] [expr {$short eq "" ? "none" : [join $short {, }]}]]
        set best [dict create sizing $sizing budget $budget levers $levers short $short]
        if {$short eq ""} {
            return $best
        }
        set levers [next_levers $spec $levers $short]
        if {$levers eq ""} {
            return $best
        }
    }
    dict set best exhausted 1
    return $best
}

proc rocsa::size::describe {levers} {
    return [format "%d input units, %d cascode units, %.2f ohm degeneration, cascode base %.2f V, load %.0f ohm" \
        [dict get $levers input_units] [dict get $levers cascode_units] [dict get $levers degeneration_ohm] \
        [dict get $levers cascode_base_v] [dict get $levers load_ohm]]
}

# output

proc rocsa::size::sizing_text {sizing spec_path} {
    set lines [list \
        "# ppa5g and ppa_bias, written by rocsa size $spec_path; rerun it rather than editing this file" \
        "# lengths and widths in um, counts in unit devices (npn13G2 at Nx = 1, or one MOS of the given size)" ""]
    set groups {
        driver {input_units cascode_units input_dummies cascode_dummies degeneration termination load
                coupling_cap cascode_base_cap supply_cap}
        "delta-VBE reference" {core_small_units core_large_units core_mirror_units reference startup
                               mirror level_shift_units}
        "input bias replica" {replica_units replica_mirror_units replica_base replica_cap replica_zero
                              buffer_sink_units input_bias_cap}
        "cascode base regulator" {cascode_mirror_units cascode_sink_units cascode_drop cascode_bias_cap}
        "nmos sink mirror" {sink_leg_units sink_drop sink_diode_units nmos}
    }
    foreach {title names} $groups {
        lappend lines "# $title"
        foreach name $names {
            lappend lines [list set $name [dict get $sizing $name]]
        }
        lappend lines ""
    }
    return [join [lrange $lines 0 end-1] \n]\n
}

proc rocsa::size::prediction_rows {budget} {
    set rows {}
    dict for {corner result} [dict get $budget corners] {
        dict for {figure value} [dict get $result figures] {
            lappend rows [list $corner $figure [format %.4f $value]]
        }
        dict for {name value} [dict get $budget supply] {
            if {[string match ${corner}_at_* $name]} {
                set temp [string map {- m} [string range $name [string length ${corner}_at_] end]]
                lappend rows [list $corner icc_at_${temp}_ma [format %.4f [lindex $value 0]]]
            }
        }
        dict for {node value} [dict get $result nodes] {
            if {$node ni {vcc gnd}} {
                lappend rows [list $corner node:$node [format %.4f $value]]
            }
        }
        dict for {group voltages} [dict get $result hbts] {
            dict for {key value} $voltages {
                lappend rows [list $corner hbt:$group:$key [format %.4f $value]]
            }
        }
    }
    return $rows
}

proc rocsa::size::prediction_text {budget spec_path} {
    set rows [prediction_rows $budget]
    set lines [list "# written by rocsa size $spec_path; rerun it rather than editing this file" \
        "corner\tfigure\tvalue"]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    lappend lines "# rows [llength $rows]"
    return [join $lines \n]\n
}

proc rocsa::size::budget_text {budget} {
    set corners [dict keys [dict get $budget corners]]
    set lines {}
    set header [format "%-16s" row]
    foreach corner $corners {
        append header [format " %11s" $corner]
    }
    append header [format " %11s  %s" bar verdict]
    lappend lines $header
    foreach verdict [dict get $budget verdicts] {
        set figure [dict get $verdict figure]
        set line [format "%-16s" $figure]
        if {$figure eq "icc_ma"} {
            foreach corner $corners {
                append line [format " %11.3f" [dict get $budget corners $corner figures icc_ma]]
            }
        } elseif {$figure eq "mos_vmax_raised_v"} {
            foreach corner $corners {
                append line [format " %11.3f" [dict get $budget raised $corner]]
            }
        } else {
            foreach corner $corners {
                append line [format " %11.3f" [dict get $budget corners $corner figures $figure]]
            }
        }
        set sign [expr {[dict get $verdict sense] eq "min" ? ">=" : "<="}]
        append line [format " %4s %6.3f  %s" $sign [dict get $verdict bar] \
            [expr {[dict get $verdict met] ? "met" : "short at [dict get $verdict where]"}]]
        lappend lines $line
    }
    foreach figure {s11_db gain_ripple_db vce_peak_in_v vce_peak_cas_v icc_driven_ma peak_current_ma
                    sink_gm_over_i sink_systematic_pct sink_error_pct} {
        set line [format "%-16s" $figure]
        foreach corner $corners {
            append line [format " %11.3f" [dict get $budget corners $corner figures $figure]]
        }
        lappend lines $line
    }
    lappend lines "" [format "supply current with %.1f %% mismatch allowance" [expr {100 * [dict get $budget allowance]}]]
    dict for {name pair} [dict get $budget supply] {
        lappend lines [format "  %-20s %7.3f mA, %7.3f mA with the allowance" $name {*}$pair]
    }
    lappend lines "" [format "largest lv MOS voltage at %.1f %% of each case's supply" [expr {100 * [dict get $budget supply_high]}]]
    dict for {name value} [dict get $budget raised] {
        lappend lines [format "  %-20s %7.3f V" $name $value]
    }
    lappend lines "" "bias nodes (V)"
    set first [lindex $corners 0]
    foreach node [dict keys [dict get $budget corners $first nodes]] {
        if {$node in {vcc gnd}} {
            continue
        }
        set line [format "  %-16s" $node]
        foreach corner $corners {
            append line [format " %9.4f" [dict get $budget corners $corner nodes $node]]
        }
        lappend lines $line
    }
    lappend lines "" "HBT terminal voltages (V): VBE, VCE, VBC at each corner"
    lappend lines {*}[voltage_rows $budget hbts {vbe vce vbc}]
    lappend lines "" "lv MOS terminal voltages (V): VGS, VDS, largest pair at each corner"
    lappend lines {*}[voltage_rows $budget mos {vgs vds vmax}]
    return [join $lines \n]
}

# one line per device group, with the named voltages at each corner
proc rocsa::size::voltage_rows {budget kind keys} {
    set corners [dict keys [dict get $budget corners]]
    set lines {}
    foreach group [dict keys [dict get $budget corners [lindex $corners 0] $kind]] {
        set line [format "  %-14s" $group]
        foreach corner $corners {
            set voltages [dict get $budget corners $corner $kind $group]
            append line [format "  %6.3f %6.3f %6.3f" {*}[lmap key $keys {dict get $voltages $key}]]
        }
        lappend lines $line
    }
    return $lines
}

proc rocsa::size::main {args} {
    set out [rocsa::path design ppa5g]
    set spec_path ""
    while {[llength $args] > 0} {
        set args [lassign $args option]
        switch -glob -- $option {
            --out {
                set out [rocsa::option_value args --out "a folder"]
            }
            -* {
                rocsa::fail "unknown option '$option' (usage: rocsa size SPEC ?--out FOLDER?)"
            }
            default {
                if {$spec_path ne ""} {
                    rocsa::fail "one specification only (usage: rocsa size SPEC ?--out FOLDER?)"
                }
                set spec_path $option
            }
        }
    }
    if {$spec_path eq ""} {
        rocsa::fail "no specification (usage: rocsa size SPEC ?--out FOLDER?)"
    }
    set spec [load_spec $spec_path]
    set limits [rocsa::limits::read [rocsa::path [dict get $spec limits]]]
    set table_path [rocsa::path [dict get $spec characterisation]]
    set rows [rocsa::characterise::read_table $table_path]
    set peaks [rocsa::characterise::read_table [file join [file dirname $table_path] \
        [file rootname [file tail $table_path]]_peak.tsv] {corner vce_v nx ic_ma_per_emitter}]
    set contexts [contexts $spec $limits $rows]
    set result [search $spec $limits $contexts $peaks]
    puts ""
    puts [budget_text [dict get $result budget]]
    puts ""
    if {[dict exists $result exhausted]} {
        rocsa::fail "no sizing cleared every row within [dict get $spec steps] steps"
    }
    set short [dict get $result short]
    if {$short ne ""} {
        set verdict [lindex [lsearch -inline -index 0 [lmap v [dict get $result budget verdicts] {list [dict get $v figure] $v}] [lindex $short 0]] 1]
        rocsa::fail [format "the levers are spent; %s binds with %.3f at %s against %.3f" \
            [dict get $verdict figure] [dict get $verdict worst] [dict get $verdict where] [dict get $verdict bar]]
    }
    file mkdir $out
    set relative [string map [list [rocsa::path]/ ""] [file normalize $spec_path]]
    rocsa::write_text [file join $out sizing.tcl] [sizing_text [dict get $result sizing] $relative]
    rocsa::write_text [file join $out prediction.tsv] [prediction_text [dict get $result budget] $relative]
    puts "sized: [describe [dict get $result levers]]"
    puts "wrote [file join $out sizing.tcl] and [file join $out prediction.tsv]"
}

rocsa::command size rocsa::size::main "size the driver from specs/ppa5g.tcl and the characterisation"
