source [file join [file dirname [file normalize [info script]]] common.tcl]

if {[info commands rocsa::kit::probe] eq ""} {
    source [file join $project rocsa kit.tcl]
}

set limits [rocsa::limits::locked]

proc corner {name} {
    return [rocsa::limits::corner $::limits $name]
}

proc case {name corner temp} {
    return [dict create name $name corner [corner $corner] temp $temp]
}

# closed forms of the kit's resistor models
source [file join [file dirname [file normalize [info script]]] kit_model.tcl]

# one probe of three corners at their own temperature and typical models at 80 C

set currents {1e-05 0.0001 0.001}
set request [dict create resistors {{rsil 1} {rppd 10}} caps {{26 26}} \
    pmos [dict create w 10 l 1 currents $currents]]
set probe [rocsa::kit::probe [list [case slow_hot slow_hot 80] [case typical typical 27] \
    [case fast_cold fast_cold -40] [case typical_at_80 typical 80]] $request [run_name probe]]
set reversed [rocsa::kit::probe [list [case typical typical 27]] \
    [dict create resistors {} caps {} pmos [dict create w 10 l 1 currents [lreverse $currents]]] [run_name reversed]]

# the npn13G2 diode and the pmos mirror, asked in a second probe so that the first one shows a
# request without them
set diode_currents {1e-5 5e-5 1e-4 5e-4 1e-3}
set drains {0.5 0.6 0.7 0.8 0.9 1.0 1.2}
set device_request [dict create resistors {} caps {} pmos {w 10 l 1 currents {1e-4}} \
    diodes $diode_currents mirror [dict create reference 45e-6 drains $drains]]
set devices [rocsa::kit::probe [list [case typical typical 27] [case fast_cold_at_80 fast_cold 80]] \
    $device_request [run_name devices]]
set devices_reversed [rocsa::kit::probe [list [case typical typical 27]] \
    [dict replace $device_request diodes [lreverse $diode_currents] \
        mirror [dict create reference 45e-6 drains [lreverse $drains]]] [run_name devices_reversed]]

proc probed {name} {
    return [dict get $::probe $name]
}

proc device {name} {
    return [dict get $::devices $name]
}

# one direct run of a deck body at a corner and temperature, with its figures
proc direct {name corner temp body figures} {
    set folder [rocsa::run_folder [run_name $name]]
    set deck [concat [list "* direct check $name"] [rocsa::corner_libs [corner $corner]] [list ".temp $temp"] $body [list ".end"]]
    rocsa::write_text [file join $folder direct.spice] [join $deck \n]\n
    return [rocsa::figures [rocsa::ngspice $folder direct.spice] $figures $folder]
}

# the VBIC card that showmod prints for the one npn13G2 of a deck
proc showmod {name corner temp} {
    set folder [rocsa::run_folder [run_name $name]]
    rocsa::write_text [file join $folder showmod.spice] [join [concat [list "* showmod $name"] \
        [rocsa::corner_libs [corner $corner]] [list ".temp $temp" "xq 0 0 0 0 npn13G2 Nx=1" \
        ".control" "op" "showmod all" ".endc" ".end"]] \n]\n
    set output [rocsa::ngspice $folder showmod.spice]
    set values [dict create]
    set inside 0
    foreach line [split $output \n] {
        if {[regexp {^\s*model\s+xq:npn13g2_nx_vbic\s*$} $line]} {
            set inside 1
        } elseif {$inside && [regexp {^\s*(\w+)\s+(\S+)\s*$} $line -> parameter value]} {
            dict set values $parameter $value
        } elseif {$inside && [dict size $values] > 0 && [string trim $line] eq ""} {
            break
        }
    }
    if {[dict size $values] == 0} {
        error "$folder: no VBIC card in the showmod output"
    }
    return $values
}

# resistors

test resistor-slow-hot {the rsil degeneration unit, 1 by 4.15 um, at slow_hot and 80 C agrees with the kit's subcircuit and card} -body {
    list [close_to [rocsa::kit::resistance [probed slow_hot] rsil 1 4.15] [closed_resistor rsil wcs 1 4.15 80] 0.01] \
        [close_to [rocsa::kit::resistance [probed slow_hot] rsil 1.0 4.15] [closed_resistor rsil wcs 1 4.15 80] 0.01]
} -result {ok ok}

