namespace eval rocsa::kit {
    variable kinds {rsil rppd rhigh}

    # resistor lengths in um: the line goes through the first two and must hold at the third
    variable fit_lengths {10 20}
    variable check_length 5
    variable fit_limit 1e-3

    variable bias 0.1
    variable frequency 1e9

    # each VBIC series resistance with the temperature exponent that ngspice applies to it;
    # ngspice reads the kit's xrb and xrc as xrbx and xrcx only, so rbi and rci keep their
    # tnom values at every temperature
    variable hbt_model xq:npn13g2_nx_vbic
    variable hbt_laws {re xre rbx xrbx rbi xrbi rcx xrcx rci xrci}
}

# request checks

proc rocsa::kit::positive {value what {origin "kit probe"}} {
    if {![rocsa::decimal $value] || !($value > 0)} {
        rocsa::fail "$origin: $what '$value' is not a positive number"
    }
    return $value
}

# the request with every size checked and sizes asked twice taken once, in the order given
proc rocsa::kit::checked_request {request} {
    variable kinds
    if {[catch {dict size $request}]} {
        rocsa::fail "kit probe: the request is not a dict"
    }
    foreach key [dict keys $request] {
        if {$key ni {resistors caps pmos diodes mirror nmos}} {
            rocsa::fail "kit probe: unknown request key '$key'"
        }
    }
    foreach key {resistors caps pmos} {
        if {![dict exists $request $key]} {
            rocsa::fail "kit probe: the request has no '$key'"
        }
    }

    set resistors {}
    foreach resistor [dict get $request resistors] {
        if {[llength $resistor] != 2} {
            rocsa::fail "kit probe: resistor '$resistor' is not a kind and a width"
        }
        lassign $resistor kind width
        if {$kind ni $kinds} {
            rocsa::fail "kit probe: unknown resistor kind '$kind' (the kit has [join $kinds {, }])"
        }
        positive $width "$kind width in um"
        if {[find_resistor $resistors $kind $width] < 0} {
            lappend resistors [list $kind $width]
        }
    }

    set caps {}
    foreach cap [dict get $request caps] {
        if {[llength $cap] != 2} {
            rocsa::fail "kit probe: cmim size '$cap' is not a width and a length"
        }
        lassign $cap width length
        positive $width "cmim width in um"
        positive $length "cmim length in um"
        if {[find_cap $caps $width $length] < 0} {
            lappend caps [list $width $length]
        }
    }

    set pmos [dict get $request pmos]
    if {[catch {dict size $pmos}]} {
        rocsa::fail "kit probe: the pmos request is not a dict"
    }
    foreach key {w l currents} {
        if {![dict exists $pmos $key]} {
            rocsa::fail "kit probe: the pmos request has no '$key'"
        }
    }
    positive [dict get $pmos w] "pmos width in um"
    positive [dict get $pmos l] "pmos length in um"
    set currents [distinct [dict get $pmos currents] "pmos current" A]
    if {[llength $currents] == 0} {
        rocsa::fail "kit probe: the pmos request has no currents"
    }
    set checked [dict create resistors $resistors caps $caps \
        pmos [dict create w [dict get $pmos w] l [dict get $pmos l] currents $currents]]

    if {[dict exists $request diodes]} {
        set diodes [distinct [dict get $request diodes] "diode current" A]
        if {[llength $diodes] == 0} {
            rocsa::fail "kit probe: the diode request has no currents"
        }
        dict set checked diodes $diodes
    }

    if {[dict exists $request mirror]} {
        set mirror [dict get $request mirror]
        if {[catch {dict size $mirror}]} {
            rocsa::fail "kit probe: the mirror request is not a dict"
        }
        foreach key [dict keys $mirror] {
            if {$key ni {reference drains}} {
                rocsa::fail "kit probe: unknown mirror request key '$key'"
            }
        }
        foreach key {reference drains} {
            if {![dict exists $mirror $key]} {
                rocsa::fail "kit probe: the mirror request has no '$key'"
            }
        }
        positive [dict get $mirror reference] "mirror reference current in A"
        set drains [distinct [dict get $mirror drains] "mirror vsd" V]
        if {[llength $drains] == 0} {
            rocsa::fail "kit probe: the mirror request has no drain voltages"
        }
        dict set checked mirror [dict create reference [dict get $mirror reference] drains $drains]
    }

    if {[dict exists $request nmos]} {
        set nmos [dict get $request nmos]
        if {[catch {dict size $nmos}]} {
            rocsa::fail "kit probe: the nmos request is not a dict"
        }
        foreach key [dict keys $nmos] {
            if {$key ni {w lengths currents reference drains}} {
                rocsa::fail "kit probe: unknown nmos request key '$key'"
            }
        }
        foreach key {w lengths currents reference drains} {
            if {![dict exists $nmos $key]} {
                rocsa::fail "kit probe: the nmos request has no '$key'"
            }
        }
        positive [dict get $nmos w] "nmos width in um"
        positive [dict get $nmos reference] "nmos mirror reference current in A"
        set checked_nmos [dict create w [dict get $nmos w] reference [dict get $nmos reference]]
        foreach {key noun unit} {lengths "nmos length" um currents "nmos current" A drains "nmos mirror vds" V} {
            set values [distinct [dict get $nmos $key] $noun $unit]
            if {[llength $values] == 0} {
                rocsa::fail "kit probe: the nmos request has no $key"
            }
            dict set checked_nmos $key $values
        }
        dict set checked nmos $checked_nmos
    }
    return $checked
}

