namespace eval rocsa::benches {
    variable benches {dc sparam p1db twotone twotone_fine}
    variable figures {
        dc {icc_ma}
        sparam {
            gain_db mu_min mu_cm_min mu_wide_min gain_ripple_db gain_ripple_6e_db
            s11_db imbalance_db phase_imbalance_deg
        }
        p1db {
            gain_ss_db settle_worst_pct compression_db ip1db_dbm op1db_dbm vce_peak_v mos_vmax_v
            icc_driven_ma
        }
        twotone {settle_worst_pct tone_dbm im3_dbm oip3_dbm im3_slope}
        twotone_fine {settle_worst_pct tone_dbm im3_dbm oip3_dbm im3_slope}
    }
    variable titles {
        dc "* ppa5g quiescent supply current"
        sparam "* ppa5g mixed-mode s-parameters and stability"
        p1db "* ppa5g single-tone compression at 5.5 GHz"
        twotone "* ppa5g coherent two-tone intermodulation at 5.45 and 5.55 GHz"
        twotone_fine "* ppa5g coherent two-tone intermodulation at 5.45 and 5.55 GHz, reltol 1e-6"
    }

    # decks that share another's body and differ only in their options
    variable bodies {twotone_fine twotone}

    # the transient benches solve with KLU, about six times faster than the default solver on an
    # extracted netlist. KLU's operating point failed at slow_hot on one of four extractions with
    # its default pivot tolerance of 1e-3, and passed on all of them with 0.1. Its dynamic gmin
    # stepping still failed at slow_hot on 16 of 120 orderings of one extraction's instance lines
    # with the shorted degeneration planted (bin/op-orderings), so gmin falls by a factor of 5 a
    # step, not 10: none of those 120 failed, but 1 of 80 orderings of the unfaulted slow_hot
    # twotone did (the design description, Large-signal benches)
    variable options {
        p1db ".options klu pivrel=0.1 gminfactor=5"
        twotone ".options klu pivrel=0.1 gminfactor=5"
        twotone_fine ".options klu pivrel=0.1 gminfactor=5 reltol=1e-6"
    }

    # band plan of the driver, in Hz
    variable plan {
        centre 5.5e9
        band {5150e6 5895e6}
        band_6e {5150e6 7125e6}
        stability {1e9 20e9}
        wide {1e6 100e9}
        per_decade 100
        stability_step 100e6
    }

    # netlist of the schematic step, relative to benches/
    variable netlist ../build/netlist/ppa5g.spice
    variable ports {inp inn outp outn vcc gnd}
    variable grid_limit 4001

    # below 1e-9, the top of a stability ratio (1 - |S|^2) keeps fewer digits than are printed
    variable floor 1e-9
    variable far 1e30
}

proc rocsa::benches::hertz {value} {
    return [format %.0f $value]
}

proc rocsa::benches::gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# linear grid that holds every band edge exactly
proc rocsa::benches::band_grid {} {
    variable plan
    variable grid_limit
    set edges [list {*}[dict get $plan band] {*}[dict get $plan band_6e]]
    set edges [lmap edge $edges {expr {wide(round($edge))}}]
    set start [tcl::mathfunc::min {*}$edges]
    set stop [tcl::mathfunc::max {*}$edges]
    set step 0
    foreach edge $edges {
        set step [gcd $step [expr {$edge - $start}]]
    }
    if {$step <= 0} {
        rocsa::fail "the band plan has no width"
    }
    set points [expr {($stop - $start) / $step + 1}]
    if {$points > $grid_limit} {
        rocsa::fail "band grid of $points points exceeds $grid_limit"
    }
    return [list $points $start $stop]
}

proc rocsa::benches::stability_grid {} {
    variable plan
    variable grid_limit
    lassign [dict get $plan stability] low high
    set step [dict get $plan stability_step]
    set intervals [expr {($high - $low) / $step}]
    if {abs($intervals - round($intervals)) > 1e-9} {
        rocsa::fail "stability step [hertz $step] does not divide [hertz $low] to [hertz $high]"
    }
    set points [expr {int(round($intervals)) + 1}]
    if {$points > $grid_limit} {
        rocsa::fail "stability grid of $points points exceeds $grid_limit"
    }
    return [list $points [hertz $low] [hertz $high]]
}

# deck text