test resistor-typical {the same unit at typical and 27 C agrees, and the corner and temperature move it} -body {
    set typical [rocsa::kit::resistance [probed typical] rsil 1 4.15]
    list [close_to $typical [closed_resistor rsil typ 1 4.15 27] 0.01] \
        [expr {[rocsa::kit::resistance [probed typical_at_80] rsil 1 4.15] > 1.1 * $typical}] \
        [expr {[rocsa::kit::resistance [probed slow_hot] rsil 1 4.15] > [rocsa::kit::resistance [probed typical_at_80] rsil 1 4.15]}]
} -result {ok 1 1}

test resistor-second {a direct op of an rppd of 10 by 5.2 um at fast_cold and -40 C agrees with the fit within 0.1 %} -body {
    set figures [direct rppd fast_cold -40 [list "xr a 0 0 rppd w=10u l=5.2u" "va a 0 dc 0.05" \
        ".control" "set numdgt = 12" "op" "let r = 0.05 / -i(va)" "print r" ".endc"] r]
    close_to [rocsa::kit::resistance [probed fast_cold] rppd 10 5.2] [dict get $figures r] 0.001
} -result ok

test resistor-keys {the fit is kept under the kind and width as the request gives them} -body {
    lsort [dict keys [dict get [probed typical] resistor]]
} -result {{rppd 10} {rsil 1}}

test resistor-unprobed {a width or a kind that was not probed fails, and so does a length that is not positive} -body {
    list [error_of {rocsa::kit::resistance [probed typical] rsil 2 4}] \
        [error_of {rocsa::kit::resistance [probed typical] rhigh 1 4}] \
        [error_of {rocsa::kit::resistance [probed typical] rsil 1 0}]
} -result {{no rsil resistor of width 2 um was probed (probed: rsil 1, rppd 10)} {no rhigh resistor of width 1 um was probed (probed: rsil 1, rppd 10)} {kit: rsil length in um '0' is not a positive number}}

# the line through two lengths, judged at a third

proc judged {check} {
    return [rocsa::kit::line {{10 100} {20 190}} [list 5 $check] judged]
}

test line-inside {a third point 0.0997 % above or 0.0999 % below the line passes} -body {
    list [judged 55.0549] [judged 54.9451]
} -result {{end 10.0 per_um 9.0} {end 10.0 per_um 9.0}}

test line-above {a third point 0.1003 % above the line fails} -body {
    error_of {judged 55.0552}
} -result {judged: the line through 10 and 20 um gives 55 ohm at 5 um, the run 55.0552 ohm (0.1003 %, at most 0.1 %)}

test line-below {a third point 0.1003 % below the line fails} -body {
    error_of {judged 54.9449}
} -result {judged: the line through 10 and 20 um gives 55 ohm at 5 um, the run 54.9449 ohm (0.1003 %, at most 0.1 %)}

# mirror pmos

test pmos-direct {vsg at 100 uA agrees with a direct op of the diode-connected device within 1 mV} -body {
    set figures [direct pmos typical 27 [list "vsupply vdd 0 dc 2.5" \
        "xm g g vdd vdd sg13_lv_pmos w=10u l=1u ng=1" "im g 0 dc 100u" \
        ".control" "set numdgt = 12" "op" "let vsg = v(vdd) - v(g)" "print vsg" ".endc"] vsg]
    expr {abs([rocsa::kit::vsg [probed typical] 1e-4] - [dict get $figures vsg]) < 1e-3}
} -result 1

test pmos-orders {between two probed currents the value is the same whichever order the request listed them in} -body {
    set rising [rocsa::kit::vsg [probed typical] 3e-4]
    set falling [rocsa::kit::vsg [dict get $reversed typical] 3e-4]
    list [expr {abs($rising - $falling) < 1e-9}] \
        [expr {$rising > [rocsa::kit::vsg [probed typical] 1e-4] && $rising < [rocsa::kit::vsg [probed typical] 1e-3]}]
} -result {1 1}

test pmos-log {the value is linear in log current, with unequal values listed in both orders} -body {
    set middle [expr {sqrt(1e-4 * 1e-3)}]
    list [format %.6f [rocsa::kit::vsg {pmos {{1e-4 0.8} {1e-3 1.0} {1e-2 1.5}}} $middle]] \
        [format %.6f [rocsa::kit::vsg {pmos {{1e-2 1.5} {1e-3 1.0} {1e-4 0.8}}} $middle]] \
        [format %.6f [rocsa::kit::vsg {pmos {{1e-2 1.5} {1e-3 1.0} {1e-4 0.8}}} 1e-3]]
} -result {0.900000 0.900000 1.000000}