# positive values, each given once as a number
proc rocsa::kit::distinct {values noun unit} {
    set kept {}
    foreach value $values {
        positive $value "$noun in $unit"
        foreach seen $kept {
            if {$seen == $value} {
                rocsa::fail "kit probe: $noun $value $unit is asked twice"
            }
        }
        lappend kept $value
    }
    return $kept
}

proc rocsa::kit::checked_cases {cases} {
    if {[llength $cases] == 0} {
        rocsa::fail "kit probe: no cases"
    }
    set names {}
    foreach case $cases {
        if {[catch {dict size $case}]} {
            rocsa::fail "kit probe: case '$case' is not a dict"
        }
        foreach key [dict keys $case] {
            if {$key ni {name corner temp}} {
                rocsa::fail "kit probe: case '$case' has an unknown key '$key'"
            }
        }
        foreach key {name corner temp} {
            if {![dict exists $case $key]} {
                rocsa::fail "kit probe: case '$case' has no '$key'"
            }
        }
        set name [dict get $case name]
        if {![regexp {^[A-Za-z0-9_.+-]+$} $name]} {
            rocsa::fail "kit probe: case name '$name' is not fit for a folder name"
        }
        if {$name in $names} {
            rocsa::fail "kit probe: case '$name' is given twice"
        }
        lappend names $name
        if {![rocsa::decimal [dict get $case temp]]} {
            rocsa::fail "kit probe: case $name: temperature '[dict get $case temp]' is not a number"
        }
        set corner [dict get $case corner]
        if {![dict exists $corner vdd]} {
            rocsa::fail "kit probe: case $name: corner [dict get $corner name] has no vdd"
        }
        positive [dict get $corner vdd] "case $name: vdd"
        rocsa::corner_libs $corner
    }
}

# lookups that compare sizes as numbers, so 1 and 1.0 are the same width

proc rocsa::kit::find_resistor {resistors kind width} {
    set index 0
    foreach resistor $resistors {
        lassign $resistor seen_kind seen_width
        if {$seen_kind eq $kind && $seen_width == $width} {
            return $index
        }
        incr index
    }
    return -1
}

proc rocsa::kit::find_cap {caps width length} {
    set index 0
    foreach cap $caps {
        lassign $cap seen_width seen_length
        if {$seen_width == $width && $seen_length == $length} {
            return $index
        }
        incr index
    }
    return -1
}

proc rocsa::kit::number {value} {
    return [format %.8g $value]
}

# deck

proc rocsa::kit::lengths {} {
    variable fit_lengths
    variable check_length
    return [concat $fit_lengths $check_length]
}