proc rocsa::benches::header {bench setup} {
    variable titles
    set lines [list [dict get $titles $bench]]
    lappend lines "* written by rocsa benches; rerun it rather than editing this deck"
    lappend lines "* model and netlist lines serve standalone runs and are replaced under sign-off"
    lappend lines {*}[dict get $setup libs]
    if {[dict get $setup netlist] ne ""} {
        lappend lines ".include [dict get $setup netlist]"
    }
    # sign-off keeps a deck's own .temp and lets it override the corner, so only run folders get one
    if {[dict exists $setup temp]} {
        lappend lines ".temp [dict get $setup temp]"
    }
    lappend lines ".param vdd=[dict get $setup vdd]"
    variable options
    if {[dict exists $options $bench]} {
        lappend lines [dict get $options $bench]
    }
    lappend lines ""
    lappend lines "xdut inp inn outp outn vcc 0 ppa5g" "vcc vcc 0 {vdd}" ""
    return $lines
}

proc rocsa::benches::deck {bench setup} {
    variable benches
    if {$bench ni $benches} {
        rocsa::fail "unknown bench '$bench' (benches are [join $benches {, }])"
    }
    foreach key {libs netlist vdd} {
        if {![dict exists $setup $key]} {
            rocsa::fail "bench $bench: no $key given"
        }
    }
    variable bodies
    set body_of [expr {[dict exists $bodies $bench] ? [dict get $bodies $bench] : $bench}]
    if {$body_of eq "p1db"} {
        set body [p1db_body [kit_devices [netlist_path [dict get $setup netlist]]]]
    } else {
        set body [${body_of}_body]
    }
    set lines [concat [header $bench $setup] $body]
    return [join $lines \n]\n
}

# a netlist named relative to benches/, as the decks include it, or an absolute one
proc rocsa::benches::netlist_path {netlist} {
    if {[file pathtype $netlist] eq "relative"} {
        return [file normalize [rocsa::path benches $netlist]]
    }
    return $netlist
}

proc rocsa::benches::dc_body {} {
    return {
        "* 50 ohm halves at both ports"
        "rinp inp 0 50"
        "rinn inn 0 50"
        "routp outp 0 50"
        "routn outn 0 50"
        ""
        ".control"
        "op"
        "let icc_ma = -1000*i(vcc)"
        "print icc_ma"
        ".endc"
        ".end"
    }
}

# mixed-mode two-ports from the four single-ended ports (1 inp, 2 inn, 3 outp, 4 outn)
proc rocsa::benches::mixed_mode {} {
    set lines {}
    foreach {mode sign} {dd - cc +} {
        foreach {row column} {1 1 1 2 2 1 2 2} {
            set i [expr {2*$row - 1}]
            set j [expr {2*$column - 1}]
            set p [expr {$i + 1}]
            set q [expr {$j + 1}]
            lappend lines "let ${mode}${row}${column} = (s_${i}_${j} $sign s_${i}_${q} $sign s_${p}_${j} + s_${p}_${q})/2"
        }
    }
    return $lines
}

# one stability ratio, point by point. Where a port reflects fully and nothing is transmitted
# (the coupling capacitors at 1 MHz), mu-prime is 0/0 while mu = 1/|S22| = 1 still holds, so a
# ratio whose top and bottom both lie below the floor is void there and left out of the least,
# never read as 0 or as a large number. A bottom alone below the floor is raised to it, which
# keeps the sign and never lifts the ratio across 1.
proc rocsa::benches::ratio {name top bottom} {
    variable floor
    variable far
    return [list \
        "let ${name}_void = (mag($top) lt $floor)*($bottom lt $floor)" \
        "let $name = $top/($bottom + ($floor - $bottom)*($bottom lt $floor))" \
        "let $name = $name*(1 - ${name}_void) + $far*${name}_void"]
}

# mu and mu-prime of one mode (Edwards and Sinsky), k their least and void where neither holds
proc rocsa::benches::mu {mode} {
    set m $mode
    set lines [list \
        "let delta_$m = ${m}11*${m}22 - ${m}12*${m}21" \
        "let loop_$m = mag(${m}12*${m}21)" \
        "let mu_top_$m = 1 - mag(${m}11)*mag(${m}11)" \
        "let mu_bottom_$m = mag(${m}22 - delta_$m*conj(${m}11)) + loop_$m" \
        "let mup_top_$m = 1 - mag(${m}22)*mag(${m}22)" \
        "let mup_bottom_$m = mag(${m}11 - delta_$m*conj(${m}22)) + loop_$m"]
    lappend lines {*}[ratio mu_$m mu_top_$m mu_bottom_$m]
    lappend lines {*}[ratio mup_$m mup_top_$m mup_bottom_$m]
    lappend lines {*}[least k_$m mu_$m mup_$m]
    lappend lines "let void_$m = mu_${m}_void*mup_${m}_void"
    return $lines
}

# 1 where f lies within low to high, the edges taken with a margin of rounding
proc rocsa::benches::range_mask {low high} {
    return "(f ge [expr {$low*(1 - 1e-9)}])*(f le [expr {$high*(1 + 1e-9)}])"
}