test pmos-range {currents just outside the probed range fail, and the ends themselves pass} -body {
    list [error_of {rocsa::kit::vsg [probed typical] 0.99e-5}] [error_of {rocsa::kit::vsg [probed typical] 1.01e-3}] \
        [expr {[rocsa::kit::vsg [probed typical] 1e-5] > 0}] [expr {[rocsa::kit::vsg [probed typical] 1e-3] > 0}]
} -result {{pmos current 0.99e-5 A lies outside the probed 1e-05 to 0.001 A} {pmos current 1.01e-3 A lies outside the probed 1e-05 to 0.001 A} 1 1}

# npn13G2 diode

proc direct_diode {name corner temp current} {
    set figures [direct $name $corner $temp [list "xq c c 0 0 npn13G2 Nx=1" "ic 0 c dc $current" \
        ".control" "set numdgt = 12" "op" "let vbe = v(c)" "print vbe" ".endc"] vbe]
    return [dict get $figures vbe]
}

test diode-typical {vbe at 50 uA, typical and 27 C, agrees with a direct op within 0.1 mV} -body {
    expr {abs([rocsa::kit::diode_vbe [device typical] 50e-6] - [direct_diode diode_typical typical 27 50u]) < 1e-4}
} -result 1

test diode-fast-cold {vbe at 50 uA, fast_cold and 80 C, agrees with a direct op within 0.1 mV} -body {
    expr {abs([rocsa::kit::diode_vbe [device fast_cold_at_80] 50e-6] - [direct_diode diode_fast_cold fast_cold 80 50u]) < 1e-4}
} -result 1

test diode-orders {between two probed currents the value is the same whichever order the request listed them in} -body {
    set rising [rocsa::kit::diode_vbe [device typical] 2e-4]
    set falling [rocsa::kit::diode_vbe [dict get $devices_reversed typical] 2e-4]
    list [expr {abs($rising - $falling) < 1e-9}] \
        [expr {$rising > [rocsa::kit::diode_vbe [device typical] 1e-4] && $rising < [rocsa::kit::diode_vbe [device typical] 5e-4]}]
} -result {1 1}

test diode-log {the value is linear in log current, with unequal values listed in both orders} -body {
    set middle [expr {sqrt(1e-4 * 1e-3)}]
    list [format %.6f [rocsa::kit::diode_vbe {diode {{1e-4 0.78} {1e-3 0.84} {1e-2 0.92}}} $middle]] \
        [format %.6f [rocsa::kit::diode_vbe {diode {{1e-2 0.92} {1e-3 0.84} {1e-4 0.78}}} $middle]] \
        [format %.6f [rocsa::kit::diode_vbe {diode {{1e-2 0.92} {1e-3 0.84} {1e-4 0.78}}} 1e-3]]
} -result {0.810000 0.810000 0.840000}

test diode-range {currents just outside the probed range fail, and the ends themselves pass} -body {
    list [error_of {rocsa::kit::diode_vbe [device typical] 0.99e-5}] [error_of {rocsa::kit::diode_vbe [device typical] 1.01e-3}] \
        [error_of {rocsa::kit::diode_vbe [device typical] 0}] \
        [expr {[rocsa::kit::diode_vbe [device typical] 1e-5] > 0}] [expr {[rocsa::kit::diode_vbe [device typical] 1e-3] > 0}]
} -result {{diode current 0.99e-5 A lies outside the probed 1e-5 to 1e-3 A} {diode current 1.01e-3 A lies outside the probed 1e-5 to 1e-3 A} {kit: diode current in A '0' is not a positive number} 1 1}

# pmos mirror output

test mirror-matched {at vsd equal to the reference's own vsg the ratio is 1 within 0.2 %} -body {
    lmap name {typical fast_cold_at_80} {
        close_to [rocsa::kit::mirror_ratio [device $name] [dict get [device $name] mirror_vsg]] 1 0.002
    }
} -result {ok ok}

test mirror-direct {the ratio at 1.1 V, between the probed 1.0 and 1.2 V, agrees with a direct op within 0.1 %} -body {
    set figures [direct mirror typical 27 [list "vsupply vdd 0 dc 2.5" \
        "xa a a vdd vdd sg13_lv_pmos w=10u l=1u ng=1" "ia a 0 dc 45u" \
        "xb b a vdd vdd sg13_lv_pmos w=10u l=1u ng=1" "vb b 0 dc 1.4" \
        ".control" "set numdgt = 12" "op" "let ratio = i(vb) / 45u" "print ratio" ".endc"] ratio]
    close_to [rocsa::kit::mirror_ratio [device typical] 1.1] [dict get $figures ratio] 0.001
} -result ok