proc rocsa::kit::deck {case request} {
    variable bias
    variable frequency
    variable hbt_model
    variable hbt_laws
    set corner [dict get $case corner]
    set lines [list "* kit probe, case [dict get $case name], corner [dict get $corner name] at [dict get $case temp] C"]
    lappend lines "* written by rocsa; rerun the probe rather than editing this deck"
    lappend lines {*}[rocsa::corner_libs $corner] ".temp [dict get $case temp]" ""
    lappend lines "vsupply vdd 0 dc [dict get $corner vdd]" ""

    set control [list ".control" "set numdgt = 12" "op"]

    lappend lines "* resistors at a small bias, bulk on ground"
    set index 0
    foreach resistor [dict get $request resistors] {
        lassign $resistor kind width
        set step 0
        foreach length [lengths] {
            set node nr${index}_$step
            lappend lines "xr${index}_$step $node 0 0 $kind w=[number $width]u l=[number $length]u"
            lappend lines "vr${index}_$step $node 0 dc $bias"
            lappend control "let r_${index}_$step = $bias / -i(vr${index}_$step)" "print r_${index}_$step"
            incr step
        }
        incr index
    }
    lappend lines ""

    lappend lines "* diode-connected mirror pmos, one for each current"
    set pmos [dict get $request pmos]
    set index 0
    foreach current [dict get $pmos currents] {
        lappend lines "xm$index nm$index nm$index vdd vdd sg13_lv_pmos w=[number [dict get $pmos w]]u l=[number [dict get $pmos l]]u ng=1"
        lappend lines "im$index nm$index 0 dc [number $current]"
        lappend control "let vsg_$index = v(vdd) - v(nm$index)" "print vsg_$index"
        incr index
    }
    lappend lines ""

    if {[dict exists $request mirror]} {
        set mirror [dict get $request mirror]
        set size "w=[number [dict get $pmos w]]u l=[number [dict get $pmos l]]u ng=1"
        lappend lines "* pmos mirror, a diode-connected reference and one output for each drain voltage"
        lappend lines "xref nref nref vdd vdd sg13_lv_pmos $size"
        lappend lines "iref nref 0 dc [number [dict get $mirror reference]]"
        lappend control "let mirror_vsg = v(vdd) - v(nref)" "print mirror_vsg"
        set index 0
        foreach vsd [dict get $mirror drains] {
            lappend lines "xout$index nout$index nref vdd vdd sg13_lv_pmos $size"
            lappend lines "vout$index vdd nout$index dc [number $vsd]"
            lappend control "let ratio_$index = -i(vout$index) / [number [dict get $mirror reference]]" "print ratio_$index"
            incr index
        }
        lappend lines ""
    }

    if {[dict exists $request diodes]} {
        lappend lines "* diode-connected npn13G2, one for each current"
        set index 0
        foreach current [dict get $request diodes] {
            lappend lines "xd$index nd$index nd$index 0 0 npn13G2 Nx=1"
            lappend lines "id$index 0 nd$index dc [number $current]"
            lappend control "let vbe_$index = v(nd$index)" "print vbe_$index"
            incr index
        }
        lappend lines ""
    }

    if {[dict exists $request nmos]} {
        set nmos [dict get $request nmos]
        lappend lines "* diode-connected nmos at each length and current, and a mirror at each length"
        set length_index 0
        foreach length [dict get $nmos lengths] {
            set size "w=[number [dict get $nmos w]]u l=[number $length]u ng=1"
            set index 0
            foreach current [dict get $nmos currents] {
                set node nn${length_index}_$index
                lappend lines "xn${length_index}_$index $node $node 0 0 sg13_lv_nmos $size"
                lappend lines "in${length_index}_$index 0 $node dc [number $current]"
                lappend control "let vgs_${length_index}_$index = v($node)" "print vgs_${length_index}_$index"
                incr index
            }
            set reference nnref$length_index
            lappend lines "xnref$length_index $reference $reference 0 0 sg13_lv_nmos $size"
            lappend lines "inref$length_index 0 $reference dc [number [dict get $nmos reference]]"
            set index 0
            foreach vds [dict get $nmos drains] {
                lappend lines "xnout${length_index}_$index nnout${length_index}_$index $reference 0 0 sg13_lv_nmos $size"
                lappend lines "vnout${length_index}_$index nnout${length_index}_$index 0 dc [number $vds]"
                lappend control "let nratio_${length_index}_$index = -i(vnout${length_index}_$index) / [number [dict get $nmos reference]]" \
                    "print nratio_${length_index}_$index"
                incr index
            }
            incr length_index
        }
        lappend lines ""
    }

    lappend lines "* one npn13G2, only for its model card" "xq 0 0 0 0 npn13G2 Nx=1" ""
    foreach parameter [concat tnom $hbt_laws] {
        lappend control "let hbt_$parameter = @${hbt_model}\[$parameter\]" "print hbt_$parameter"
    }

    set caps [dict get $request caps]
    if {[llength $caps] > 0} {
        lappend lines "* cmim driven by an ac source"
        set index 0
        foreach cap $caps {
            lassign $cap width length
            lappend lines "xc$index nc$index 0 cap_cmim w=[number $width]u l=[number $length]u"
            lappend lines "vc$index nc$index 0 dc 0 ac 1"
            incr index
        }
        lappend lines ""
        lappend control "ac lin 1 $frequency $frequency"
        for {set index 0} {$index < [llength $caps]} {incr index} {
            lappend control "let c_$index = -imag(i(vc$index)) / (2 * pi * $frequency)" "print c_$index"
        }
    }
    lappend control ".endc"
    return [join [concat $lines $control [list ".end"]] \n]\n
}

