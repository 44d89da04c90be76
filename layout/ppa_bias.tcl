# row order of the PMOS mirror: each group spread evenly over one half, the other half its
# mirror image, odd units in the middle
proc layout::bias_mirror_order {counts} {
    set middle {}
    set half [dict create]
    set placed [dict create]
    set total 0
    dict for {name count} $counts {
        if {$count % 2} {
            lappend middle $name
        }
        dict set half $name [expr {$count / 2}]
        dict set placed $name 0
        incr total [expr {$count / 2}]
    }
    set side {}
    for {set slot 1} {$slot <= $total} {incr slot} {
        set best ""
        set lag -1e9
        dict for {name count} $half {
            set due [expr {double($count) * $slot / $total - [dict get $placed $name]}]
            if {$due > $lag + 1e-9} {
                set lag $due
                set best $name
            }
        }
        dict incr placed $best
        lappend side $best
    }
    return [concat [lreverse $side] $middle $side]
}

# common-centroid grid of HBT units: the smaller groups take the slots nearest the middle,
# in pairs mirrored through it, and an odd unit takes the middle slot
proc layout::bias_centroid {groups rows columns} {
    variable npn_pitch
    lassign $npn_pitch pitch_x pitch_y
    set middle_row [expr {($rows - 1) / 2.0}]
    set middle_column [expr {($columns - 1) / 2.0}]
    set pairs {}
    set centre ""
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set index [expr {$row * $columns + $column}]
            set image [expr {($rows - 1 - $row) * $columns + ($columns - 1 - $column)}]
            set distance [expr {hypot(($row - $middle_row) * $pitch_y, ($column - $middle_column) * $pitch_x)}]
            if {$index == $image} {
                set centre $index
            } elseif {$index < $image} {
                lappend pairs [list $distance $index $image]
            }
        }
    }
    set pairs [lsort -real -index 0 $pairs]
    set grid [lrepeat [expr {$rows * $columns}] ""]
    set loose {}
    foreach {name count} [concat {*}[lsort -integer -stride 2 -index 1 $groups]] {
        if {$count % 2 && $centre ne ""} {
            lset grid $centre $name
            set centre ""
            incr count -1
        }
        while {$count > 0} {
            if {$count == 1 && [llength $loose] > 0} {
                set loose [lassign $loose slot]
                lset grid $slot $name
                break
            }
            if {[llength $pairs] == 0} {
                fail "no room for $name in a $rows x $columns grid"
            }
            set pairs [lassign $pairs pair]
            lassign $pair - first second
            lset grid $first $name
            if {$count == 1} {
                lappend loose $second
                break
            }
            lset grid $second $name
            incr count -2
        }
    }
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend result [lrange $grid [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
    }
    return $result
}

proc layout::bias_vertical {layer x y1 y2 {width 0.5}} {
    set half [expr {$width / 2.0}]
    return [rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2]
}

proc layout::bias_horizontal {layer y x1 x2 {width 0.6}} {
    set half [expr {$width / 2.0}]
    return [rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]
}

# metal4 from y up to a bus of the mirror row
proc layout::bias_riser {buses net x y} {
    variable bias_risers
    lappend bias_risers $net $x
    lassign [dict get $buses $net] y1 y2
    bias_vertical metal4 $x $y [expr {$y2 - 0.05}]
    via metal3 metal4 [expr {$x - 0.25}] [expr {$y1 + 0.1}] [expr {$x + 0.25}] [expr {$y2 - 0.1}]
}

# metal3 at y onto the TopMetal1 plates of a cap bank through a via at x beside it, moved
# along y onto the nearest plate; returns the via's y
proc layout::bias_plate_via {bank l x y} {
    set plate ""
    foreach unit [dict get $bank units] {
        set middle [lindex [centre [dict get $unit top]] 1]
        if {$plate eq "" || abs($middle - $y) < abs($plate - $y)} {
            set plate $middle
        }
    }
    set target [expr {max(min($y, $plate + $l / 2.0 - 1.5), $plate - $l / 2.0 + 1.5)}]
    rect metal3 $x [expr {min($y, $target) - 0.31}] [expr {$x + 0.62}] [expr {max($y, $target) + 0.31}]
    via metal3 metal6 $x [expr {$target - 0.31}] [expr {$x + 0.62}] [expr {$target + 0.31}]
    return $target
}

# HBT terminals, from the emitter centre of the kit cell

# collector strip to metal4 on the right half, which leaves the left half to a wire passing down
proc layout::bias_collector_up {unit} {
    lassign [centre [dict get $unit E]] x y
    return [via metal1 metal4 [expr {$x + 0.2}] [expr {$y + 1.03}] [expr {$x + 0.9}] [expr {$y + 1.23}]]
}

proc layout::bias_base_out {unit} {
    lassign [centre [dict get $unit E]] x y
    rect metal1 [expr {$x - 2.1}] [expr {$y - 1.26}] [expr {$x - 0.9}] [expr {$y - 1.02}]
    rect metal1 [expr {$x - 2.1}] [expr {$y - 1.5}] [expr {$x - 1.4}] [expr {$y - 0.8}]
    return [via metal1 metal4 [expr {$x - 2.0}] [expr {$y - 1.4}] [expr {$x - 1.5}] [expr {$y - 0.9}]]
}

proc layout::bias_emitter_up {unit from to} {
    lassign [centre [dict get $unit E]] x y
    return [via metal2 metal4 [expr {$x + $from}] [expr {$y - 0.6}] [expr {$x + $to}] [expr {$y + 0.55}]]
}

# collector joined to base on metal1, right of the unit
proc layout::bias_diode {unit} {
    lassign [centre [dict get $unit E]] x y
    rect metal1 [expr {$x + 0.9}] [expr {$y + 1.01}] [expr {$x + 1.55}] [expr {$y + 1.25}]
    rect metal1 [expr {$x + 1.25}] [expr {$y - 1.26}] [expr {$x + 1.55}] [expr {$y + 1.25}]
    rect metal1 [expr {$x + 0.9}] [expr {$y - 1.26}] [expr {$x + 1.55}] [expr {$y - 1.02}]
}