test mirror-rises {the ratio rises with vsd, so the output conductance has the right sign} -body {
    set sorted [lsort -real -index 0 [dict get [device typical] mirror]]
    list [lmap lower [lrange $sorted 0 end-1] higher [lrange $sorted 1 end] {expr {[lindex $higher 1] > [lindex $lower 1]}}] \
        [expr {[rocsa::kit::mirror_ratio [device typical] 0.65] < [rocsa::kit::mirror_ratio [device typical] 1.1]}]
} -result {{1 1 1 1 1 1} 1}

test mirror-orders {between two probed voltages the value is the same whichever order the request listed them in} -body {
    expr {abs([rocsa::kit::mirror_ratio [device typical] 1.1] - [rocsa::kit::mirror_ratio [dict get $devices_reversed typical] 1.1]) < 1e-9}
} -result 1

test mirror-linear {the value is linear in vsd, with unequal values listed in both orders} -body {
    list [format %.6f [rocsa::kit::mirror_ratio {mirror {{0.6 0.98} {0.9 1.0} {1.2 1.03}}} 1.0]] \
        [format %.6f [rocsa::kit::mirror_ratio {mirror {{1.2 1.03} {0.9 1.0} {0.6 0.98}}} 1.0]] \
        [format %.6f [rocsa::kit::mirror_ratio {mirror {{1.2 1.03} {0.9 1.0} {0.6 0.98}}} 0.9]]
} -result {1.010000 1.010000 1.000000}

test mirror-range {voltages just outside the probed range fail, and the ends themselves pass} -body {
    list [error_of {rocsa::kit::mirror_ratio [device typical] 0.49}] [error_of {rocsa::kit::mirror_ratio [device typical] 1.21}] \
        [error_of {rocsa::kit::mirror_ratio [device typical] -0.6}] \
        [expr {[rocsa::kit::mirror_ratio [device typical] 0.5] > 0}] [expr {[rocsa::kit::mirror_ratio [device typical] 1.2] > 0}]
} -result {{mirror vsd 0.49 V lies outside the probed 0.5 to 1.2 V} {mirror vsd 1.21 V lies outside the probed 0.5 to 1.2 V} {kit: mirror vsd in V '-0.6' is not a positive number} 1 1}

test devices-unasked {a request without diodes or a mirror gives neither, and their lookups fail} -body {
    list [lsort -unique [lmap name {slow_hot typical fast_cold typical_at_80} {lsort [dict keys [probed $name]]}]] \
        [error_of {rocsa::kit::diode_vbe [probed typical] 1e-4}] [error_of {rocsa::kit::mirror_ratio [probed typical] 0.9}]
} -result {{{cap hbt pmos resistor}} {no npn13G2 diode was probed} {no pmos mirror was probed}}

# npn13G2 series resistances

# showmod prints six digits, so its values are held within 1e-5

test hbt-typical {at typical and 27 C the resistances are the card's own, re 28.52 ohm at Nx = 1} -body {
    set card [showmod hbt_typical typical 27]
    set hbt [dict get [probed typical] hbt]
    list [format %.2f [dict get $hbt re]] \
        [lmap name {re rbx rbi rcx rci} {close_to [dict get $hbt $name] [dict get $card $name] 1e-5}]
} -result {28.52 {ok ok ok ok ok}}

test hbt-slow-hot {at slow_hot and 80 C re carries the corner factor and the VBIC temperature law} -body {
    set card [model_card sg13g2_hbt_mod.lib npn13G2 npn13G2_NX_vbic]
    set factors [library_params cornerHBT.lib hbt_wcs]
    set nominal [spice_value [dict get $card re] [dict merge $factors {nx 1}]]
    set law [expr {((80 + 273.15) / ([dict get $card tnom] + 273.15)) ** [dict get $card xre]}]
    close_to [dict get [probed slow_hot] hbt re] [expr {$nominal * $law}] 1e-6
} -result ok

test hbt-intrinsic {ngspice reads the kit's xrb and xrc as the exponents of rbx and rcx only, so rbi and rci keep their tnom values} -body {
    set card [showmod hbt_slow_hot slow_hot 80]
    set hbt [dict get [probed slow_hot] hbt]
    list [dict get $card xrbi] [dict get $card xrci] [close_to [dict get $hbt rbi] [dict get $card rbi] 1e-5] \
        [close_to [dict get $hbt rci] [dict get $card rci] 1e-5] \
        [close_to [dict get $hbt rbx] [expr {[dict get $card rbx] * (353.15 / 300.15) ** [dict get $card xrbx]}] 1e-5]
} -result {0 0 ok ok ok}

test hbt-case-temperature {a case at another temperature than its corner's gets the law at its own} -body {
    close_to [dict get [probed typical_at_80] hbt re] [expr {28.52 * (353.15 / 300.15) ** -0.42}] 1e-6
} -result ok