# results

# end resistance and resistance per um of the line through two lengths, checked at a third
proc rocsa::kit::line {fit check {origin "fit"}} {
    variable fit_limit
    lassign $fit first second
    lassign $first length_1 ohms_1
    lassign $second length_2 ohms_2
    lassign $check length_3 ohms_3
    set per_um [expr {double($ohms_2 - $ohms_1) / ($length_2 - $length_1)}]
    set end [expr {$ohms_1 - $per_um * $length_1}]
    set predicted [expr {$end + $per_um * $length_3}]
    set miss [expr {abs($predicted / $ohms_3 - 1)}]
    if {!($miss <= $fit_limit)} {
        rocsa::fail [format "%s: the line through %s and %s um gives %.6g ohm at %s um, the run %.6g ohm (%.4f %%, at most %.3g %%)" \
            $origin $length_1 $length_2 $predicted $length_3 $ohms_3 [expr {100 * $miss}] [expr {100 * $fit_limit}]]
    }
    return [dict create end $end per_um $per_um]
}

proc rocsa::kit::figure_names {request} {
    variable hbt_laws
    set names {}
    set index 0
    foreach resistor [dict get $request resistors] {
        foreach step {0 1 2} {
            lappend names r_${index}_$step
        }
        incr index
    }
    for {set index 0} {$index < [llength [dict get $request pmos currents]]} {incr index} {
        lappend names vsg_$index
    }
    foreach parameter [concat tnom $hbt_laws] {
        lappend names hbt_$parameter
    }
    for {set index 0} {$index < [llength [dict get $request caps]]} {incr index} {
        lappend names c_$index
    }
    if {[dict exists $request diodes]} {
        for {set index 0} {$index < [llength [dict get $request diodes]]} {incr index} {
            lappend names vbe_$index
        }
    }
    if {[dict exists $request mirror]} {
        lappend names mirror_vsg
        for {set index 0} {$index < [llength [dict get $request mirror drains]]} {incr index} {
            lappend names ratio_$index
        }
    }
    if {[dict exists $request nmos]} {
        for {set length 0} {$length < [llength [dict get $request nmos lengths]]} {incr length} {
            for {set index 0} {$index < [llength [dict get $request nmos currents]]} {incr index} {
                lappend names vgs_${length}_$index
            }
            for {set index 0} {$index < [llength [dict get $request nmos drains]]} {incr index} {
                lappend names nratio_${length}_$index
            }
        }
    }
    return $names
}

