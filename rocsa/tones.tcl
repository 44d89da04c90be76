namespace eval rocsa::benches {
    # single tone: drives are available power of the 100 ohm differential source, in dBm
    variable p1db_plan {
        frequency 5.5e9
        points_per_period 64
        settle_periods 110
        window_periods 5
        small_dbm -30
        start_dbm 0
        widen_db 3
        widen_steps 3
        bisection_steps 8
        compression_db 1
        settle_tolerance 0.01
    }

    # two tones, both harmonics of the spacing, so the window holds whole periods of each
    variable twotone_plan {
        tones {5.45e9 5.55e9}
        spacing 50e6
        window 20e-9
        settle 5e-9
        points 20000
        low_dbm -30
        step_db 10
        settle_tolerance 0.01
    }

    # kit devices whose terminal voltages the large-signal benches hold, and the passives they pass by
    variable hbt_kinds {npn13g2}
    variable mos_kinds {sg13_lv_nmos sg13_lv_pmos}
    variable passive_kinds {rsil rppd rhigh cap_cmim}
}

# exact decimal for a deck line, since ngspice substitutes a vector with six digits only
proc rocsa::benches::exact {value} {
    return [format %.15g $value]
}

# netlist reading

# subcircuits of a SPICE file with the X lines of each; other elements carry no kit device
proc rocsa::benches::subcircuits {path} {
    set lines [rocsa::spice_lines [rocsa::read_text $path]]
    set cells [dict create]
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        switch -glob -- $first {
            .subckt {
                if {$current ne "" || [llength $words] < 2} {
                    rocsa::fail "$path: garbled subcircuit line '[string trim $line]'"
                }
                set current [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} {
                        lappend ports $word
                    }
                }
                dict set cells $current [dict create ports $ports instances {}]
            }
            .ends {
                set current ""
            }
            x* {
                if {$current eq ""} {
                    continue
                }
                set bare {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend bare $word
                }
                if {[llength $bare] < 2} {
                    rocsa::fail "$path: instance without nets: '[string trim $line]'"
                }
                dict with cells $current {
                    lappend instances [list $first [lindex $bare end] [lrange $bare 0 end-1]]
                }
            }
        }
    }
    if {$current ne ""} {
        rocsa::fail "$path: subcircuit $current has no .ends"
    }
    return $cells
}

# pins of a kit subcircuit, in lower case
proc rocsa::benches::kit_pins {kind} {
    variable kit_pin_cache
    if {[info exists kit_pin_cache($kind)]} {
        return $kit_pin_cache($kind)
    }
    set file [expr {$kind in {npn13g2} ? "sg13g2_hbt_mod.lib" : "sg13g2_moslv_mod.lib"}]
    set path [rocsa::kit_file libs.tech ngspice models $file]
    if {![regexp -line -nocase "^\\.subckt\\s+$kind\\s+(.*)\$" [rocsa::read_text $path] -> pins]} {
        rocsa::fail "$path: no subcircuit $kind"
    }
    set kit_pin_cache($kind) [regexp -all -inline {[^\s=]+(?=\s|$)} [string tolower [regsub -all {\S+=\S+} $pins ""]]]
    return $kit_pin_cache($kind)
}