# cmim

test cap-typical {a 26 by 26 um cmim at typical agrees with the kit's area and perimeter law} -body {
    set card [model_card capacitors_mod.lib "" cmim_core]
    set values [library_params cornerCAP.lib cap_typ]
    set area [spice_value [dict get $card cj] $values]
    set perimeter [spice_value [dict get $card cjsw] $values]
    set delta [expr {27 - [dict get $card tnom]}]
    set expected [expr {(26 * 26 * $area + 2 * (26 + 26) * $perimeter) * (1 + $delta * ([dict get $card tc1] + $delta * [dict get $card tc2]))}]
    list [close_to [rocsa::kit::capacitance [probed typical] 26 26] $expected 0.01] \
        [close_to [rocsa::kit::capacitance [probed slow_hot] 26.0 26] [expr {1.1 * $expected}] 0.01]
} -result {ok ok}

test cap-unprobed {a cmim size that was not probed fails} -body {
    error_of {rocsa::kit::capacitance [probed typical] 26 20}
} -result {no cmim of 26 by 20 um was probed (probed: 26 26)}

# requests that fail before any run

proc request_with {key value} {
    return [dict replace $::request $key $value]
}

proc probe_error {request {cases ""}} {
    if {$cases eq ""} {
        set cases [list [case typical typical 27]]
    }
    return [error_of {rocsa::kit::probe $cases $request [run_name refused]}]
}

test request-kind {an unknown resistor kind fails} -body {
    probe_error [request_with resistors {{rpoly 1}}]
} -result {kit probe: unknown resistor kind 'rpoly' (the kit has rsil, rppd, rhigh)}

test request-width {a width of zero, a negative one and one with a unit fail} -body {
    lmap width {0 -1 1u} {probe_error [request_with resistors [list [list rsil $width]]]}
} -result {{kit probe: rsil width in um '0' is not a positive number} {kit probe: rsil width in um '-1' is not a positive number} {kit probe: rsil width in um '1u' is not a positive number}}

test request-garbled {a garbled request or case fails} -body {
    list [probe_error [dict remove $request pmos]] \
        [probe_error [request_with caps {{26}}]] \
        [probe_error [request_with pmos {w 10 l 1 currents {}}]] \
        [probe_error [request_with pmos {w 10 l 1 currents {1e-4 0.1e-3}}]] \
        [probe_error [request_with pmos {w 10 currents {1e-4}}]] \
        [probe_error $request [list [dict remove [case typical typical 27] temp]]] \
        [probe_error $request [list [case typical typical hot]]] \
        [probe_error $request [list [case typical typical 27] [case typical slow_hot 80]]]
} -result {{kit probe: the request has no 'pmos'} {kit probe: cmim size '26' is not a width and a length} {kit probe: the pmos request has no currents} {kit probe: pmos current 0.1e-3 A is asked twice} {kit probe: the pmos request has no 'l'} {kit probe: case 'name typical corner {name typical process tt vdd 2.5 temp 27}' has no 'temp'} {kit probe: case typical: temperature 'hot' is not a number} {kit probe: case 'typical' is given twice}}

test request-unknown {an unknown request key fails} -body {
    probe_error [request_with diode {1e-4}]
} -result {kit probe: unknown request key 'diode'}

test request-diodes {a diode current that is not positive or is asked twice fails, and so does an empty list} -body {
    lmap currents {{0} {1e-4 -1e-5} {1u} {5e-5 50e-6} {}} {probe_error [request_with diodes $currents]}
} -result {{kit probe: diode current in A '0' is not a positive number} {kit probe: diode current in A '-1e-5' is not a positive number} {kit probe: diode current in A '1u' is not a positive number} {kit probe: diode current 50e-6 A is asked twice} {kit probe: the diode request has no currents}}

test request-mirror {a garbled mirror request fails} -body {
    lmap mirror {
        {reference 0 drains {0.6}}
        {reference 45e-6 drains {0.6 -0.3}}
        {reference 45e-6 drains {0.6 0.60}}
        {reference 45e-6 drains {}}
        {drains {0.6}}
        {reference 45e-6}
        {45e-6}
        {reference 45e-6 drains {0.6} w 10}
    } {probe_error [request_with mirror $mirror]}
} -result {{kit probe: mirror reference current in A '0' is not a positive number} {kit probe: mirror vsd in V '-0.3' is not a positive number} {kit probe: mirror vsd 0.60 V is asked twice} {kit probe: the mirror request has no drain voltages} {kit probe: the mirror request has no 'reference'} {kit probe: the mirror request has no 'drains'} {kit probe: the mirror request is not a dict} {kit probe: unknown mirror request key 'w'}}