# one case's values from its run output
proc rocsa::kit::results {output request temp origin} {
    variable hbt_laws
    set figures [rocsa::figures $output [figure_names $request] $origin]
    foreach name [dict keys $figures] {
        if {[string match hbt_x* $name] || $name eq "hbt_tnom"} {
            continue
        }
        if {!([dict get $figures $name] > 0)} {
            rocsa::fail "$origin: figure '$name' is [dict get $figures $name], not positive"
        }
    }

    set resistors [dict create]
    set index 0
    foreach resistor [dict get $request resistors] {
        lassign $resistor kind width
        set points [lmap length [lengths] step {0 1 2} {
            list $length [dict get $figures r_${index}_$step]
        }]
        set fit [line [lrange $points 0 1] [lindex $points 2] "$origin: $kind w $width um"]
        if {!([dict get $fit per_um] > 0)} {
            rocsa::fail "$origin: $kind w $width um does not grow with its length"
        }
        dict set resistors "$kind $width" $fit
        incr index
    }

    set caps [dict create]
    set index 0
    foreach cap [dict get $request caps] {
        dict set caps [join $cap] [dict get $figures c_$index]
        incr index
    }

    set pairs {}
    set index 0
    foreach current [dict get $request pmos currents] {
        lappend pairs [list $current [dict get $figures vsg_$index]]
        incr index
    }

    # the model card holds tnom values; the simulator scales each by (T / Tnom)^x
    set ratio [expr {($temp + 273.15) / ([dict get $figures hbt_tnom] + 273.15)}]
    set hbt [dict create]
    foreach {resistance exponent} $hbt_laws {
        dict set hbt $resistance [expr {[dict get $figures hbt_$resistance] * $ratio ** [dict get $figures hbt_$exponent]}]
    }
    set result [dict create resistor $resistors cap $caps pmos $pairs hbt $hbt]

    if {[dict exists $request diodes]} {
        set pairs {}
        set index 0
        foreach current [dict get $request diodes] {
            lappend pairs [list $current [dict get $figures vbe_$index]]
            incr index
        }
        dict set result diode $pairs
    }

    if {[dict exists $request mirror]} {
        set pairs {}
        set index 0
        foreach vsd [dict get $request mirror drains] {
            lappend pairs [list $vsd [dict get $figures ratio_$index]]
            incr index
        }
        # a pmos drain current rises with vsd in every region, so a flat or falling ratio means a broken run
        set sorted [lsort -real -index 0 $pairs]
        foreach lower [lrange $sorted 0 end-1] higher [lrange $sorted 1 end] {
            if {!([lindex $higher 1] > [lindex $lower 1])} {
                rocsa::fail "$origin: the mirror ratio does not rise with vsd ([lindex $lower 1] at [lindex $lower 0] V, [lindex $higher 1] at [lindex $higher 0] V)"
            }
        }
        dict set result mirror $pairs
        dict set result mirror_vsg [dict get $figures mirror_vsg]
    }

    if {[dict exists $request nmos]} {
        set nmos [dict get $request nmos]
        set lengths [dict create]
        set length_index 0
        foreach length [dict get $nmos lengths] {
            set vgs {}
            set index 0
            foreach current [dict get $nmos currents] {
                lappend vgs [list $current [dict get $figures vgs_${length_index}_$index]]
                incr index
            }
            set ratio {}
            set index 0
            foreach vds [dict get $nmos drains] {
                lappend ratio [list $vds [dict get $figures nratio_${length_index}_$index]]
                incr index
            }
            # a diode's gate voltage rises with its current, and a drain current with vds
            foreach {pairs noun} [list $vgs "gate voltage with the current" $ratio "mirror ratio with vds"] {
                set sorted [lsort -real -index 0 $pairs]
                foreach lower [lrange $sorted 0 end-1] higher [lrange $sorted 1 end] {
                    if {!([lindex $higher 1] > [lindex $lower 1])} {
                        rocsa::fail "$origin: the nmos of $length um: the $noun does not rise ([lindex $lower 1] at [lindex $lower 0], [lindex $higher 1] at [lindex $higher 0])"
                    }
                }
            }
            dict set lengths $length [dict create vgs $vgs ratio $ratio]
            incr length_index
        }
        dict set result nmos [dict create w [dict get $nmos w] lengths $lengths]
    }
    return $result
}

# probe

proc rocsa::kit::probe {cases request {prefix kit}} {
    set request [checked_request $request]
    checked_cases $cases
    if {[auto_execok ngspice] eq ""} {
        rocsa::fail "ngspice is not on the PATH"
    }

    set jobs {}
    set runs {}
    foreach case $cases {
        set folder [rocsa::run_folder ${prefix}_[dict get $case name]]
        rocsa::write_text [file join $folder kit.spice] [deck $case $request]
        lappend jobs [list $folder kit.spice]
        lappend runs $folder $case
    }
    rocsa::run_pool $jobs

    set result [dict create]
    foreach {folder case} $runs {
        set output [rocsa::read_text [file join $folder run.log]]
        dict set result [dict get $case name] [results $output $request [dict get $case temp] $folder]
    }
    return $result
}

# lookups for the sizer

proc rocsa::kit::resistance {probe_case kind w l} {
    positive $l "$kind length in um" kit
    set probed [dict keys [dict get $probe_case resistor]]
    set found [find_resistor $probed $kind $w]
    if {$found < 0} {
        rocsa::fail "no $kind resistor of width $w um was probed (probed: [join $probed {, }])"
    }
    set fit [dict get $probe_case resistor [lindex $probed $found]]
    return [expr {[dict get $fit end] + [dict get $fit per_um] * $l}]
}

proc rocsa::kit::capacitance {probe_case w l} {
    set probed [dict keys [dict get $probe_case cap]]
    set found [find_cap $probed $w $l]
    if {$found < 0} {
        rocsa::fail "no cmim of $w by $l um was probed (probed: [join $probed {, }])"
    }
    return [dict get $probe_case cap [lindex $probed $found]]
}

