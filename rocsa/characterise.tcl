namespace eval rocsa::characterise {
    variable vce_list {0.5 0.75 1.0 1.2 1.5}
    variable nx_list {1 4}

    # collector current density in mA/um^2, 20 points a decade from 0.1 to 79.4
    variable density_start 0.1
    variable density_per_decade 20
    variable density_points 59

    # each point's collector current is matched within this fraction, in at most this many
    # operating points
    variable match 1e-3
    variable steps 60

    # a point whose base current would exceed its collector current over this is saturated
    variable beta_floor 5

    # fT is |h21| times this frequency
    variable spot 10e9

    # the fT check point, where junction charging sets fT and the quasi-static estimate holds
    variable check {corner typical vce 1.2 nx 1 density 1.0}
    variable check_band {0.8 1.25}

    # the peak of the larger device may move this much in density and in fT from Nx = 1
    variable scaling_limits {0.05 0.02}

    variable columns {
        corner vce_v nx jc_ma_um2 ic_ma vbe_v beta gm_ms cbe_ff ccb_ff ccs_ff ft_ghz ft_qs_ghz dt_k
    }
    variable peak_columns {corner vce_v nx jc_ma_um2 ic_ma_per_emitter ft_ghz}

    variable table characterisation/npn13g2.tsv
    variable peak_table characterisation/npn13g2_peak.tsv
    variable figure doc/figures/npn13g2.svg
}

# emitter area of one npn13G2 emitter in um^2, from the kit's model defaults
proc rocsa::characterise::emitter_area {} {
    set path [rocsa::kit_file libs.tech ngspice models sg13g2_hbt_mod.lib]
    set text [rocsa::read_text $path]
    if {![regexp -nocase {\.subckt\s+npn13G2\s[^\n]*\n(?:\+[^\n]*\n|\.param[^\n]*\n)*} $text block]
        || ![regexp -nocase {\mle\s*=\s*(\S+)} $block -> length]
        || ![regexp -nocase {\mwe\s*=\s*(\S+)} $block -> width]
        || ![rocsa::decimal $length] || ![rocsa::decimal $width]} {
        rocsa::fail "$path: no le and we defaults for npn13G2"
    }
    return [expr {$length * $width * 1e12}]
}

proc rocsa::characterise::densities {} {
    variable density_start
    variable density_per_decade
    variable density_points
    set values {}
    for {set k 0} {$k < $density_points} {incr k} {
        lappend values [format %.6g [expr {$density_start * 10 ** (double($k) / $density_per_decade)}]]
    }
    return $values
}

proc rocsa::characterise::hbt_library {corner} {
    return [lsearch -inline -glob [rocsa::corner_libs $corner] {.lib cornerHBT.lib *}]
}

# deck text