# every HBT and lv MOS under the cell, with the ngspice node of each terminal as a deck reaches it
# from the testbench (xdut.mid_p, xdut.xxbias.pg, vcc, 0)
proc rocsa::benches::kit_devices {netlist {cell ppa5g}} {
    variable hbt_kinds
    variable mos_kinds
    variable passive_kinds
    variable ports
    set cells [subcircuits $netlist]
    if {![dict exists $cells $cell]} {
        rocsa::fail "$netlist: no subcircuit $cell"
    }
    set top [dict get $cells $cell ports]
    if {[llength $top] != [llength $ports]} {
        rocsa::fail "$netlist: $cell has [llength $top] ports, the testbench wires [llength $ports]"
    }
    set wiring [dict create]
    foreach port $top net [lreplace $ports end end 0] {
        dict set wiring $port $net
    }
    set devices {}
    set queue [list [list $cell xdut $wiring]]
    while {[llength $queue] > 0} {
        set queue [lassign $queue item]
        lassign $item name prefix wiring
        foreach instance [dict get $cells $name instances] {
            lassign $instance instance_name kind nets
            set nodes {}
            foreach net $nets {
                lappend nodes [expr {[dict exists $wiring $net] ? [dict get $wiring $net] : "$prefix.$net"}]
            }
            if {[dict exists $cells $kind]} {
                set child [dict get $cells $kind ports]
                if {[llength $child] != [llength $nodes]} {
                    rocsa::fail "$netlist: $instance_name wires [llength $nodes] nets to the [llength $child] ports of $kind"
                }
                set inner [dict create]
                foreach port $child node $nodes {
                    dict set inner $port $node
                }
                lappend queue [list $kind $prefix.$instance_name $inner]
                continue
            }
            if {$kind in $passive_kinds} {
                continue
            }
            if {$kind ni [concat $hbt_kinds $mos_kinds]} {
                rocsa::fail "$netlist: $instance_name in $name is a $kind, which is neither a subcircuit of the file nor a kit device"
            }
            set pins [kit_pins $kind]
            if {[llength $nodes] != [llength $pins]} {
                rocsa::fail "$netlist: $instance_name wires [llength $nodes] nets to the [llength $pins] pins of $kind"
            }
            set terminals [dict create]
            foreach pin $pins node $nodes {
                dict set terminals $pin $node
            }
            lappend devices [dict create name $prefix.$instance_name kind $kind terminals $terminals]
        }
    }
    return $devices
}

proc rocsa::benches::voltage {node} {
    return [expr {$node eq "0" ? "0" : "v($node)"}]
}

# collector-emitter pairs of every HBT and unordered terminal pairs of every lv MOS, each once
proc rocsa::benches::peak_pairs {devices} {
    variable hbt_kinds
    set hbt {}
    set mos {}
    foreach device $devices {
        set terminals [dict get $device terminals]
        if {[dict get $device kind] in $hbt_kinds} {
            set pair [list [dict get $terminals c] [dict get $terminals e]]
            if {[lindex $pair 0] ne [lindex $pair 1] && $pair ni $hbt} {
                lappend hbt $pair
            }
            continue
        }
        set nodes [lmap pin {d g s b} {dict get $terminals $pin}]
        for {set i 0} {$i < 4} {incr i} {
            for {set j [expr {$i + 1}]} {$j < 4} {incr j} {
                set pair [lsort [list [lindex $nodes $i] [lindex $nodes $j]]]
                if {[lindex $pair 0] ne [lindex $pair 1] && $pair ni $mos} {
                    lappend mos $pair
                }
            }
        }
    }
    return [list $hbt $mos]
}

# ngspice lines that leave in NAME the greatest of the expressions over the current plot; a
# stand-in cell with no such device gets -1e30, which no limit of a peak voltage reads as met
proc rocsa::benches::greatest {name expressions} {
    if {[llength $expressions] == 0} {
        return [list "let $name = -1e30"]
    }
    set lines [list "let $name = vecmax([lindex $expressions 0])"]
    foreach expression [lrange $expressions 1 end] {
        lappend lines "let ${name}_next = vecmax($expression)" \
            "let $name = $name*($name ge ${name}_next) + ${name}_next*($name lt ${name}_next)"
    }
    return $lines
}

proc rocsa::benches::hbt_expressions {pairs} {
    return [lmap pair $pairs {format "%s - %s" [voltage [lindex $pair 0]] [voltage [lindex $pair 1]]}]
}

proc rocsa::benches::mos_expressions {pairs} {
    return [lmap pair $pairs {format "abs(%s - %s)" [voltage [lindex $pair 0]] [voltage [lindex $pair 1]]}]
}

# a vector that another plot sets must exist beforehand, because ngspice creates none in a plot
# other than the current one
proc rocsa::benches::state_lines {names} {
    return [lmap name $names {format "let %s = 0" $name}]
}

# sources: each half an open-circuit sine behind 50 ohm, the n half in antiphase