# a value between the two nearest probed points, linear in x or in log x
proc rocsa::kit::between {pairs x scale noun unit} {
    set pairs [lsort -real -index 0 $pairs]
    set lowest [lindex $pairs 0 0]
    set highest [lindex $pairs end 0]
    if {$x < $lowest || $x > $highest} {
        rocsa::fail "$noun $x $unit lies outside the probed $lowest to $highest $unit"
    }
    foreach pair $pairs {
        if {[lindex $pair 0] == $x} {
            return [lindex $pair 1]
        }
    }
    for {set index 1} {[lindex $pairs $index 0] < $x} {incr index} {}
    lassign [lindex $pairs $index-1] x_1 y_1
    lassign [lindex $pairs $index] x_2 y_2
    if {$scale eq "log"} {
        set fraction [expr {log(double($x) / $x_1) / log(double($x_2) / $x_1)}]
    } else {
        set fraction [expr {double($x - $x_1) / ($x_2 - $x_1)}]
    }
    return [expr {$y_1 + $fraction * ($y_2 - $y_1)}]
}

proc rocsa::kit::vsg {probe_case current} {
    positive $current "pmos current in A" kit
    return [between [dict get $probe_case pmos] $current log "pmos current" A]
}

proc rocsa::kit::diode_vbe {probe_case current} {
    positive $current "diode current in A" kit
    if {![dict exists $probe_case diode]} {
        rocsa::fail "no npn13G2 diode was probed"
    }
    return [between [dict get $probe_case diode] $current log "diode current" A]
}

# output over reference current of the mirror pmos at a source-drain voltage
proc rocsa::kit::mirror_ratio {probe_case vsd} {
    positive $vsd "mirror vsd in V" kit
    if {![dict exists $probe_case mirror]} {
        rocsa::fail "no pmos mirror was probed"
    }
    return [between [dict get $probe_case mirror] $vsd linear "mirror vsd" V]
}

# the nmos of one probed length
proc rocsa::kit::nmos_length {probe_case l} {
    if {![dict exists $probe_case nmos]} {
        rocsa::fail "no nmos was probed"
    }
    foreach length [dict keys [dict get $probe_case nmos lengths]] {
        if {$length == $l} {
            return [dict get $probe_case nmos lengths $length]
        }
    }
    rocsa::fail "no nmos of length $l um was probed (probed: [join [dict keys [dict get $probe_case nmos lengths]] {, }])"
}

proc rocsa::kit::nmos_vgs {probe_case l current} {
    positive $current "nmos current in A" kit
    return [between [dict get [nmos_length $probe_case $l] vgs] $current log "nmos current" A]
}

# gm/I of a diode-connected nmos, from the probed points on either side of the current
proc rocsa::kit::nmos_gm_over_i {probe_case l current} {
    positive $current "nmos current in A" kit
    set pairs [lsort -real -index 0 [dict get [nmos_length $probe_case $l] vgs]]
    if {$current < [lindex $pairs 0 0] || $current > [lindex $pairs end 0]} {
        rocsa::fail "nmos current $current A lies outside the probed [lindex $pairs 0 0] to [lindex $pairs end 0] A"
    }
    set index 1
    while {$index < [llength $pairs] - 1 && [lindex $pairs $index 0] < $current} {
        incr index
    }
    lassign [lindex $pairs $index-1] i_1 v_1
    lassign [lindex $pairs $index] i_2 v_2
    return [expr {log(double($i_2) / $i_1) / ($v_2 - $v_1)}]
}

# drain current over the diode's at a drain-source voltage, both at the probe's reference current
proc rocsa::kit::nmos_ratio {probe_case l vds} {
    positive $vds "nmos mirror vds in V" kit
    return [between [dict get [nmos_length $probe_case $l] ratio] $vds linear "nmos mirror vds" V]
}

# the lv nmos mismatch of the kit: one sigma of the threshold in V and of the mobility factor,
# each for a gate area of 1 um^2
proc rocsa::kit::nmos_mismatch {{path ""}} {
    if {$path eq ""} {
        set path [rocsa::kit_file libs.tech ngspice models sg13g2_moslv_mismatch.lib]
    }
    set text [rocsa::read_text $path]
    set result [dict create]
    foreach {key name} {threshold sg13g2_lv_nmos_delvto_mm mobility sg13g2_lv_nmos_factuo_mm} {
        if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" $text -> value]} {
            rocsa::fail "$path: no .param $name"
        }
        dict set result $key [positive $value $name $path]
    }
    return $result
}