proc rocsa::characterise::deck {corner vce nx area} {
    variable spot
    variable match
    variable steps
    variable beta_floor
    set name [dict get $corner name]
    set current_per_density [expr {$area * $nx * 1e-3}]
    set lines [list "* npn13G2 characterisation, $name, VCE $vce V, Nx $nx"]
    lappend lines "* written by rocsa characterise; rerun it rather than editing this deck"
    lappend lines [hbt_library $corner] ".temp [dict get $corner temp]"
    lappend lines {* some slow_hot points need more than the default 100 Newton steps for their operating point}
    lappend lines ".option itl1=1000" ""
    lappend lines "xq c b 0 0 npn13G2 Nx=$nx"
    lappend lines "vcollector c 0 dc $vce ac 0" "ibase 0 b dc 1n ac 1" ""
    lappend lines ".control"

    # the base current of each point is found by secant steps on log Ic against log Ib over
    # repeated operating points; the sweep ends where the device saturates (the base current
    # runs away) or where the current does not settle within the count of steps
    set previous ""
    set k 0
    foreach density [densities] {
        set target [format %.6e [expr {$density * $current_per_density}]]
        if {$previous eq ""} {
            lappend lines "set guess = [format %.6e [expr {$target / 300.0}]]"
        } else {
            lappend lines "let next = \$guess * [format %.6g [expr {$density / $previous}]]" "set guess = \"\$&next\""
        }
        lappend lines "set matched = 0" "set why = unsettled" "set last_base = 0" "set last_collector = 0"
        lappend lines "let step = 0" "while step < $steps"
        lappend lines "  alter ibase dc = \$guess" "  op"
        lappend lines "  let collector = -i(vcollector)"
        lappend lines "  let ratio = $target / collector"
        lappend lines "  if abs(ratio - 1) lt $match" "    set matched = 1" "    break" "  end"
        lappend lines "  let slope = 1"
        lappend lines "  if \$last_base gt 0" "    let slope = ln(collector / \$last_collector) / ln(\$guess / \$last_base)" "  end"
        lappend lines "  if slope gt 20" "    let slope = 20" "  end"
        lappend lines "  if not (slope ge 0.05)" "    let slope = 0.05" "  end"
        lappend lines "  let change = exp(ln(ratio) / slope)"
        lappend lines "  if change gt 10" "    let change = 10" "  end"
        lappend lines "  if change lt 0.1" "    let change = 0.1" "  end"
        lappend lines "  set last_base = \$guess" "  set last_collector = \"\$&collector\""
        lappend lines "  let next = \$guess * change" "  set guess = \"\$&next\""
        lappend lines "  if next gt [format %.6e [expr {$target / $beta_floor}]]" "    set why = saturated" "    break" "  end"
        lappend lines "  destroy all" "  let step = step + 1" "end"
        lappend lines "if \$matched = 0" "  echo end $k \$why" "  quit 0" "end"
        foreach {vector expression} {
            ic -i(vcollector) vbe v(b) ib @ibase[dc]
            gm @q.xq.qnpn13g2[gm] cbe @q.xq.qnpn13g2[cbe] cbex @q.xq.qnpn13g2[cbex]
            cbc @q.xq.qnpn13g2[cbc] cbcx @q.xq.qnpn13g2[cbcx] cbep @q.xq.qnpn13g2[cbep]
            cbcp @q.xq.qnpn13g2[cbcp] cbeo @xq:npn13g2_nx_vbic[cbeo] cbco @xq:npn13g2_nx_vbic[cbco]
            dt v(xq.t)
        } {
            lappend lines "let $vector = $expression"
        }
        lappend lines "echo point $k \$&ic \$&vbe \$&ib \$&gm \$&cbe \$&cbex \$&cbc \$&cbcx \$&cbep \$&cbcp \$&cbeo \$&cbco \$&dt"
        lappend lines "ac lin 1 $spot $spot"
        lappend lines "let h21 = mag(vcollector#branch)"
        lappend lines "echo h21 $k \$&h21"
        lappend lines "destroy all" ""
        set previous $density
        incr k
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# one run's output as table rows; the sweep may end early, with its reason
proc rocsa::characterise::rows {output corner vce nx area origin} {
    variable spot
    set expected [llength [densities]]
    set points [dict create]
    set gains [dict create]
    set end ""
    foreach line [split $output \n] {
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 0]
        if {$kind ni {point h21 end}} {
            continue
        }
        if {$end ne ""} {
            rocsa::fail "$origin: '$line' after the end of the sweep"
        }
        set values [lrange $words 1 end]
        set count [dict get {point 14 h21 2 end 2} $kind]
        if {[llength $values] != $count} {
            rocsa::fail "$origin: garbled line '$line'"
        }
        if {$kind eq "end"} {
            if {[lindex $values 1] ni {saturated unsettled}} {
                rocsa::fail "$origin: garbled line '$line'"
            }
            set values [lrange $values 0 0]
            set reason [lindex $words 2]
        }
        foreach value $values {
            if {![rocsa::decimal $value]} {
                rocsa::fail "$origin: '$value' is not a number in '$line'"
            }
        }
        set k [lindex $values 0]
        if {![regexp {^[0-9]+$} $k]} {
            rocsa::fail "$origin: garbled line '$line'"
        }
        switch -- $kind {
            point {dict set points $k [lrange $values 1 end]}
            h21 {dict set gains $k [lindex $values 1]}
            end {set end $k}
        }
    }
    if {$end eq "0"} {
        rocsa::fail "$origin: the sweep ends before its first point"
    }
    set measured [expr {$end eq "" ? $expected : $end}]
    if {[dict size $points] != $measured || [dict size $gains] != $measured} {
        rocsa::fail "$origin: [dict size $points] operating points and [dict size $gains] gains, expected $measured of each"
    }

    set pi [expr {acos(-1)}]
    set rows {}
    for {set k 0} {$k < $measured} {incr k} {
        if {![dict exists $points $k] || ![dict exists $gains $k]} {
            rocsa::fail "$origin: point $k is missing"
        }
        lassign [dict get $points $k] ic vbe ib gm cbe cbex cbc cbcx cbep cbcp cbeo cbco dt
        if {!($ic > 0 && $ib > 0 && $gm > 0)} {
            rocsa::fail "$origin: point $k has no forward operation (ic $ic, ib $ib, gm $gm)"
        }
        set input [expr {$cbe + $cbex + $cbeo}]
        set feedback [expr {$cbc + $cbcx + $cbep + $cbco}]
        lappend rows [dict create \
            corner [dict get $corner name] \
            vce_v $vce \
            nx $nx \
            jc_ma_um2 [format %.5g [expr {$ic * 1e3 / ($area * $nx)}]] \
            ic_ma [format %.5g [expr {$ic * 1e3}]] \
            vbe_v [format %.5f $vbe] \
            beta [format %.4g [expr {$ic / $ib}]] \
            gm_ms [format %.5g [expr {$gm * 1e3}]] \
            cbe_ff [format %.5g [expr {$input * 1e15}]] \
            ccb_ff [format %.5g [expr {$feedback * 1e15}]] \
            ccs_ff [format %.5g [expr {$cbcp * 1e15}]] \
            ft_ghz [format %.5g [expr {[dict get $gains $k] * $spot / 1e9}]] \
            ft_qs_ghz [format %.5g [expr {$gm / (2 * $pi * ($input + $feedback)) / 1e9}]] \
            dt_k [format %.3f $dt]]
    }
    set stop ""
    if {$end ne ""} {
        set stop [list [lindex [densities] $end] $reason]
    }
    return [dict create rows $rows stop $stop]
}

# table file

proc rocsa::characterise::format_table {rows columns header} {
    set lines $header
    lappend lines [join $columns \t]
    foreach row $rows {
        lappend lines [join [lmap column $columns {dict get $row $column}] \t]
    }
    lappend lines "# rows [llength $rows]"
    return [join $lines \n]\n
}

# the rows of a table file; columns beyond the known ones are kept, a missing one fails
proc rocsa::characterise::read_table {path {required ""}} {
    variable columns
    if {$required eq ""} {
        set required $columns
    }
    set text [rocsa::read_text $path]
    set header ""
    set rows {}
    set trailer ""
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {$trailer ne ""} {
            rocsa::fail "$path:$number: text after the closing row count"
        }
        if {[regexp {^# rows ([0-9]+)$} $line -> trailer]} {
            continue
        }
        if {[string match #* $line]} {
            continue
        }
        set fields [split $line \t]
        if {$header eq ""} {
            set header $fields
            foreach column $required {
                if {$column ni $header} {
                    rocsa::fail "$path: no column '$column'"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            rocsa::fail "$path:$number: [llength $fields] fields, the header has [llength $header]"
        }
        set row [dict create]
        foreach column $header value $fields {
            if {$column ne "corner" && ![rocsa::decimal $value]} {
                rocsa::fail "$path:$number: $column '$value' is not a number"
            }
            dict set row $column $value
        }
        lappend rows $row
    }
    if {$header eq ""} {
        rocsa::fail "$path: no header line"
    }
    if {$trailer eq ""} {
        rocsa::fail "$path: no closing row count, so the table may be cut short"
    }
    if {$trailer != [llength $rows]} {
        rocsa::fail "$path: [llength $rows] rows, the closing line counts $trailer"
    }
    if {[llength $rows] == 0} {
        rocsa::fail "$path: no rows"
    }
    return $rows
}

# peak-fT pick

# density and fT of the highest fT, refined by a parabola in log density through its neighbours
proc rocsa::characterise::pick {densities fts {origin "table"}} {
    if {[llength $densities] != [llength $fts] || [llength $densities] < 3} {
        rocsa::fail "$origin: a pick needs three or more points"
    }
    set order [lsort -real -indices $densities]
    set x [lmap k $order {
        set density [lindex $densities $k]
        if {!($density > 0)} {
            rocsa::fail "$origin: density $density is not positive"
        }
        expr {log10($density)}
    }]
    set y [lmap k $order {lindex $fts $k}]
    for {set k 1} {$k < [llength $x]} {incr k} {
        if {[lindex $x $k] == [lindex $x $k-1]} {
            rocsa::fail "$origin: density [lindex $densities [lindex $order $k]] appears twice"
        }
    }

    set best 0
    for {set k 1} {$k < [llength $y]} {incr k} {
        if {[lindex $y $k] > [lindex $y $best]} {
            set best $k
        }
    }
    if {$best == 0 || $best == [llength $y] - 1} {
        set density [lindex $densities [lindex $order $best]]
        rocsa::fail "$origin: the highest fT lies at the end of the sweep ($density mA/um^2), so the peak is not bracketed"
    }

    # the parabola through the highest point and its neighbours, which opens downward because
    # the middle point is the highest
    lassign [lrange $x $best-1 $best+1] x0 x1 x2
    lassign [lrange $y $best-1 $best+1] y0 y1 y2
    set a [expr {(($y2 - $y1) / ($x2 - $x1) - ($y1 - $y0) / ($x1 - $x0)) / ($x2 - $x0)}]
    set b [expr {($y1 - $y0) / ($x1 - $x0) - $a * ($x1 + $x0)}]
    set c [expr {$y1 - $a * $x1 * $x1 - $b * $x1}]
    set vertex [expr {-$b / (2 * $a)}]
    return [list [expr {10 ** $vertex}] [expr {$a * $vertex * $vertex + $b * $vertex + $c}]]
}

# one pick per corner, VCE and Nx, in table order
proc rocsa::characterise::peaks {rows area {origin "table"}} {
    set groups [dict create]
    foreach row $rows {
        set key [list [dict get $row corner] [dict get $row vce_v] [dict get $row nx]]
        dict lappend groups $key $row
    }
    set result {}
    dict for {key members} $groups {
        lassign $key corner vce nx
        set densities [lmap row $members {dict get $row jc_ma_um2}]
        set fts [lmap row $members {dict get $row ft_ghz}]
        lassign [pick $densities $fts "$origin, $corner at VCE $vce V, Nx $nx"] density ft
        lappend result [dict create corner $corner vce_v $vce nx $nx \
            jc_ma_um2 [format %.4g $density] \
            ic_ma_per_emitter [format %.4g [expr {$density * $area}]] \
            ft_ghz [format %.4g $ft]]
    }
    return $result
}

# fT check

# |h21| f against gm / 2 pi (Cbe + Ccb) at the check point; returns the row and the ratio
proc rocsa::characterise::ft_check {rows} {
    variable check
    variable check_band
    set chosen ""
    set distance Inf
    foreach row $rows {
        if {[dict get $row corner] ne [dict get $check corner]
            || [dict get $row vce_v] != [dict get $check vce]
            || [dict get $row nx] != [dict get $check nx]} {
            continue
        }
        set away [expr {abs(log([dict get $row jc_ma_um2] / [dict get $check density]))}]
        if {$away < $distance} {
            set distance $away
            set chosen $row
        }
    }
    if {$chosen eq ""} {
        rocsa::fail "no row for the fT check ([dict get $check corner], VCE [dict get $check vce] V, Nx [dict get $check nx])"
    }
    set ratio [expr {[dict get $chosen ft_qs_ghz] / [dict get $chosen ft_ghz]}]
    lassign $check_band low high
    if {!($ratio >= $low && $ratio <= $high)} {
        rocsa::fail [format "fT check at %s mA/um^2: |h21| f gives %s GHz and gm / 2 pi (Cbe + Ccb) %s GHz, a ratio of %.3f outside %s to %s" \
            [dict get $chosen jc_ma_um2] [dict get $chosen ft_ghz] [dict get $chosen ft_qs_ghz] $ratio $low $high]
    }
    return [list $chosen $ratio]
}

# figure

proc rocsa::characterise::plot {rows path} {
    if {[auto_execok gnuplot] eq ""} {
        rocsa::fail "gnuplot is not on the PATH"
    }
    set folder [rocsa::path build characterisation plot]
    file mkdir $folder
    set series {}
    foreach corner {typical slow_hot fast_cold} {
        set data [file join $folder plot_$corner.dat]
        set lines {}
        foreach row $rows {
            if {[dict get $row corner] eq $corner && [dict get $row vce_v] == 1.2 && [dict get $row nx] == 1} {
                lappend lines "[dict get $row jc_ma_um2] [dict get $row ft_ghz] [dict get $row gm_ms]"
            }
        }
        if {[llength $lines] == 0} {
            continue
        }
        rocsa::write_text $data [join $lines \n]\n
        lappend series $corner $data
    }
    if {[llength $series] == 0} {
        rocsa::fail "no rows at VCE 1.2 V and Nx 1 to plot"
    }
    set plots {}
    set colours {typical #1b6ca8 slow_hot #c0392b fast_cold #27864a}
    foreach {corner data} $series {
        set colour [dict get $colours $corner]
        lappend plots "'$data' using 1:2 axes x1y1 with lines lw 2 lc rgb '$colour' title 'fT $corner'"
        lappend plots "'$data' using 1:3 axes x1y2 with lines lw 2 dt 2 lc rgb '$colour' title 'gm $corner'"
    }
    set script [join [list \
        "set terminal svg size 800,520 dynamic font 'sans,12'" \
        "set output '$path'" \
        "set title 'npn13G2, Nx = 1, VCE = 1.2 V (written by rocsa characterise)'" \
        "set logscale x" \
        "set logscale y2" \
        "set xrange \[0.1:100\]" \
        "set termoption noenhanced" \
        "set xlabel 'collector current density (mA/um^2)'" \
        "set ylabel 'fT from |h21| f at 10 GHz (GHz)'" \
        "set y2label 'gm (mS)'" \
        "set ytics nomirror" \
        "set y2tics" \
        "set grid" \
        "set key top left" \
        "plot [join $plots {, }]"] \n]
    set script_path [file join $folder plot.gp]
    rocsa::write_text $script_path $script\n
    file mkdir [file dirname $path]
    if {[catch {exec gnuplot $script_path 2>@1} message]} {
        rocsa::fail "gnuplot failed on $script_path: $message"
    }
    return $path
}

# runs

# table rows of every corner, VCE and Nx given, from one run each spread over the workers
proc rocsa::characterise::sweep {corners vce_list nx_list prefix area} {
    set jobs {}
    set runs {}
    foreach corner $corners {
        foreach vce $vce_list {
            foreach nx $nx_list {
                set folder [rocsa::run_folder ${prefix}_[dict get $corner name]_vce${vce}_nx$nx]
                rocsa::write_text [file join $folder npn.spice] [deck $corner $vce $nx $area]
                lappend jobs [list $folder npn.spice]
                lappend runs [list $folder $corner $vce $nx]
            }
        }
    }
    puts "characterise: [llength $jobs] runs of [llength [densities]] points on [rocsa::workers] workers"
    rocsa::run_pool $jobs rocsa::characterise::progress

    set rows {}
    foreach run $runs {
        lassign $run folder corner vce nx
        set output [rocsa::read_text [file join $folder run.log]]
        set result [rows $output $corner $vce $nx $area $folder]
        lappend rows {*}[dict get $result rows]
        if {[dict get $result stop] ne ""} {
            set last [lindex [dict get $result rows] end]
            lassign [dict get $result stop] density reason
            set reason [dict get {saturated "is saturated" unsettled "does not settle"} $reason]
            puts [format "characterise: %s at VCE %s V, Nx %s %s at %s mA/um^2, so the sweep ends at %s (self-heating %s K)" \
                [dict get $corner name] $vce $nx $reason $density [dict get $last jc_ma_um2] [dict get $last dt_k]]
        }
    }
    return $rows
}

# per-emitter scaling: the greatest relative change of peak density and peak fT between the
# smallest and largest Nx at each corner and VCE
proc rocsa::characterise::scaling {peaks} {
    variable scaling_limits
    set groups [dict create]
    foreach peak $peaks {
        dict set groups [list [dict get $peak corner] [dict get $peak vce_v]] [dict get $peak nx] $peak
    }
    set density_change 0.0
    set ft_change 0.0
    dict for {key members} $groups {
        set counts [lsort -integer [dict keys $members]]
        if {[llength $counts] < 2} {
            rocsa::fail "no second Nx at [join $key {, VCE }] V to check the per-emitter scaling"
        }
        set small [dict get $members [lindex $counts 0]]
        set large [dict get $members [lindex $counts end]]
        set density_change [expr {max($density_change, abs([dict get $large jc_ma_um2] / [dict get $small jc_ma_um2] - 1))}]
        set ft_change [expr {max($ft_change, abs([dict get $large ft_ghz] / [dict get $small ft_ghz] - 1))}]
    }
    lassign $scaling_limits density_limit ft_limit
    if {$density_change > $density_limit || $ft_change > $ft_limit} {
        rocsa::fail [format "per-emitter scaling fails: peak density moves by %.1f %% (at most %.1f %%) and peak fT by %.2f %% (at most %.2f %%) between Nx values" \
            [expr {100 * $density_change}] [expr {100 * $density_limit}] [expr {100 * $ft_change}] [expr {100 * $ft_limit}]]
    }
    return [list $density_change $ft_change]
}

# command

proc rocsa::characterise::header {command} {
    return [list \
        "# npn13G2 against collector current density, written by rocsa characterise" \
        "# rerun with: $command" \
        "# fT is |h21| f at 10 GHz with the collector shorted; ft_qs is gm / 2 pi (Cbe + Ccb)" \
        "# gm is the intrinsic transconductance; Cbe, Ccb and Ccs include the extrinsic and overlap parts" \
        "# dt is the self-heating rise of the device"]
}

proc rocsa::characterise::progress {done total folder} {
    puts "characterise: $done of $total runs ([file tail $folder])"
    flush stdout
}

proc rocsa::characterise::main {args} {
    variable columns
    variable peak_columns
    variable vce_list
    variable nx_list
    variable table
    variable peak_table
    variable figure
    set names {}
    set out ""
    while {[llength $args] > 0} {
        set args [lassign $args option]
        switch -- $option {
            --corner {
                lappend names [rocsa::option_value args --corner "a name"]
            }
            --out {
                set out [rocsa::option_value args --out "a folder"]
            }
            default {
                rocsa::fail "unknown option '$option' (usage: rocsa characterise ?--corner NAME ...? ?--out FOLDER?)"
            }
        }
    }
    set limits [rocsa::limits::locked]
    if {[llength $names] == 0} {
        set corners [rocsa::limits::corners $limits]
    } else {
        set corners [lmap name $names {rocsa::limits::corner $limits $name}]
    }

    # a part of the corners never replaces the committed table
    if {$out eq "" && [llength $names] == 0} {
        set destinations [dict create table [rocsa::path $table] peaks [rocsa::path $peak_table] figure [rocsa::path $figure]]
    } else {
        if {$out eq ""} {
            set out [rocsa::path build characterisation]
        }
        set out [file normalize $out]
        set destinations [dict create]
        foreach {key name} [list table $table peaks $peak_table figure $figure] {
            dict set destinations $key [file join $out [file tail $name]]
        }
    }
    set command "tclsh bin/rocsa characterise"
    foreach name $names {
        append command " --corner $name"
    }

    set area [emitter_area]
    set rows [sweep $corners $vce_list $nx_list characterise $area]

    # every check runs before anything is written
    set peaks [peaks $rows $area [dict get $destinations table]]
    set scaling [scaling $peaks]
    set names [lmap corner $corners {dict get $corner name}]
    if {"typical" in $names} {
        lassign [ft_check $rows] checked ratio
    }

    set header [header $command]
    puts "wrote [rocsa::write_text [dict get $destinations table] [format_table $rows $columns $header]]"
    puts "wrote [rocsa::write_text [dict get $destinations peaks] [format_table $peaks $peak_columns $header]]"
    puts "wrote [plot $rows [dict get $destinations figure]]"

    puts [format "%-10s %6s %3s %12s %14s %9s" corner "VCE V" Nx "Jc mA/um^2" "Ic mA/emitter" "fT GHz"]
    foreach peak $peaks {
        puts [format "%-10s %6s %3s %12s %14s %9s" {*}[lmap column {corner vce_v nx jc_ma_um2 ic_ma_per_emitter ft_ghz} {dict get $peak $column}]]
    }
    lassign $scaling density_change ft_change
    puts [format "per-emitter scaling: the peak of Nx %s lies within %.1f %% in density and %.2f %% in fT of Nx %s" \
        [lindex $nx_list end] [expr {100 * $density_change}] [expr {100 * $ft_change}] [lindex $nx_list 0]]
    if {"typical" in $names} {
        puts [format "fT check at typical, VCE 1.2 V, Nx 1, %s mA/um^2: |h21| f %s GHz, gm / 2 pi (Cbe + Ccb) %s GHz, ratio %.3f" \
            [dict get $checked jc_ma_um2] [dict get $checked ft_ghz] [dict get $checked ft_qs_ghz] $ratio]
    }
}

rocsa::command characterise rocsa::characterise::main "sweep npn13G2 over current density, write characterisation/"