test request-kit {a kit this tool does not know fails before any run} -body {
    set saved $rocsa::kit
    set rocsa::kit nokit
    set message [probe_error $request]
    set rocsa::kit $saved
    set message
} -result {unknown kit 'nokit' (this tool knows ihp-sg13g2)}

test request-no-ngspice {without ngspice on the PATH the probe fails} -body {
    without_tools {probe_error $request}
} -result {ngspice is not on the PATH}

# runs that go wrong

proc stand_in {name text} {
    set bin [scratch stand_in_$name]
    rocsa::write_text [file join $bin ngspice] $text
    file attributes [file join $bin ngspice] -permissions 0755
    return $bin:$::env(PATH)
}

set small [dict create resistors {{rsil 1}} caps {} pmos {w 10 l 1 currents {1e-4}}]

test run-missing-figure {an ngspice run that prints no figures fails, naming its folder} -body {
    with_path [stand_in silent "#!/bin/sh\necho 'Circuit: * kit probe'\nexit 0\n"] {
        error_of {rocsa::kit::probe [list [case typical typical 27]] $small [run_name silent]}
    }
} -result "[run_folder_of silent]_typical: figure 'r_0_0' is missing"

test run-garbled-figure {a figure that is not a number fails, naming its folder} -body {
    with_path [stand_in garbled "#!/bin/sh\necho 'r_0_0 = nan'\nexit 0\n"] {
        error_of {rocsa::kit::probe [list [case typical typical 27]] $small [run_name garbled]}
    }
} -result "[run_folder_of garbled]_typical: figure 'r_0_0' is not a number (nan)"

test run-failed {an ngspice that exits with an error fails the probe, naming its folder} -body {
    with_path [stand_in failed "#!/bin/sh\necho 'deliberate test failure' >&2\nexit 1\n"] {
        error_of {rocsa::kit::probe [list [case typical typical 27]] $small [run_name failed]}
    }
} -result "1 of 1 runs failed: ngspice failed in [run_folder_of failed]_typical (see run.log there)"

set small_devices [dict create resistors {} caps {} pmos {w 10 l 1 currents {1e-4}} \
    diodes {1e-4} mirror {reference 45e-6 drains {0.6}}]

# a stand-in that prints every figure of the devices request up to, not including, the one named
proc stand_in_before {missing} {
    set names [rocsa::kit::figure_names $::small_devices]
    set lines [lmap name [lrange $names 0 [lsearch $names $missing]-1] {string cat "$name = 1"}]
    return [stand_in before_$missing "#!/bin/sh\ncat <<'END'\n[join $lines \n]\nEND\nexit 0\n"]
}

test run-missing-device-figure {an ngspice whose output lacks the diode or the mirror figures fails, naming its folder} -body {
    lmap missing {vbe_0 mirror_vsg ratio_0} {
        with_path [stand_in_before $missing] {
            error_of {rocsa::kit::probe [list [case typical typical 27]] $small_devices [run_name lacks_$missing]}
        }
    }
} -result [lmap missing {vbe_0 mirror_vsg ratio_0} {string cat "[run_folder_of lacks_$missing]_typical: figure '$missing' is missing"}]

# run output with every figure at 1 but the mirror ratios, for a request with the drains given
proc mirror_results {drains ratios} {
    set request [dict replace $::small_devices mirror [dict create reference 45e-6 drains $drains]]
    set output [join [lmap name [rocsa::kit::figure_names $request] {
        if {[regexp {^ratio_(\d+)$} $name -> index]} {
            string cat "$name = [lindex $ratios $index]"
        } else {
            string cat "$name = 1"
        }
    }] \n]
    return [dict get [rocsa::kit::results $output $request 27 run] mirror]
}

test run-mirror-falls {a mirror ratio that falls or stays flat as vsd rises fails, with the drains in either order} -body {
    list [error_of {mirror_results {0.6 0.9} {1.01 0.99}}] [error_of {mirror_results {0.9 0.6} {0.99 1.01}}] \
        [error_of {mirror_results {0.6 0.9} {1.0 1.0}}] [mirror_results {0.9 0.6} {1.01 0.99}]
} -result {{run: the mirror ratio does not rise with vsd (1.01 at 0.6 V, 0.99 at 0.9 V)} {run: the mirror ratio does not rise with vsd (1.01 at 0.6 V, 0.99 at 0.9 V)} {run: the mirror ratio does not rise with vsd (1.0 at 0.6 V, 1.0 at 0.9 V)} {{0.9 1.01} {0.6 0.99}}}