proc rocsa::benches::source_lines {frequencies} {
    set lines {"* 100 ohm differential source and load, two 50 ohm halves each"}
    foreach half {p n} phase {0 180} {
        set node s$half
        set index 0
        foreach frequency $frequencies {
            incr index
            set next s$half$index
            set from [expr {$index == 1 ? 0 : $node}]
            lappend lines "v${half}$index $next $from dc 0 sin(0 0.01 [exact $frequency] 0 0 $phase)"
            set node $next
        }
        lappend lines "rs$half $node in$half 50"
    }
    lappend lines "routp outp 0 50" "routn outn 0 50" ""
    return $lines
}

proc rocsa::benches::drive_lines {frequencies amplitude} {
    set lines {}
    foreach half {p n} phase {0 180} {
        set index 0
        foreach frequency $frequencies {
            incr index
            lappend lines "alter @v${half}$index\[sin\] = \[ 0 \$&$amplitude [exact $frequency] 0 0 $phase \]"
        }
    }
    return $lines
}

# Fourier coefficients over the N points before the last in the current linearized plot, as
# NAME_re and NAME_im (amplitudes in volts)
proc rocsa::benches::fourier_lines {name vector frequency mask count} {
    set omega [exact [expr {2*acos(-1)*$frequency}]]
    return [list \
        "let ${name}_re = 2*mean($vector*cos($omega*t)*$mask)*n/$count" \
        "let ${name}_im = 2*mean($vector*sin($omega*t)*$mask)*n/$count"]
}

# the single-tone step: drive at {$state}.amp, then gain, compression and settling at that drive
proc rocsa::benches::p1db_step {timing {peaks {}}} {
    variable p1db_plan
    dict with timing {}
    set frequency [dict get $p1db_plan frequency]
    set lines [drive_lines [list $frequency] amp]
    lappend lines "tran $step $stop $start $step"
    lappend lines "set run = \$curplot"
    lappend lines {*}$peaks
    lappend lines "linearize v(outp) v(outn) vcc#branch" "set even = \$curplot"
    lappend lines "let t = time" "let n = length(t)" "let index = vector(n)"
    lappend lines "let last = (index ge n - 1 - $count)*(index le n - 2)"
    lappend lines "let before = (index ge n - 1 - 2*$count)*(index le n - 2 - $count)"
    lappend lines {*}[fourier_lines outp v(outp) $frequency last $count]
    lappend lines {*}[fourier_lines outn v(outn) $frequency last $count]
    lappend lines "let pout = (outp_re^2 + outp_im^2 + outn_re^2 + outn_im^2)/100"
    lappend lines "let {\$state}.pout = pout"
    lappend lines "let {\$state}.gain = pout/({\$state}.amp^2/200)"
    lappend lines "let icc_last = -mean(vcc#branch*last)*n/$count"
    lappend lines "let icc_before = -mean(vcc#branch*before)*n/$count"
    lappend lines "let {\$state}.icc = icc_last"
    lappend lines "let {\$state}.settle = abs(icc_last - icc_before)/abs(icc_last)"
    lappend lines "let {\$state}.settle_worst = {\$state}.settle_worst*({\$state}.settle_worst ge {\$state}.settle) + {\$state}.settle*({\$state}.settle_worst lt {\$state}.settle)"
    lappend lines "setplot \$state" "destroy \$even" "destroy \$run"
    lappend lines "let compression = 10*log10(gain_ss/gain)"
    return $lines
}

proc rocsa::benches::p1db_timing {} {
    variable p1db_plan
    dict with p1db_plan {}
    set period [expr {1.0/$frequency}]
    set count [expr {$window_periods*$points_per_period}]
    return [dict create \
        step [exact [expr {$period/$points_per_period}]] \
        start [exact [expr {$settle_periods*$period}]] \
        stop [exact [expr {($settle_periods + 2*$window_periods)*$period}]] \
        count $count]
}

proc rocsa::benches::amplitude {dbm} {
    # open-circuit amplitude of each half for an available power of the 100 ohm source
    return [exact [expr {sqrt(200*1e-3*pow(10, $dbm/10.0))}]]
}