# all three terminals shorted on metal1 and run out to the tie ring at x_ring
proc layout::bias_dummy {unit x_ring} {
    lassign [centre [dict get $unit E]] x y
    rect metal1 [expr {$x - 0.35}] [expr {$y + 0.7}] [expr {$x + 0.35}] [expr {$y + 1.1}]
    rect metal1 [expr {$x - 0.35}] [expr {$y - 1.1}] [expr {$x + 0.35}] [expr {$y - 0.7}]
    rect metal1 [expr {min($x, $x_ring)}] [expr {$y + 1.01}] [expr {max($x, $x_ring)}] [expr {$y + 1.25}]
}

# emitter of the upper unit straight down to the collector of the unit below
proc layout::bias_stacked {upper lower} {
    lassign [centre [dict get $upper E]] x y_upper
    lassign [centre [dict get $lower E]] - y_lower
    via metal1 metal2 [expr {$x - 0.5}] [expr {$y_lower + 1.03}] [expr {$x + 0.5}] [expr {$y_lower + 1.23}]
    rect metal2 [expr {$x - 0.3}] [expr {$y_lower + 1.03}] [expr {$x + 0.3}] [expr {$y_upper - 0.7}]
}

# NMOS sinks in two rows inside a ptap ring from x1 y1. The mirror order reads the same both
# ways, so its two halves are each other reversed and every group's centroid is the block's middle.
proc layout::bias_sinks {x1 y1} {
    set w [dict get $sizing::nmos w]
    set l [dict get $sizing::nmos l]
    set counts [dict create mn0 $sizing::sink_diode_units mn1 $sizing::buffer_sink_units \
                    mn2 $sizing::cascode_sink_units]
    set drains {mn0 ng mn1 vb1 mn2 t}
    set order [bias_mirror_order $counts]
    set columns [expr {[llength $order] / 2}]
    if {[llength $order] % 2 || $columns < 3} {
        fail "[llength $order] nmos sink units do not fold into two rows of three or more"
    }
    set unit [set layout::pins([nmos_cell $w $l 1])]
    lassign [dict get $unit outline] - unit_x1 unit_y1 unit_x2 unit_y2
    lassign [dict get $unit D0] - - strip_bottom - strip_top
    lassign [dict get $unit S] - - source_y1 - source_y2
    lassign [dict get $unit G] - - gate_y1 - gate_y2
    set buses {t {-2.3 -1.6} vb1 {-1.2 -0.5} ng {-0.1 0.6}}
    if {$strip_bottom > -2.35 || $strip_top < 0.65} {
        fail "nmos sinks of w = $w are too short for the buses across them"
    }

    # places and ring
    set pitch [expr {$unit_x2 - $unit_x1 + 0.22}]
    set first_x [expr {$x1 + 1.0 - $unit_x1}]
    set last_x [expr {$first_x + ($columns - 1) * $pitch}]
    set first_y [expr {$y1 + 1.0 - $unit_y1}]
    set rows [list $first_y [expr {$first_y + $unit_y2 - $unit_y1 + 0.4}]]
    set gate_x [expr {$last_x + $unit_x2 + 0.65}]
    set risers [dict create ng $gate_x vb1 [expr {$first_x + $pitch}] t [expr {$first_x + 2 * $pitch}]]
    set x2 [expr {$gate_x + 1.35}]
    set y2 [expr {[lindex $rows end] + $unit_y2 + 1.0}]
    tap_ring ptap $x1 $y1 $x2 $y2 0.5

    set index 0
    foreach y $rows {
        foreach name [lrange $order $index [expr {$index + $columns - 1}]] {
            set pins [nmos ${name}_$index [expr {$first_x + ($index % $columns) * $pitch}] $y $w $l 1]
            lassign [dict get $pins D0] - a1 - a2 -
            lassign [dict get $buses [dict get $drains $name]] b1 b2
            via metal2 metal3 $a1 [expr {$y + $b1 + 0.1}] $a2 [expr {$y + $b2 - 0.1}]
            incr index
        }

        # sources to the ring on the left, gates to the ng riser on the right
        set left [expr {$first_x + $unit_x1}]
        set right [expr {$last_x + $unit_x2}]
        rect metal2 [expr {$x1 + 0.1}] [expr {$y + $source_y1}] $right [expr {$y + $source_y2}]
        via metal1 metal2 [expr {$x1 + 0.1}] [expr {$y + $source_y1}] [expr {$x1 + 0.4}] [expr {$y + $source_y2}]
        rect metal1 $left [expr {$y + $gate_y1}] $gate_x [expr {$y + $gate_y2}]
        via metal1 metal4 [expr {$gate_x - 0.25}] [expr {$y + $gate_y1 - 0.1}] \
            [expr {$gate_x + 0.25}] [expr {$y + $gate_y2 + 0.1}]
        dict for {net span} $buses {
            lassign $span b1 b2
            set end [expr {$net eq "ng" ? $gate_x + 0.25 : $right}]
            rect metal3 $left [expr {$y + $b1}] $end [expr {$y + $b2}]
            set x [dict get $risers $net]
            via metal3 metal4 [expr {$x - 0.25}] [expr {$y + $b1 + 0.1}] [expr {$x + 0.25}] [expr {$y + $b2 - 0.1}]
        }
    }

    # risers start at the lower row's buses and are drawn up to the channel with it
    set channel {}
    dict for {net x} $risers {
        lappend channel [list $net $x [expr {$first_y + [lindex [dict get $buses $net] 0]}]]
    }
    return [dict create outline [list outline $x1 $y1 $x2 $y2] channel $channel]
}