test run-negative {a resistance that is not positive fails} -body {
    set output [join [lmap name [rocsa::kit::figure_names $small] {
        expr {$name eq "r_0_1" ? "$name = -5" : "$name = 1"}
    }] \n]
    error_of {rocsa::kit::results $output $small 27 run}
} -result {run: figure 'r_0_1' is -5, not positive}

# lv nmos: diode-connected at each length, and a mirror at each length

set nmos_request [dict create resistors {} caps {} pmos {w 10 l 1 currents {1e-4}} \
    nmos [dict create w 5 lengths {1 2} currents {2e-5 2.5e-5 3.5e-5 4e-5 8e-5} reference 45e-6 drains {0.4 0.7 1.0 1.3}]]
set nmos_probe [rocsa::kit::probe [list [case typical typical 27] [case fast_cold_at_80 fast_cold 80]] \
    $nmos_request [run_name nmos]]

proc nmos_case {name} {
    return [dict get $::nmos_probe $name]
}

test nmos-direct {vgs at 30 uA, between the probed 25 and 35 uA, agrees with a direct op within 3 mV, and gm/I with a 1 % step} -body {
    set figures [direct nmos fast_cold 80 [list \
        "xa a a 0 0 sg13_lv_nmos w=5u l=2u ng=1" "ia 0 a dc 30u" \
        "xb b b 0 0 sg13_lv_nmos w=5u l=2u ng=1" "ib 0 b dc 30.3u" \
        ".control" "set numdgt = 12" "op" "let vgs = v(a)" "print vgs" \
        "let gmi = log(30.3 / 30) / (v(b) - v(a))" "print gmi" ".endc"] {vgs gmi}]
    list [within [rocsa::kit::nmos_vgs [nmos_case fast_cold_at_80] 2 30e-6] [dict get $figures vgs] 0.003] \
        [close_to [rocsa::kit::nmos_gm_over_i [nmos_case fast_cold_at_80] 2 30e-6] [dict get $figures gmi] 0.15]
} -result {ok ok}

test nmos-mirror-direct {the mirror ratio at 0.85 V, between the probed 0.7 and 1.0 V, agrees with a direct op within 0.3 %} -body {
    set figures [direct nmos_mirror typical 27 [list \
        "xa a a 0 0 sg13_lv_nmos w=5u l=2u ng=1" "ia 0 a dc 45u" \
        "xb b a 0 0 sg13_lv_nmos w=5u l=2u ng=1" "vb b 0 dc 0.85" \
        ".control" "set numdgt = 12" "op" "let ratio = -i(vb) / 45u" "print ratio" ".endc"] ratio]
    close_to [rocsa::kit::nmos_ratio [nmos_case typical] 2 0.85] [dict get $figures ratio] 0.003
} -result ok

test nmos-lengths {the longer device needs more gate voltage and its ratio moves less with vds} -body {
    set nmos_typical [nmos_case typical]
    set short [expr {[rocsa::kit::nmos_ratio $nmos_typical 1 1.3] - [rocsa::kit::nmos_ratio $nmos_typical 1 0.7]}]
    set long [expr {[rocsa::kit::nmos_ratio $nmos_typical 2 1.3] - [rocsa::kit::nmos_ratio $nmos_typical 2 0.7]}]
    list [expr {[rocsa::kit::nmos_vgs $nmos_typical 2 4e-5] > [rocsa::kit::nmos_vgs $nmos_typical 1 4e-5]}] \
        [expr {$long < $short}] [expr {$long > 0}]
} -result {1 1 1}

test nmos-range {a current or vds outside the probed range fails, an unprobed length fails, and the ends pass} -body {
    set nmos_typical [nmos_case typical]
    list [error_of {rocsa::kit::nmos_vgs $nmos_typical 2 1.9e-5}] [error_of {rocsa::kit::nmos_gm_over_i $nmos_typical 2 8.1e-5}] \
        [error_of {rocsa::kit::nmos_ratio $nmos_typical 2 0.39}] [error_of {rocsa::kit::nmos_vgs $nmos_typical 3 4e-5}] \
        [expr {[rocsa::kit::nmos_vgs $nmos_typical 2 2e-5] > 0}] [expr {[rocsa::kit::nmos_gm_over_i $nmos_typical 2 8e-5] > 0}]
} -result {{nmos current 1.9e-5 A lies outside the probed 2e-5 to 8e-5 A} {nmos current 8.1e-5 A lies outside the probed 2e-5 to 8e-5 A} {nmos mirror vds 0.39 V lies outside the probed 0.4 to 1.3 V} {no nmos of length 3 um was probed (probed: 1, 2)} 1 1}