# scalar least and greatest over a masked vector
proc rocsa::benches::masked {function vector mask} {
    variable far
    set outside [expr {$function eq "vecmin" ? $far : -$far}]
    return "${function}($vector*$mask + $outside*(1 - $mask))"
}

# least of vectors or scalars, point by point; selecting by 0/1 factors stays exact beside the far value
proc rocsa::benches::least {name args} {
    set lines [list "let $name = [lindex $args 0]"]
    foreach other [lrange $args 1 end] {
        lappend lines "let $name = $name*($name le $other) + $other*($name gt $other)"
    }
    return $lines
}

# db that reads an exact zero as -300 dB instead of stopping ngspice
proc rocsa::benches::decibels {vector} {
    return "db(mag($vector) + 1e-15*(mag($vector) eq 0))"
}

# a figure whose flag is set is withheld with a note, so that it reads as missing
proc rocsa::benches::report {name flag reason} {
    return [list "if $flag eq 1" "echo $name is withheld: $reason" "else" "print $name" "end"]
}

# a frequency where mu and mu-prime are both void withholds every stability figure over it
proc rocsa::benches::sparam_body {} {
    variable plan
    variable floor
    lassign [dict get $plan wide] wide_low wide_high
    lassign [dict get $plan stability] low high
    set per_decade [dict get $plan per_decade]
    set inside [range_mask $low $high]
    lassign [band_grid] band_points band_start band_stop
    set in_band [range_mask {*}[dict get $plan band]]
    set centre [hertz [dict get $plan centre]]

    set lines {
        "* four 50 ohm ports: 1 inp, 2 inn, 3 outp, 4 outn"
        "vp1 inp 0 dc 0 ac 1 portnum 1 z0 50"
        "vp2 inn 0 dc 0 ac 1 portnum 2 z0 50"
        "vp3 outp 0 dc 0 ac 1 portnum 3 z0 50"
        "vp4 outn 0 dc 0 ac 1 portnum 4 z0 50"
        ""
        ".control"
        "unset units"
        ""
    }
    lappend lines "* mu or mu-prime with top and bottom below $floor is 0/0 and left out of the least,"
    lappend lines "* and a stability figure over a frequency where both are left out is withheld" ""

    lappend lines "* wide sweep" "sp dec $per_decade [hertz $wide_low] [hertz $wide_high]"
    lappend lines "let f = real(frequency)"
    lappend lines {*}[mixed_mode] {*}[mu dd] {*}[mu cc]
    lappend lines "let inside = $inside"
    foreach m {dd cc} {
        lappend lines "let wide_$m = vecmin(k_$m)" "let wide_void_$m = vecmax(void_$m)"
        lappend lines "let stable_$m = [masked vecmin k_$m inside]" "let stable_void_$m = vecmax(void_$m*inside)"
    }
    lappend lines "set wide = \$curplot" ""

    # the decade grid misses 20 GHz, so a linear sweep adds both edges
    lappend lines "* stability range" "sp lin [join [stability_grid]]"
    lappend lines {*}[mixed_mode] {*}[mu dd] {*}[mu cc]
    lappend lines {*}[least mu_min "vecmin(k_dd)" "{\$wide}.stable_dd"]
    lappend lines "let mu_min_void = (vecmax(void_dd) + {\$wide}.stable_void_dd) gt 0"
    lappend lines {*}[least mu_cm_min "vecmin(k_cc)" "{\$wide}.stable_cc"]
    lappend lines "let mu_cm_min_void = (vecmax(void_cc) + {\$wide}.stable_void_cc) gt 0"
    lappend lines {*}[least mu_wide_min mu_min mu_cm_min "{\$wide}.wide_dd" "{\$wide}.wide_cc"]
    lappend lines "let mu_wide_min_void = (mu_min_void + mu_cm_min_void + {\$wide}.wide_void_dd + {\$wide}.wide_void_cc) gt 0"
    foreach name {mu_min mu_cm_min mu_wide_min} {
        lappend lines {*}[report $name ${name}_void "mu and mu-prime are both 0/0 at one of its frequencies"]
    }
    lappend lines ""

    lappend lines "* wi-fi bands" "sp lin $band_points $band_start $band_stop"
    lappend lines "let f = real(frequency)"
    lappend lines {*}[mixed_mode]
    lappend lines "let gain = [decibels dd21]" "let match = [decibels dd11]" "let in_band = $in_band"
    lappend lines "let gain_ripple_db = [masked vecmax gain in_band] - [masked vecmin gain in_band]"
    lappend lines "let gain_ripple_6e_db = vecmax(gain) - vecmin(gain)"
    lappend lines "let s11_db = [masked vecmax match in_band]"
    lappend lines "print gain_ripple_db" "print gain_ripple_6e_db" "print s11_db" ""

    # outp and outn under differential drive; the phase is taken from -outp/outn so that it sits near 0
    lappend lines "* centre" "sp lin 1 $centre $centre"
    lappend lines {*}[mixed_mode]
    lappend lines "let gain_db = [decibels dd21]"
    lappend lines "let outp = s_3_1 - s_3_2" "let outn = s_4_1 - s_4_2"
    lappend lines "let dead = ((mag(outp) eq 0) + (mag(outn) eq 0)) gt 0"
    lappend lines "let imbalance_db = db(mag(outp) + dead) - db(mag(outn) + dead)"
    lappend lines "let phase_imbalance_deg = ph(-outp*conj(outn))*180/pi"
    lappend lines "print gain_db"
    foreach name {imbalance_db phase_imbalance_deg} {
        lappend lines {*}[report $name dead "outp or outn is exactly zero"]
    }
    lappend lines ".endc" ".end"
    return $lines
}