proc rocsa::benches::p1db_body {devices} {
    variable p1db_plan
    dict with p1db_plan {}
    set timing [p1db_timing]
    lassign [peak_pairs $devices] hbt_pairs mos_pairs
    set target $compression_db

    set lines [source_lines [list $frequency]]
    lappend lines ".control" "unset units" "setplot new" "set state = \$curplot"
    lappend lines {*}[state_lines {pout gain icc settle settle_worst mos_rest vce_peak mos_driven}]
    lappend lines "let gain_ss = 1" ""

    lappend lines "* lv MOS terminal voltages at rest" "op"
    lappend lines {*}[greatest mos_rest [mos_expressions $mos_pairs]]
    lappend lines "let {\$state}.mos_rest = mos_rest" "setplot \$state" ""

    lappend lines "* small-signal gain" "let amp = [amplitude $small_dbm]"
    lappend lines {*}[p1db_step $timing]
    lappend lines "let gain_ss = gain" "let lo = amp" "let c_lo = 0" ""

    lappend lines "* a drive past $target dB, raised by $widen_db dB at most $widen_steps times"
    lappend lines "let amp = [amplitude $start_dbm]"
    lappend lines {*}[p1db_step $timing]
    lappend lines "let hi = amp" "let c_hi = compression" "let widened = 0"
    lappend lines "while (c_hi lt $target)*(widened lt $widen_steps) gt 0"
    lappend lines "let amp = hi*[exact [expr {pow(10, $widen_db/20.0)}]]"
    lappend lines {*}[p1db_step $timing]
    lappend lines "let lo = hi*(c_hi gt c_lo) + lo*(c_hi le c_lo)"
    lappend lines "let c_lo = c_hi*(c_hi gt c_lo) + c_lo*(c_hi le c_lo)"
    lappend lines "let hi = amp" "let c_hi = compression" "let widened = widened + 1"
    lappend lines "end" ""

    lappend lines "let bracketed = (c_hi ge $target)*(c_lo lt $target)"
    lappend lines "if bracketed eq 1"
    lappend lines "* bisection in the drive's decibels"
    lappend lines "repeat $bisection_steps"
    lappend lines "let amp = sqrt(lo*hi)"
    lappend lines {*}[p1db_step $timing]
    lappend lines "if compression ge $target"
    lappend lines "let hi = amp" "let c_hi = compression"
    lappend lines "else"
    lappend lines "let lo = amp" "let c_lo = compression"
    lappend lines "end" "end" ""

    lappend lines "* the drive where the bracket's line crosses $target dB"
    lappend lines "let found_db = 20*log10(lo) + ($target - c_lo)/(c_hi - c_lo)*20*log10(hi/lo)"
    lappend lines "let amp = 10^(found_db/20)"
    set peaks {}
    lappend peaks {*}[greatest vce_peak [hbt_expressions $hbt_pairs]]
    lappend peaks {*}[greatest mos_driven [mos_expressions $mos_pairs]]
    lappend peaks "let {\$state}.vce_peak = vce_peak" "let {\$state}.mos_driven = mos_driven"
    lappend lines {*}[p1db_step $timing $peaks]
    lappend lines "end" ""

    lappend lines "* figures"
    lappend lines "let gain_ss_db = 10*log10(gain_ss)" "print gain_ss_db"
    lappend lines "let settle_worst_pct = 100*settle_worst" "print settle_worst_pct"
    lappend lines "if bracketed eq 0"
    lappend lines "echo op1db_dbm is withheld: no drive up to [expr {$start_dbm + $widen_steps*$widen_db}] dBm compresses the gain by $target dB"
    lappend lines "else"
    lappend lines "if settle_worst gt $settle_tolerance"
    lappend lines "echo op1db_dbm is withheld: the supply current of one step moved by more than [format %g [expr {100*$settle_tolerance}]] % between its last two windows"
    lappend lines "else"
    lappend lines "let compression_db = compression" "print compression_db"
    lappend lines "let ip1db_dbm = 10*log10(amp^2/200/1e-3)" "print ip1db_dbm"
    lappend lines "let op1db_dbm = 10*log10(pout/1e-3)" "print op1db_dbm"
    lappend lines "let vce_peak_v = vce_peak" "print vce_peak_v"
    lappend lines "let mos_vmax_v = mos_rest*(mos_rest ge mos_driven) + mos_driven*(mos_rest lt mos_driven)" "print mos_vmax_v"
    lappend lines "let icc_driven_ma = 1000*icc" "print icc_driven_ma"
    lappend lines "end" "end"
    lappend lines ".endc" ".end"
    return $lines
}