test nmos-gm-orders {gm/I between two probed currents is the same whichever order they were listed in, and falls with current} -body {
    set rising {lengths {2 {vgs {{1e-5 0.40} {2e-5 0.45} {4e-5 0.52}} ratio {}}}}
    set falling {lengths {2 {vgs {{4e-5 0.52} {2e-5 0.45} {1e-5 0.40}} ratio {}}}}
    list [format %.4f [rocsa::kit::nmos_gm_over_i [dict create nmos $rising] 2 1.5e-5]] \
        [format %.4f [rocsa::kit::nmos_gm_over_i [dict create nmos $falling] 2 1.5e-5]] \
        [format %.4f [rocsa::kit::nmos_gm_over_i [dict create nmos $falling] 2 3e-5]]
} -result {13.8629 13.8629 9.9021}

test nmos-unasked {a probe without an nmos request has no nmos, and its lookups fail} -body {
    list [dict exists [probed typical] nmos] [error_of {rocsa::kit::nmos_vgs [probed typical] 2 4e-5}]
} -result {0 {no nmos was probed}}

test nmos-request {a garbled nmos request fails before any run} -body {
    lmap nmos {
        {w 5 lengths {} currents {4e-5} reference 45e-6 drains {0.6}}
        {w 5 lengths {2 2.0} currents {4e-5} reference 45e-6 drains {0.6}}
        {w 0 lengths {2} currents {4e-5} reference 45e-6 drains {0.6}}
        {w 5 lengths {2} currents {4e-5} drains {0.6}}
        {w 5 lengths {2} currents {4e-5} reference 45e-6 drains {0.6} ng 2}
        {5}
    } {probe_error [request_with nmos $nmos]}
} -result {{kit probe: the nmos request has no lengths} {kit probe: nmos length 2.0 um is asked twice} {kit probe: nmos width in um '0' is not a positive number} {kit probe: the nmos request has no 'reference'} {kit probe: unknown nmos request key 'ng'} {kit probe: the nmos request is not a dict}}

test nmos-falls {a diode whose gate voltage does not rise with its current fails, in either order of the currents} -body {
    set request [dict create resistors {} caps {} pmos {w 10 l 1 currents {1e-4}} \
        nmos {w 5 lengths {2} currents {2e-5 4e-5} reference 45e-6 drains {0.6}}]
    set output [join [lmap name [rocsa::kit::figure_names $request] {
        switch -- $name {
            vgs_0_0 {string cat "$name = 0.5"}
            vgs_0_1 {string cat "$name = 0.49"}
            default {string cat "$name = 1"}
        }
    }] \n]
    set reversed [dict replace $request nmos {w 5 lengths {2} currents {4e-5 2e-5} reference 45e-6 drains {0.6}}]
    set output_reversed [join [lmap name [rocsa::kit::figure_names $reversed] {
        switch -- $name {
            vgs_0_0 {string cat "$name = 0.49"}
            vgs_0_1 {string cat "$name = 0.5"}
            default {string cat "$name = 1"}
        }
    }] \n]
    list [error_of {rocsa::kit::results $output $request 27 run}] [error_of {rocsa::kit::results $output_reversed $reversed 27 run}]
} -result {{run: the nmos of 2 um: the gate voltage with the current does not rise (0.5 at 2e-5, 0.49 at 4e-5)} {run: the nmos of 2 um: the gate voltage with the current does not rise (0.5 at 2e-5, 0.49 at 4e-5)}}

test nmos-mismatch-file {the kit's nmos mismatch parameters are read, and a file without them or a missing file fails} -body {
    set folder [scratch mismatch]
    rocsa::write_text [file join $folder garbled.lib] ".param sg13g2_lv_nmos_delvto_mm = 0.0039\n.param sg13g2_lv_nmos_factuo_mm = fast\n"
    rocsa::write_text [file join $folder lacking.lib] ".param sg13g2_lv_pmos_delvto_mm = 0.0022\n"
    list [rocsa::kit::nmos_mismatch] \
        [error_of {rocsa::kit::nmos_mismatch [file join $folder garbled.lib]}] \
        [error_of {rocsa::kit::nmos_mismatch [file join $folder lacking.lib]}] \
        [outcome {rocsa::kit::nmos_mismatch [file join $folder none.lib]}]
} -result [list {threshold 0.0039 mobility 0.005} \
    "[file join [file join $scratch_root mismatch] garbled.lib]: sg13g2_lv_nmos_factuo_mm 'fast' is not a positive number" \
    "[file join [file join $scratch_root mismatch] lacking.lib]: no .param sg13g2_lv_nmos_delvto_mm" fails]

finish