# standalone run

proc rocsa::benches::names {bench} {
    variable figures
    if {![dict exists $figures $bench]} {
        rocsa::fail "unknown bench '$bench'"
    }
    return [dict get $figures $bench]
}

# one deck text run in a fresh folder, its figures parsed
proc rocsa::benches::run_deck {bench folder_name text} {
    set names [names $bench]
    set folder [rocsa::run_folder $folder_name]
    rocsa::write_text [file join $folder $bench.spice] $text
    set output [rocsa::ngspice $folder $bench.spice]
    return [rocsa::figures $output $names $folder]
}

proc rocsa::benches::setup {corner netlist} {
    foreach key {name vdd temp} {
        if {![dict exists $corner $key]} {
            rocsa::fail "corner has no $key: $corner"
        }
    }
    return [dict create \
        libs [rocsa::corner_libs $corner] \
        netlist $netlist \
        temp [dict get $corner temp] \
        vdd [dict get $corner vdd]]
}

# a run folder with its deck, for the worker pool, and its figures once it has run
proc rocsa::benches::job {bench netlist corner folder_name} {
    names $bench
    if {![file isfile $netlist]} {
        rocsa::fail "netlist missing: $netlist"
    }
    set netlist [file normalize $netlist]
    set folder [rocsa::run_folder $folder_name]
    rocsa::write_text [file join $folder $bench.spice] [deck $bench [setup $corner $netlist]]
    return [dict create bench $bench folder $folder run [list $folder $bench.spice]]
}

proc rocsa::benches::job_result {job} {
    set folder [dict get $job folder]
    return [rocsa::figures [rocsa::read_text [file join $folder run.log]] [names [dict get $job bench]] $folder]
}

proc rocsa::benches::run {bench netlist corner {folder_name ""}} {
    if {$folder_name eq ""} {
        set folder_name bench_${bench}_[dict get $corner name]
    }
    set job [job $bench $netlist $corner $folder_name]
    rocsa::ngspice {*}[dict get $job run]
    return [job_result $job]
}

# the decks under benches/, at the typical corner of the locked limits
proc rocsa::benches::write {{netlist ""}} {
    variable benches
    if {$netlist eq ""} {
        set netlist $rocsa::benches::netlist
    }
    set corner [rocsa::limits::corner [rocsa::limits::locked] typical]
    set setup [setup $corner $netlist]
    dict unset setup temp

    # the driver's own decks must hold the peak voltages of real devices
    lassign [peak_pairs [kit_devices [netlist_path $netlist]]] hbt mos
    if {[llength $hbt] == 0 || [llength $mos] == 0} {
        rocsa::fail "[netlist_path $netlist]: ppa5g holds [llength $hbt] npn13G2 and [llength $mos] lv MOS terminal pairs to probe, so the p1db deck would hold no peak voltage"
    }
    set written {}
    foreach bench $benches {
        lappend written [rocsa::write_text [rocsa::path benches $bench.spice] [deck $bench $setup]]
    }
    return $written
}

proc rocsa::benches::main {args} {
    set netlist ""
    while {[llength $args] > 0} {
        set args [lassign $args option]
        switch -- $option {
            --netlist {
                set netlist [rocsa::option_value args --netlist "a path"]
            }
            default {
                rocsa::fail "unknown option '$option' (usage: rocsa benches ?--netlist PATH?)"
            }
        }
    }
    foreach path [write $netlist] {
        puts "wrote [file join benches [file tail $path]]"
    }
}

rocsa::command benches rocsa::benches::main "write benches/*.spice"