# one two-tone drive: per-tone output and the worse IM3 product, in dBm, as NAME_tone and NAME_im3
proc rocsa::benches::twotone_drive {name dbm} {
    variable twotone_plan
    dict with twotone_plan {}
    lassign [lsort -real $tones] low high
    set gap [expr {$high - $low}]
    set step [exact [expr {$window/$points}]]
    set stop [exact [expr {$settle + $window}]]
    set half [expr {$points/2}]
    set lines [list "let amp = [amplitude $dbm]"]
    lappend lines {*}[drive_lines $tones amp]
    lappend lines "tran $step $stop [exact $settle] $step" "set run = \$curplot"
    lappend lines "linearize v(outp) v(outn) vcc#branch" "set even = \$curplot"
    lappend lines "let t = time" "let n = length(t)" "let index = vector(n)"
    lappend lines "let last = (index ge n - 1 - $points)*(index le n - 2)"
    lappend lines "let second = (index ge n - 1 - $half)*(index le n - 2)"
    lappend lines "let first = (index ge n - 1 - $points)*(index le n - 2 - $half)"
    foreach {tag frequency} [list im_low [expr {$low - $gap}] tone_low $low tone_high $high im_high [expr {$high + $gap}]] {
        lappend lines {*}[fourier_lines ${tag}_p v(outp) $frequency last $points]
        lappend lines {*}[fourier_lines ${tag}_n v(outn) $frequency last $points]
        lappend lines "let $tag = (${tag}_p_re^2 + ${tag}_p_im^2 + ${tag}_n_re^2 + ${tag}_n_im^2)/100"
    }
    lappend lines "let {\$state}.${name}_tone = 10*log10((tone_low + tone_high)/2/1e-3)"
    lappend lines "let {\$state}.${name}_im3 = 10*log10((im_low*(im_low ge im_high) + im_high*(im_low lt im_high))/1e-3)"
    lappend lines "let icc_second = -mean(vcc#branch*second)*n/$half"
    lappend lines "let icc_first = -mean(vcc#branch*first)*n/$half"
    lappend lines "let {\$state}.${name}_settle = abs(icc_second - icc_first)/abs(icc_second)"
    lappend lines "setplot \$state" "destroy \$even" "destroy \$run"
    return $lines
}

proc rocsa::benches::twotone_body {} {
    variable twotone_plan
    dict with twotone_plan {}
    set lines [source_lines $tones]
    lappend lines ".control" "unset units" "setplot new" "set state = \$curplot"
    lappend lines {*}[state_lines {low_tone low_im3 low_settle high_tone high_im3 high_settle}] ""
    lappend lines "* two drives $step_db dB apart, the lower one for the intercept"
    lappend lines {*}[twotone_drive low $low_dbm]
    lappend lines {*}[twotone_drive high [expr {$low_dbm + $step_db}]] ""
    lappend lines "* figures"
    lappend lines "let settle_worst_pct = 100*(low_settle*(low_settle ge high_settle) + high_settle*(low_settle lt high_settle))"
    lappend lines "print settle_worst_pct"
    lappend lines "let tone_dbm = low_tone" "let im3_dbm = low_im3" "print tone_dbm" "print im3_dbm"
    lappend lines "if settle_worst_pct gt [format %g [expr {100*$settle_tolerance}]]"
    lappend lines "echo oip3_dbm is withheld: the supply current moved by more than [format %g [expr {100*$settle_tolerance}]] % between the halves of a window"
    lappend lines "else"
    lappend lines "let oip3_dbm = low_tone + (low_tone - low_im3)/2" "print oip3_dbm"
    lappend lines "let im3_slope = (high_im3 - low_im3)/(high_tone - low_tone)" "print im3_slope"
    lappend lines "end"
    lappend lines ".endc" ".end"
    return $lines
}