proc layout::bias_draw {} {
    variable bias_risers {}
    set nets [dict create]
    set edge 0.1
    set ring 1.0
    set ring_middle [expr {$edge + $ring / 2.0}]
    set x0 3.0
    lassign $layout::npn_pitch pitch_x pitch_y
    if {$sizing::level_shift_units != 1} {
        fail "ppa_bias is drawn for one level-shift unit in each branch"
    }

    # height from the caps
    set crep [dict get $sizing::replica_cap]
    set cvb1 [dict get $sizing::input_bias_cap]
    set cvb2 [dict get $sizing::cascode_bias_cap]
    set crep_columns [expr {int(ceil(sqrt([dict get $crep units])))}]
    set crep_rows [expr {int(ceil(double([dict get $crep units]) / $crep_columns))}]
    set cvb1_rows [dict get $cvb1 units]
    set cap_bottom [expr {$edge + $ring + 1.5}]
    set crep_height [expr {$crep_rows * ([dict get $crep l] + 2.1) - 2.1 + 1.2}]
    set cvb1_height [expr {$cvb1_rows * ([dict get $cvb1 l] + 2.1) - 2.1 + 1.2}]
    set height [snap [expr {$cap_bottom + max($crep_height, $cvb1_height, 63.0) + 1.5 + $ring + $edge}]]

    # PMOS mirror row
    set w [dict get $sizing::mirror w]
    set l [dict get $sizing::mirror l]
    set counts [dict create mp1 1 mp2 $sizing::core_mirror_units \
                    mp3 $sizing::replica_mirror_units mp4 $sizing::cascode_mirror_units \
                    mp5 $sizing::sink_leg_units]
    set drains {mp1 pg mp2 ya mp3 x mp4 vb2 mp5 nd}
    set order [list dummy {*}[bias_mirror_order $counts] dummy]
    set mos [set layout::pins([pmos_cell $w $l 1])]
    lassign [dict get $mos outline] - mos_x1 mos_y1 mos_x2 -
    lassign [dict get $mos S] - - - - source_top
    lassign [dict get $mos D0] - - strip_bottom - strip_top
    set mos_pitch [expr {$mos_x2 - $mos_x1 - 0.4}]
    set mos_x [expr {$x0 + 1.15 - $mos_x1}]
    set mos_y [expr {$height - $edge - $ring - 0.81 - ($source_top + 1.915)}]
    set ntap_bottom [expr {$mos_y + $mos_y1 - 1.225}]
    set ntap_top [expr {$mos_y + $source_top + 1.915}]
    set ntap_right [expr {$mos_x + ([llength $order] - 1) * $mos_pitch + $mos_x2 + 1.15}]
    tap_ring ntap $x0 $ntap_bottom $ntap_right $ntap_top 0.6

    # metal3 buses across the row, each strip taken up where its net crosses
    if {$strip_bottom > -4.0 || $strip_top < 4.5} {
        fail "mirror devices of w = $w are too short for the buses across them"
    }
    set buses [dict create]
    foreach {net y1 y2} {vcc 3.2 4.4 pg 1.8 2.6 ya 0.4 1.2 x -1.0 -0.2 vb2 -2.4 -1.6 nd -3.8 -3.0} {
        dict set buses $net [list [expr {$mos_y + $y1}] [expr {$mos_y + $y2}]]
    }
    set devices {}
    set index 0
    foreach name $order {
        set pins [pmos m$index [expr {$mos_x + $index * $mos_pitch}] $mos_y $w $l 1]
        lappend devices $pins
        set drain [expr {$name eq "dummy" ? "vcc" : [dict get $drains $name]}]
        foreach {strip net} [list D0 $drain S1 vcc] {
            lassign [dict get $pins $strip] - x1 - x2 -
            lassign [dict get $buses $net] y1 y2
            via metal2 metal3 $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}]
        }
        incr index
    }
    lassign [dict get $buses vcc] y1 y2
    foreach x [list [expr {$x0 + 0.3}] [expr {$ntap_right - 0.3}]] {
        via metal1 metal3 [expr {$x - 0.25}] [expr {$y1 + 0.1}] [expr {$x + 0.25}] [expr {$y2 - 0.1}]
    }

    # gates, with the dummies' gates on the ring
    lassign [dict get [lindex $devices 1] G] - gate_left gate_bottom - gate_top
    lassign [dict get [lindex $devices end-1] G] - - - gate_right -
    rect metal1 $gate_left $gate_bottom $gate_right $gate_top
    foreach pins [list [lindex $devices 0] [lindex $devices end]] {
        lassign [centre [dict get $pins G]] x -
        rect metal1 [expr {$x - 0.3}] $gate_bottom [expr {$x + 0.3}] [expr {$ntap_top - 0.3}]
    }

    # HBT branches under the mirror: level shifts, replica, follower and shunt
    set replica $sizing::replica_units
    set upper_y [expr {$ntap_bottom - 0.31 - 1.5 - 3.78}]
    set branches [npn_array qm [expr {$x0 + 3.35}] [expr {$upper_y - $pitch_y}] [expr {$replica + 3}] 2 {}]
    set branch_tie [npn_tie $branches]
    set lower [dict get [lindex $branches 0] units]
    set upper [dict get [lindex $branches 1] units]
    lassign [dict get [lindex $branches 0] outline] - - branch_bottom branch_right -
    set column_x [lmap unit $lower {lindex [centre [dict get $unit E]] 0}]
    set channel {}

    # qd1 over qd2
    set qd1 [lindex $upper 0]
    set qd2 [lindex $lower 0]
    bias_diode $qd1
    bias_diode $qd2
    lassign [bias_collector_up $qd1] - x1 y1 x2 -
    bias_riser $buses pg [expr {($x1 + $x2) / 2}] $y1
    lassign [bias_base_out $qd2] - x1 y1 x2 -
    bias_riser $buses ya [expr {($x1 + $x2) / 2}] $y1
    lassign [bias_emitter_up $qd1 -0.85 -0.3] - x1 y1 x2 -
    lappend channel [list xb [expr {($x1 + $x2) / 2}] [expr {$y1 + 0.1}]]
    lassign [bias_emitter_up $qd2 0.3 0.85] - x1 y1 x2 -
    lappend channel [list nb [expr {($x1 + $x2) / 2}] [expr {$y1 + 0.1}]]

    # replica: cascodes over input units, whose bases and collectors are joined
    for {set index 1} {$index <= $replica} {incr index} {
        set cascode [lindex $upper $index]
        lassign [bias_collector_up $cascode] - x1 y1 x2 -
        bias_riser $buses x [expr {($x1 + $x2) / 2}] $y1
        lassign [bias_base_out $cascode] - x1 y1 x2 -
        bias_riser $buses vb2 [expr {($x1 + $x2) / 2}] $y1
        bias_stacked $cascode [lindex $lower $index]
    }
    set first [lindex $lower 1]
    set last [lindex $lower $replica]
    lassign [dict get $first B] - x1 y1 - y2
    lassign [dict get $last B] - - - x2 -
    rect metal1 $x1 $y1 $x2 $y2
    lassign [centre [dict get $first E]] x1 y
    lassign [centre [dict get $last E]] x2 -
    dict set nets y [rect metal2 $x1 [expr {$y + 2.8}] $x2 [expr {$y + 3.2}]]
    lassign [bias_base_out $first] - x1 y1 x2 -
    set rrb_x [expr {($x1 + $x2) / 2}]
    set rrb_top $y1

    # follower qh under its diode qdh, shunt qs under qds
    set qdh [lindex $upper $replica+1]
    set qh [lindex $lower $replica+1]
    set qds [lindex $upper $replica+2]
    set qs [lindex $lower $replica+2]
    foreach {diode unit net between} [list $qdh $qh vcc hc $qds $qs vb2 sc] {
        bias_diode $diode
        lassign [bias_collector_up $diode] - x1 y1 x2 -
        bias_riser $buses $net [expr {($x1 + $x2) / 2}] $y1
        dict set nets $between [bias_stacked $diode $unit]
    }
    lassign [bias_base_out $qh] - x1 y1 x2 -
    bias_riser $buses x [expr {($x1 + $x2) / 2}] $y1
    lassign [bias_emitter_up $qh -0.3 0.3] - x1 y1 x2 -
    lappend channel [list vb1 [expr {($x1 + $x2) / 2}] [expr {$y1 + 0.1}]]
    lassign [bias_base_out $qs] - x1 y1 x2 -
    lappend channel [list t [expr {($x1 + $x2) / 2}] [expr {$y1 + 0.1}]]
    lassign [bias_emitter_up $qs -0.3 0.3] - x1 y1 x2 -
    lappend channel [list gnd [expr {($x1 + $x2) / 2}] [expr {$y1 + 0.1}]]

    # delta-VBE array: qb round qa, dummies at the row ends
    set groups [list qa $sizing::core_small_units qb $sizing::core_large_units]
    set collector {qa nb qb xb}
    set emitter {qa gnd qb r1}
    set total [tcl::mathop::+ {*}[dict values $groups]]
    set rows [expr {min(3, $total)}]
    set active [expr {int(ceil(double($total) / $rows))}]
    set odd 0
    foreach {- count} $groups {
        incr odd [expr {$count % 2}]
    }
    if {$active % 2 != $odd % 2} {
        incr active
    }
    set grid [bias_centroid $groups $rows $active]
    set slots {}
    foreach {name -} $groups {
        set net [dict get $collector $name]
        if {$net ne "nb" && $net ni $slots} {
            lappend slots $net
        }
    }
    if {[llength $slots] > 4} {
        fail "more collector nets than tracks in the delta-VBE array"
    }
    set array_y [expr {$cap_bottom + 3.33}]
    set array [npn_array qn [expr {$x0 + 3.35}] $array_y [expr {$active + 2}] $rows {}]
    set array_tie [npn_tie $array]
    lassign [dict get [lindex $array 0] outline] - array_left - array_right -
    set join_x [dict create \
        xb [expr {[lindex $column_x 0] + 2.15}] \
        r1 [expr {$array_right - 2.1}] \
        gnd [expr {$array_right - 0.9}]]
    set track_right [expr {max($array_right - 0.3, [tcl::mathfunc::max {*}[dict values $join_x]] + 0.3)}]

    # rows: collector tracks above the units, r1 and gnd over the emitters
    set tracks [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        set line [dict get [lindex $array $row] units]
        set y [expr {$array_y + $row * $pitch_y}]
        dict set tracks $row r1 [expr {$y + 0.47}]
        dict set tracks $row gnd [expr {$y - 0.48}]
        set names [list "" {*}[lindex $grid $row] ""]
        set first_column [lsearch -not $names ""]
        set last_column [lindex [lsearch -all -not $names ""] end]
        if {"" in [lrange $names $first_column $last_column]} {
            fail "spare slot inside row $row of the delta-VBE array"
        }
        for {set column 0} {$column < $first_column} {incr column} {
            bias_dummy [lindex $line $column] [expr {$array_left + 0.45}]
        }
        for {set column [expr {$last_column + 1}]} {$column < $active + 2} {incr column} {
            bias_dummy [lindex $line $column] [expr {$array_right - 0.45}]
        }
        for {set column $first_column} {$column <= $last_column} {incr column} {
            set unit [lindex $line $column]
            set x [lindex [centre [dict get $unit E]] 0]
            set name [lindex $names $column]
            set net [dict get $collector $name]
            if {$net eq "nb"} {
                bias_diode $unit
            } else {
                set slot [expr {$y + 1.85 + 0.9 * [lsearch $slots $net]}]
                dict set tracks $row $net $slot
                via metal1 metal2 [expr {$x - 0.6}] [expr {$y + 1.03}] [expr {$x + 0.6}] [expr {$y + 1.23}]
                rect metal2 [expr {$x - 0.6}] [expr {$y + 1.03}] [expr {$x + 1.4}] [expr {$y + 1.23}]
                rect metal2 [expr {$x + 1.0}] [expr {$y + 1.03}] [expr {$x + 1.4}] [expr {$slot + 0.25}]
                via metal2 metal3 [expr {$x + 1.0}] [expr {$slot - 0.2}] [expr {$x + 1.4}] [expr {$slot + 0.2}]
            }
            set track [dict get $tracks $row [dict get $emitter $name]]
            via metal2 metal3 [expr {$x - 0.6}] [expr {$track - 0.2}] [expr {$x + 0.6}] [expr {$track + 0.2}]
        }
        dict for {net track} [dict get $tracks $row] {
            if {$net eq "gnd"} {
                bias_horizontal metal3 $track [expr {$edge + 0.1}] $track_right
                via metal1 metal3 [expr {$edge + 0.15}] [expr {$track - 0.25}] [expr {$edge + $ring - 0.15}] [expr {$track + 0.25}]
            } else {
                bias_horizontal metal3 $track [expr {$array_left + 0.3}] $track_right [expr {$net eq "r1" ? 0.6 : 0.5}]
            }
        }
        lassign [dict get [lindex $line $first_column] B] - x1 y1 - y2
        lassign [dict get [lindex $line $last_column] B] - - - x2 -
        rect metal1 $x1 $y1 $x2 $y2
    }
    set array_top [expr {$array_y + ($rows - 1) * $pitch_y + 1.85 + 0.9 * ([llength $slots] - 1) + 0.25}]

    # channel above the array: a metal3 track for each net, metal4 onto it from above and below
    set channel_nets {ng nb t xb vb1 gnd}
    set channel_y [dict create]
    set index 0
    foreach net $channel_nets {
        dict set channel_y $net [expr {$array_top + 1.8 + 1.1 * $index}]
        incr index
    }

    # collector nets of the rows joined over the array
    foreach net $slots {
        set x [dict get $join_x $net]
        set low ""
        for {set row 0} {$row < $rows} {incr row} {
            if {[dict exists $tracks $row $net]} {
                set y [dict get $tracks $row $net]
                via metal3 metal4 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
                if {$low eq ""} {
                    set low $y
                }
            }
        }
        lappend channel [list $net $x [expr {$low - 0.25}]]
    }

    # base lines on metal2 through the array, up to the nb track
    set base_x [expr {$x0 + 3.35 + 2 * $pitch_x + 2.9}]
    set y [dict get $channel_y nb]
    bias_vertical metal2 $base_x [expr {$array_y - 1.26}] [expr {$y + 0.2}] 0.4
    for {set row 0} {$row < $rows} {incr row} {
        set base_y [expr {$array_y + $row * $pitch_y}]
        via metal1 metal2 [expr {$base_x - 0.2}] [expr {$base_y - 1.24}] [expr {$base_x + 0.2}] [expr {$base_y - 1.04}]
    }
    via metal2 metal3 [expr {$base_x - 0.2}] [expr {$y - 0.2}] [expr {$base_x + 0.2}] [expr {$y + 0.2}]

    # r1 right of the array, one folded body with both heads at the bottom
    set reference [dict get $sizing::reference]
    set room [expr {$ntap_bottom - 0.81 - $cap_bottom}]
    set fingers 2
    while {[snake_height [dict get $reference w] [dict get $reference l] $fingers] > $room} {
        incr fingers 2
    }
    set cell [snake_cell [dict get $reference kind] [dict get $reference w] [dict get $reference l] $fingers]
    lassign [dict get [set layout::pins($cell)] outline] - ox1 oy1 - -
    set r1 [resistor_snake [dict get $reference kind] r1 [expr {$array_right + 0.6 - $ox1}] \
                [expr {$cap_bottom - $oy1}] [dict get $reference w] [dict get $reference l] $fingers]

    # the qb emitter tracks run on to a wide column that stands on r1's head
    lassign [dict get $r1 P] - x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    via metal2 metal4 $x1 $y1 $x2 $y2
    dict set nets r1 [bias_vertical metal4 $x $y1 [expr {[dict get $tracks [expr {$rows - 1}] r1] + 0.3}] 1.6]
    for {set row 0} {$row < $rows} {incr row} {
        set y [dict get $tracks $row r1]
        bias_horizontal metal3 $y [expr {$track_right - 0.3}] [expr {$x + 0.8}]
        via metal3 metal4 [expr {$x - 0.7}] [expr {$y - 0.2}] [expr {$x + 0.7}] [expr {$y + 0.2}]
    }

    # Kelvin return: r1's low end goes on Metal5 to the ground track right over each qa emitter,
    # so that no other current of the cell flows between it and qa. The taps reach along the
    # track as far as the Metal4 columns over the array allow.
    lassign [dict get $r1 M] - x1 y1 x2 y2
    via metal2 metal5 $x1 $y1 $x2 $y2
    set return_right $x2
    set return_top $y2
    for {set row 0} {$row < $rows} {incr row} {
        set line [dict get [lindex $array $row] units]
        set y [dict get $tracks $row gnd]
        foreach column [lsearch -all [lindex $grid $row] qa] {
            set x [lindex [centre [dict get [lindex $line $column+1] E]] 0]
            set left [expr {$x - 1.2}]
            set right [expr {$x + 1.2}]
            foreach other [dict values [dict remove $join_x r1]] {
                if {$other < $x} {
                    set left [expr {max($left, $other + 0.6)}]
                } else {
                    set right [expr {min($right, $other - 0.6)}]
                }
            }
            via metal3 metal4 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
            via metal4 metal5 $left [expr {$y - 0.5}] $right [expr {$y + 0.5}]
            bias_horizontal metal5 $y $left $return_right 2.0
            set return_top [expr {max($return_top, $y + 1.0)}]
        }
    }
    rect metal5 [expr {$return_right - 2.0}] $y1 $return_right $return_top

    # ground tracks of the array down to the ring at the right
    set x [dict get $join_x gnd]
    bias_vertical metal4 $x [expr {$edge + 0.15}] [expr {[dict get $tracks [expr {$rows - 1}] gnd] + 0.25}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [dict get $tracks $row gnd]
        via metal3 metal4 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    }
    via metal1 metal4 [expr {$x - 0.25}] [expr {$ring_middle - 0.3}] [expr {$x + 0.25}] [expr {$ring_middle + 0.3}]

    # replica emitter resistors and base resistor under the branches
    set degeneration [dict get $sizing::degeneration]
    set cell [resistor_cell [dict get $degeneration kind] [dict get $degeneration w] [dict get $degeneration l]]
    set resistor_y [expr {$branch_bottom - 0.73 - [lindex [dict get [set layout::pins($cell)] outline] 4]}]

    # The replica's emitter resistors return on a Metal5 bar that is the cell's ground pin, so that
    # no other current of the cell flows in their ground. The bar starts 0.45 um above the top track
    # of the channel.
    set bar_y1 [expr {[dict get $channel_y gnd] + 0.75}]
    set bar_y2 $bar_y1
    set bar_x2 0
    for {set index 1} {$index <= $replica} {incr index} {
        set input [lindex $lower $index]
        set x [lindex $column_x $index]
        set pins [resistor [dict get $degeneration kind] rrdeg_$index $x $resistor_y \
                      [dict get $degeneration w] [dict get $degeneration l]]
        lassign [dict get $pins P] - - y1 - y2
        rect metal2 [expr {$x - 0.6}] $y1 [expr {$x + 0.6}] $y2
        via metal2 metal4 [expr {$x - 0.6}] [expr {$y1 + 0.02}] [expr {$x + 0.6}] [expr {$y2 - 0.02}]
        lassign [bias_emitter_up $input -0.3 0.3] - - emitter_bottom - -
        # a metal2 strap from the emitter straight onto the resistor head, as in the driver, with
        # the via stack to metal4 beside it, so that the replica's emitter wiring matches the
        # input units'
        lassign [centre [dict get $input E]] - emitter_y
        dict set nets qr_e$index [rect metal2 [expr {$x - 0.4}] $y2 [expr {$x + 0.4}] $emitter_y]
        bias_vertical metal4 $x $y1 [expr {$emitter_bottom + 0.1}] 1.0
        # the low end is strapped down on Metal2 as in the driver, and taken up to the ground bar
        # on Metal5 below the pad
        lassign [dict get $pins M] - - y1 - y2
        rect metal2 [expr {$x - 0.43}] $bar_y1 [expr {$x + 0.43}] $y2
        via metal2 metal5 [expr {$x - 0.43}] [expr {$bar_y1 + 0.1}] [expr {$x + 0.43}] [expr {$y1 - 0.1}]
        set bar_x2 [expr {$x + 1.0}]
        set bar_y2 [expr {max($bar_y2, $y2 + 0.5, $branch_bottom)}]
    }
    set base [dict get $sizing::replica_base]
    set pins [resistor [dict get $base kind] rrb $rrb_x $resistor_y [dict get $base w] [dict get $base l] 180]
    lassign [dict get $pins M] - - y1 - y2
    via metal2 metal4 [expr {$rrb_x - 0.2}] [expr {$y1 + 0.02}] [expr {$rrb_x + 0.2}] [expr {$y2 - 0.02}]
    dict set nets vb1r [bias_vertical metal4 $rrb_x $y1 [expr {$rrb_top + 0.1}]]
    lassign [dict get $pins P] - - y1 - y2
    via metal2 metal4 [expr {$rrb_x - 0.2}] [expr {$y1 + 0.02}] [expr {$rrb_x + 0.2}] [expr {$y2 - 0.02}]
    lappend channel [list vb1 $rrb_x $y2]

    # r2 and rstart right of the branches, their low ends right under their tracks
    set drop [dict get $sizing::cascode_drop]
    set cell [resistor_cell [dict get $drop kind] [dict get $drop w] [dict get $drop l]]
    lassign [dict get [set layout::pins($cell)] M] - - m1 - m2
    lassign [dict get [set layout::pins($cell)] outline] - ox1 - ox2 -
    set x [expr {$branch_right + 0.65 - $ox1}]
    set y [dict get $channel_y t]
    set r2 [resistor [dict get $drop kind] r2 $x [expr {$y - ($m1 + $m2) / 2}] [dict get $drop w] [dict get $drop l]]
    lassign [dict get $r2 M] - - y1 - y2
    via metal2 metal3 [expr {$x - 0.2}] [expr {$y1 + 0.02}] [expr {$x + 0.2}] [expr {$y2 - 0.02}]
    lappend channel [list t $x $y]
    lassign [dict get $r2 P] - - y1 - y2
    via metal2 metal4 [expr {$x - 0.2}] [expr {$y1 + 0.02}] [expr {$x + 0.2}] [expr {$y2 - 0.02}]
    bias_riser $buses vb2 $x $y1
    set r2_right [expr {$x + $ox2}]

    set startup [dict get $sizing::startup]
    set pieces 5
    set cell [resistor_cell [dict get $startup kind] [dict get $startup w] \
                  [expr {double([dict get $startup l]) / $pieces}]]
    lassign [dict get [set layout::pins($cell)] M] - - m1 - m2
    lassign [dict get [set layout::pins($cell)] outline] - ox1 - - -
    set y [dict get $channel_y nb]
    set rstart [resistor_chain [dict get $startup kind] rstart [expr {$r2_right + 0.6 - $ox1}] \
                    [expr {$y - ($m1 + $m2) / 2}] [dict get $startup w] [dict get $startup l] $pieces]
    if {[lindex [dict get $rstart outline] 4] > $ntap_bottom - 0.81} {
        fail "rstart of [dict get $startup l] um in $pieces pieces runs into the mirror row"
    }
    lassign [dict get $rstart M] - x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    via metal2 metal3 [expr {$x - 0.2}] [expr {$y1 + 0.02}] [expr {$x + 0.2}] [expr {$y2 - 0.02}]
    lappend channel [list nb $x $y]
    lassign [dict get $rstart P] - x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    via metal2 metal4 [expr {$x - 0.2}] [expr {$y1 + 0.02}] [expr {$x + 0.2}] [expr {$y2 - 0.02}]
    bias_riser $buses vcc $x $y1

    # qd3 between rstart and r1 at the height of the upper branch row, rnd under it
    lassign [dict get $rstart outline] - - - rstart_right -
    lassign [dict get $r1 outline] - r1_left - r1_right -
    set x [expr {($rstart_right + $r1_left) / 2.0}]
    if {$r1_left - $rstart_right < 7.7} {
        fail "no room for qd3 between rstart and r1"
    }
    set leg [npn_array qd3 $x $upper_y 1 1 {}]
    set leg_tie [npn_tie $leg]
    set qd3 [lindex [dict get [lindex $leg 0] units] 0]
    bias_diode $qd3
    lassign [bias_collector_up $qd3] - x1 y1 x2 -
    bias_riser $buses nd [expr {($x1 + $x2) / 2}] $y1
    lassign [bias_emitter_up $qd3 -0.3 0.3] - - emitter_bottom - -
    set drop [dict get $sizing::sink_drop]
    set cell [resistor_cell [dict get $drop kind] [dict get $drop w] [dict get $drop l]]
    set y [expr {[lindex [dict get [lindex $leg 0] outline] 2] - 0.73 - [lindex [dict get [set layout::pins($cell)] outline] 4]}]
    set rnd [resistor [dict get $drop kind] rnd $x $y [dict get $drop w] [dict get $drop l]]
    lassign [dict get $rnd P] - - y1 - y2
    via metal2 metal4 [expr {$x - 0.2}] [expr {$y1 + 0.02}] [expr {$x + 0.2}] [expr {$y2 - 0.02}]
    dict set nets ne [bias_vertical metal4 $x $y1 [expr {$emitter_bottom + 0.1}]]
    lassign [dict get $rnd M] - - y1 - y2
    via metal2 metal4 [expr {$x - 0.2}] [expr {$y1 + 0.02}] [expr {$x + 0.2}] [expr {$y2 - 0.02}]
    lappend channel [list ng $x $y2]

    # the tie ring of qd3 reaches ground through the channel, as nothing else near it is at gnd
    lassign [dict get $leg_tie bottom] - - y1 - y2
    set x [expr {$x - 2.0}]
    via metal1 metal4 [expr {$x - 0.25}] [expr {$y1 + 0.1}] [expr {$x + 0.25}] [expr {$y2 - 0.1}]
    lappend channel [list gnd $x [expr {$y1 + 0.1}]]

    # nmos sinks right of r1, their ring strapped to the cell ring below
    set sinks [bias_sinks [expr {$r1_right + 0.6}] [expr {$edge + $ring + 0.5}]]
    lassign [dict get $sinks outline] - x1 y1 sinks_right -
    rect metal1 [expr {$x1 + 0.5}] $ring_middle [expr {$x1 + 1.1}] [expr {$y1 + 0.25}]
    lappend channel {*}[dict get $sinks channel]

    # cvb2 above the channel right of r1, its bottom plate down onto the gnd track
    set cvb2_w [dict get $cvb2 w]
    set cvb2_l [dict get $cvb2 l]
    set x [expr {$r1_right + 1.6 + $cvb2_w / 2.0}]
    set y [dict get $channel_y gnd]
    set cap [cmim cvb2 $x [expr {$y + 1.9 + $cvb2_l / 2.0}] $cvb2_w $cvb2_l]
    lassign [dict get $cap bottom] - - cap_bottom_edge cap_right cap_top_edge
    rect metal5 [expr {$x - 1.0}] [expr {$y - 0.4}] [expr {$x + 1.0}] [expr {$cap_bottom_edge + 0.1}]
    via metal3 metal5 [expr {$x - 0.8}] [expr {$y - 0.25}] [expr {$x + 0.8}] [expr {$y + 0.25}]
    lappend channel [list gnd $x $y]
    via metal4 metal6 [expr {$x - 0.31}] [expr {$cap_top_edge + 0.58}] [expr {$x + 0.31}] [expr {$cap_top_edge + 1.2}]
    rect metal6 [expr {$x - 0.82}] [expr {$cap_top_edge - 1.2}] [expr {$x + 0.82}] [expr {$cap_top_edge + 1.52}]
    bias_riser $buses vb2 $x [expr {$cap_top_edge + 0.6}]

    # cvb1 and crep right of the devices
    set cvb1_w [dict get $cvb1 w]
    set cvb1_left [expr {max($ntap_right, $sinks_right, $cap_right) + 0.9}]
    set cvb1_right [expr {$cvb1_left + $cvb1_w + 1.2}]
    set cvb1_bank [cmim_bank cvb1 [expr {$cvb1_left + 0.6 + $cvb1_w / 2.0}] [expr {$cap_bottom + 0.6 + [dict get $cvb1 l] / 2.0}] \
        $cvb1_w [dict get $cvb1 l] 1 $cvb1_rows]
    rect metal5 [expr {$cvb1_left + 2.0}] [expr {$edge + 0.1}] [expr {$cvb1_right - 2.0}] [expr {$cap_bottom + 0.1}]
    via metal1 metal5 [expr {$cvb1_left + 2.1}] [expr {$edge + 0.15}] [expr {$cvb1_right - 2.1}] [expr {$edge + $ring - 0.15}]

    set crep_w [dict get $crep w]
    set crep_left [expr {$cvb1_right + 2.6}]
    set crep_right [expr {$crep_left + $crep_columns * ($crep_w + 2.1) - 2.1 + 1.2}]
    set crep_bank [cmim_bank crep [expr {$crep_left + 0.6 + $crep_w / 2.0}] [expr {$cap_bottom + 0.6 + [dict get $crep l] / 2.0}] \
        $crep_w [dict get $crep l] $crep_columns $crep_rows]

    # rz from the bottom plate of crep to the ring
    set zero [dict get $sizing::replica_zero]
    set cell [resistor_cell [dict get $zero kind] [dict get $zero w] [dict get $zero l]]
    lassign [dict get [set layout::pins($cell)] outline] - ox1 oy1 ox2 -
    set x [expr {$crep_right + 0.8 - $ox1}]
    set rz [resistor [dict get $zero kind] rz $x [expr {$cap_bottom - $oy1}] [dict get $zero w] [dict get $zero l]]
    lassign [dict get $rz P] - x1 y1 x2 y2
    via metal2 metal5 [expr {$x1 + 0.1}] [expr {$y1 + 0.02}] [expr {$x2 - 0.1}] [expr {$y2 - 0.02}]
    rect metal5 [expr {$crep_right - 0.5}] [expr {$y1 - 0.2}] $x2 [expr {$y2 + 0.2}]
    lassign [dict get $rz M] - - - - y2
    rect metal2 [expr {$x - 0.5}] [expr {$edge + 0.15}] [expr {$x + 0.5}] $y2
    via metal1 metal2 [expr {$x - 0.4}] [expr {$ring_middle - 0.3}] [expr {$x + 0.4}] [expr {$ring_middle + 0.3}]
    set width [snap [expr {$x + $ox2 + 0.6 + $ring + $edge}]]

    # x runs under cvb1 into the gap, then onto the nearest top plate of crep on TopMetal1
    lassign [dict get $buses x] y1 y2
    set via_x [expr {$cvb1_right + 1.3}]
    dict set nets x [rect metal3 [expr {$x0 + 1.2}] $y1 [expr {$via_x + 0.62}] $y2]
    set y [bias_plate_via $crep_bank [dict get $crep l] $via_x [expr {($y1 + $y2) / 2}]]
    rect metal6 [expr {$via_x - 0.32}] [expr {$y - 0.82}] [expr {$crep_left + 1.5}] [expr {$y + 0.82}]

    foreach net {vcc pg ya vb2 nd} {
        lassign [dict get $buses $net] y1 y2
        set left [expr {$net in {vcc vb2} ? 0.8 : $x0 + 1.2}]
        set right [expr {$ntap_right - 0.3}]
        foreach {riser x} $bias_risers {
            if {$riser eq $net} {
                set right [expr {max($right, $x + 0.3)}]
            }
        }
        set bus [rect metal3 $left $y1 $right $y2]
        if {$net in {pg ya nd}} {
            dict set nets $net $bus
        }
    }

    # gate line taken out over the source bar next to mp1, clear of the risers, and down to the pg bus
    set middle [lsearch $order mp1]
    set candidates {}
    foreach index [lsearch -all -not $order dummy] {
        lappend candidates [list [expr {abs($index - $middle)}] $index]
    }
    foreach candidate [lsort -integer -index 0 $candidates] {
        set gate_x [lindex [centre [dict get [lindex $devices [lindex $candidate 1]] G]] 0]
        set clear 1
        foreach {- x} $bias_risers {
            if {abs($gate_x - $x) < 1.0} {
                set clear 0
            }
        }
        if {$clear} {
            break
        }
    }
    set gate_y [expr {$mos_y + $source_top}]
    rect metal1 [expr {$gate_x - 0.35}] $gate_bottom [expr {$gate_x + 0.35}] [expr {$gate_y + 1.065}]
    via metal1 metal4 [expr {$gate_x - 0.3}] [expr {$gate_y + 0.365}] [expr {$gate_x + 0.3}] [expr {$gate_y + 0.915}]
    lassign [dict get $buses pg] y1 y2
    bias_vertical metal4 $gate_x [expr {$y1 + 0.1}] [expr {$gate_y + 0.9}]
    via metal3 metal4 [expr {$gate_x - 0.25}] [expr {$y1 + 0.1}] [expr {$gate_x + 0.25}] [expr {$y2 - 0.1}]

    # channel: wires onto the tracks, then the tracks
    set reach [dict create gnd [list [expr {$edge + 0.1}]] vb1 [list 0.8 [expr {$cvb1_left - 0.58}]]]
    foreach item $channel {
        lassign $item net x y
        set track [dict get $channel_y $net]
        if {abs($y - $track) > 0.01} {
            bias_vertical metal4 $x [expr {min($y, $track)}] [expr {max($y, $track)}]
            via metal3 metal4 [expr {$x - 0.25}] [expr {$track - 0.25}] [expr {$x + 0.25}] [expr {$track + 0.25}]
        }
        dict lappend reach $net [expr {$x - 0.3}] [expr {$x + 0.3}]
    }
    foreach net $channel_nets {
        set ends [dict get $reach $net]
        set track [bias_horizontal metal3 [dict get $channel_y $net] [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
        if {$net in {ng nb t xb}} {
            dict set nets $net $track
        }
    }
    set y [dict get $channel_y gnd]
    via metal1 metal3 [expr {$edge + 0.15}] [expr {$y - 0.25}] [expr {$edge + $ring - 0.15}] [expr {$y + 0.25}]
    set y [bias_plate_via $cvb1_bank [dict get $cvb1 l] [expr {$cvb1_left - 1.2}] [dict get $channel_y vb1]]
    rect metal6 [expr {$cvb1_left - 1.52}] [expr {$y - 0.82}] [expr {$cvb1_left + 1.5}] [expr {$y + 0.82}]

    # cell ring, tied to the rings of both HBT blocks
    tap_ring ptap $edge $edge [expr {$width - $edge}] [expr {$height - $edge}] $ring
    foreach tie [list $array_tie $branch_tie] {
        lassign [dict get $tie left] - x1 y1 x2 -
        set y [expr {$y1 + 3.0}]
        rect metal1 $ring_middle [expr {$y - 0.3}] [expr {($x1 + $x2) / 2}] [expr {$y + 0.3}]
    }

    # ground bar onto the ring and the channel's ground track at the left edge
    rect metal5 0 $bar_y1 $bar_x2 $bar_y2
    via metal1 metal5 [expr {$edge + 0.15}] [expr {$bar_y1 + 0.1}] [expr {$edge + $ring - 0.15}] [expr {$bar_y2 - 0.1}]
    set y [dict get $channel_y gnd]
    rect metal3 1.6 [expr {$y - 0.3}] 3.0 [expr {$bar_y2 - 0.1}]
    via metal3 metal5 1.6 [expr {$bar_y1 + 0.1}] 3.0 [expr {$bar_y2 - 0.1}]

    # pins on metal5 at the left edge
    set ports [dict create]
    foreach net {vcc vb2} {
        lassign [dict get $buses $net] y1 y2
        set y [expr {($y1 + $y2) / 2}]
        via metal3 metal5 0.9 [expr {$y1 + 0.1}] 2.9 [expr {$y2 - 0.1}]
        dict set ports $net [label $net [rect metal5 0 [expr {$y - 1.0}] 3.0 [expr {$y + 1.0}]]]
    }
    set y [dict get $channel_y vb1]
    via metal3 metal5 0.9 [expr {$y - 0.25}] 2.1 [expr {$y + 0.25}]
    dict set ports vb1 [label vb1 [rect metal5 0 [expr {$y - 1.0}] 3.0 [expr {$y + 1.0}]]]
    dict set ports gnd [label gnd [list metal5 0 $bar_y1 3.0 $bar_y2]]
    dict set ports outline [list outline 0 0 $width $height]
    dict set ports nets $nets
    return $ports
}

layout::begin ppa_bias
set layout::cell_ports(ppa_bias) [layout::bias_draw]
