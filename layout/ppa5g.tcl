namespace eval layout {
    # rows of an array face each other across a channel, centre to centre
    variable driver_row_spacing 8.2
    variable driver_bus_width 1.8
    variable driver_ring_width 1.0
    # The ptap rings stand 0.4 um off the unit outlines. A ring 0.05 um off leaves its pSD 0.02 um
    # from the units' pSD, which fails pSD.b where an outline corner meets the ring.
    variable driver_ring_gap 0.4
    # least unit rsil centre from its row: EXTBlock 0.31 um off the unit's pSD, GatPoly 0.9 um off TRANS
    variable driver_resistor_offset 6.3
    # TopMetal1 as wide as the pad of a stack, so that no notch is left beside it (TM1.b)
    variable driver_top_width 2.84
    # outer edge of the Metal2 strap on the cascode bases, from the row's centre
    variable driver_base_strap 2.2
    # height of the vcc bus over the loads
    variable driver_vcc_height 6.0
}

# half of each unit in a row, the upper row reading ABBA from the left with A = p
# and the lower row its complement
proc layout::driver_pattern {count upper} {
    set halves {}
    for {set index 0} {$index < $count} {incr index} {
        set first [expr {$index % 4 == 0 || $index % 4 == 3}]
        lappend halves [expr {$first == $upper ? "p" : "n"}]
    }
    return $halves
}

proc layout::driver_columns {count} {
    variable npn_pitch
    set pitch [lindex $npn_pitch 0]
    set xs {}
    for {set index 0} {$index < $count} {incr index} {
        lappend xs [snap [expr {($index - ($count - 1) / 2.0) * $pitch}]]
    }
    return $xs
}

# columns of a row of units with half the dummies at each end:
# count, index of the first unit, column centres, first and last unit's centre
proc layout::driver_array {units dummies} {
    set count [expr {$units + $dummies}]
    set left [expr {$dummies / 2}]
    set xs [driver_columns $count]
    return [list $count $left $xs [lindex $xs $left] [lindex $xs [expr {$left + $units - 1}]]]
}

# One row of units named q<prefix>_<half>_<number> in the row's pattern, with a dummy in each
# column outside the units, tied to the ring at ring_x1. Returns {unit half number x side} per
# unit; the numbers go on from the counters in the caller's variable.
proc layout::driver_row {prefix row xs left units row_y orient ring_x1 counters_name} {
    upvar 1 $counters_name counters
    set halves [driver_pattern $units [expr {$row eq "upper"}]]
    set placed {}
    for {set column 0} {$column < [llength $xs]} {incr column} {
        set x [lindex $xs $column]
        set side [driver_side $x]
        set index [expr {$column - $left}]
        if {$index < 0 || $index >= $units} {
            driver_dummy qdum_${prefix}_${row}_$column $x $row_y $orient [expr {$side * ($ring_x1 + 0.5)}]
            continue
        }
        set half [lindex $halves $index]
        dict incr counters $half
        set number [dict get $counters $half]
        set unit [npn q${prefix}_${half}_$number $x $row_y $orient]
        lappend placed [list $unit $half $number $x $side]
    }
    return $placed
}

# outward direction of a column, -1 on the left of the axis
proc layout::driver_side {x} {
    return [expr {$x < 0 ? -1 : 1}]
}

# x1 x2 of a strip from centre + side * near to centre + side * far
proc layout::driver_strip {x side near far} {
    set a [expr {$x + $side * $near}]
    set b [expr {$x + $side * $far}]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

# edge of a pin that faces the centre of its row
proc layout::driver_facing {pin row_y} {
    lassign $pin - - y1 - y2
    return [expr {abs($y1 - $row_y) < abs($y2 - $row_y) ? $y1 : $y2}]
}

proc layout::driver_half_size {cell} {
    variable pins
    return [lindex [dict get $pins($cell) outline] 3]
}

# columns and rows of a capacitor bank, as square as the unit count allows
proc layout::driver_grid {units} {
    set columns [expr {int(ceil(sqrt($units)))}]
    while {$units % $columns != 0} {
        incr columns
    }
    return [list $columns [expr {$units / $columns}]]
}

proc layout::driver_stack {bottom top x y {size 2.2}} {
    set half [expr {$size / 2.0}]
    return [via $bottom $top [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# unit with its terminals shorted on Metal1, tied outwards to the ring
proc layout::driver_dummy {name x y orient ring_x} {
    set unit [npn $name $x $y $orient]
    lassign [span [list [dict get $unit C] [dict get $unit B]]] - - y1 - y2
    rect metal1 [expr {$x - 0.975}] $y1 [expr {$x + 0.975}] $y2
    rect metal1 $x [expr {$y - 0.5}] $ring_x [expr {$y + 0.5}]
    return $unit
}

# Metal1 stub from the collector strip across the channel to a bus, Via1 at the bus
proc layout::driver_collector {unit row_y x1 x2 bus} {
    lassign $bus - - b1 - b2
    set start [driver_facing [dict get $unit C] $row_y]
    if {$start < $b1} {
        set near [expr {$b1 + 0.15}]
        set far [expr {$b2 - 0.15}]
    } else {
        set near [expr {$b2 - 0.15}]
        set far [expr {$b1 + 0.15}]
    }
    rect metal1 $x1 $start $x2 $far
    via metal1 metal2 $x1 $near $x2 $far
}

# The input units sit in two rows around the mid_p and mid_n channel, with the ptap ring's outer
# bottom edge at y_bottom. Outside each row lie the base buses, then the unit resistors, then a
# ground bus over the ring side.
proc layout::driver_inputs {y_bottom} {
    variable driver_row_spacing
    variable driver_bus_width
    variable driver_ring_width
    variable driver_ring_gap
    variable driver_resistor_offset
    set units $sizing::input_units
    lassign [driver_array $units $sizing::input_dummies] - left xs first_x last_x

    set degeneration $sizing::degeneration
    set kind [dict get $degeneration kind]
    set resistor_w [dict get $degeneration w]
    set resistor_l [dict get $degeneration l]
    set cell [resistor_cell $kind $resistor_w $resistor_l]
    lassign [dict get $layout::pins($cell) outline] - - - - resistor_top
    lassign [dict get $layout::pins($cell) P] - - pad_low - pad_high

    # a longer unit resistor moves out, so that its EXTBlock keeps 0.31 um from the units' pSD
    set offset [snap [expr {max($driver_resistor_offset, 3.33 + 0.31 + $resistor_top + 0.05)}]]

    set ground_near [expr {$offset + $resistor_top + 0.2}]
    set ground_far [expr {$ground_near + 2.4}]
    set y_middle [expr {$y_bottom + $ground_far + $driver_row_spacing / 2.0}]
    set ring_x1 [expr {[lindex $xs end] + 3.35 + $driver_ring_gap}]
    set ring_x2 [expr {$ring_x1 + $driver_ring_width}]

    # channel buses, mid_p below mid_n
    set mid(p) [rect metal2 [expr {$first_x - 1.0}] [expr {$y_middle - 0.3 - $driver_bus_width}] \
                    [expr {$last_x + 1.0}] [expr {$y_middle - 0.3}]]
    set mid(n) [rect metal2 [expr {$first_x - 1.0}] [expr {$y_middle + 0.3}] \
                    [expr {$last_x + 1.0}] [expr {$y_middle + 0.3 + $driver_bus_width}]]
    set result [dict create xs $xs mid_p $mid(p) mid_n $mid(n)]

    set counters [dict create p 0 n 0]
    foreach row {lower upper} out {-1 1} orient {0 v} near_half {p n} {
        set row_y [expr {$y_middle + $out * $driver_row_spacing / 2.0}]

        # base buses, this row's near_half closest, each leaving the ring on its own side
        set far_half [expr {$near_half eq "p" ? "n" : "p"}]
        set base_y($near_half) [expr {$row_y + $out * 2.6}]
        set base_y($far_half) [expr {$row_y + $out * 4.4}]
        foreach half {p n} sign {-1 1} {
            set y $base_y($half)
            set x_inner [expr {$sign < 0 ? $last_x + 1.0 : $first_x - 1.0}]
            dict set result base_${row}_$half [rect metal3 [expr {$sign * ($ring_x2 + 2.6)}] [expr {$y - 0.6}] \
                                                   $x_inner [expr {$y + 0.6}]]
        }

        set ground_y1 [expr {$row_y + $out * $ground_near}]
        set ground_y2 [expr {$row_y + $out * $ground_far}]

        foreach placed [driver_row in $row $xs $left $units $row_y $orient $ring_x1 counters] {
            lassign $placed unit half number x side

            # collector stubs: the lower row's on the outer part of the strip, the upper row's on the inner part
            set stub_side [expr {$row eq "lower" ? $side : -$side}]
            driver_collector $unit $row_y {*}[driver_strip $x $stub_side 0.325 0.925] $mid($half)

            # base stub on the outer side
            lassign [driver_strip $x $side 0.475 0.975] x1 x2
            set y $base_y($half)
            rect metal1 $x1 [driver_facing [dict get $unit B] $row_y] $x2 [expr {$y + $out * 0.35}]
            via metal1 metal3 $x1 [expr {$y - 0.35}] $x2 [expr {$y + 0.35}]

            # emitter strap to the unit's own resistor on the inner side
            set x_resistor [expr {$x - $side * 0.6}]
            set y_resistor [expr {$row_y + $out * $offset}]
            resistor $kind rdeg_${half}_$number $x_resistor $y_resistor $resistor_w $resistor_l $orient
            set strap [rect metal2 [expr {$x_resistor - 0.4}] $row_y [expr {$x_resistor + 0.4}] \
                           [expr {$row_y + $out * ($offset - $pad_high)}]]
            net_label qin_${half}_e$number $strap

            # far end into the ground bus
            rect metal2 [expr {$x_resistor - 0.43}] [expr {$row_y + $out * ($offset + $pad_low)}] \
                [expr {$x_resistor + 0.43}] [expr {$ground_y1 + $out * 0.2}]
        }

        # ground bus on Metal2 and Metal3
        dict set result ground_$row [rect metal2 -$ring_x2 $ground_y1 $ring_x2 $ground_y2]
        via metal2 metal3 [expr {-$ring_x2 + 0.1}] [expr {$ground_y1 + $out * 0.1}] \
            [expr {$ring_x2 - 0.1}] [expr {$ground_y2 - $out * 0.1}]
    }

    # ptap ring under the outer edges of the ground buses
    set y_top [expr {$y_middle + $driver_row_spacing / 2.0 + $ground_far}]
    set ring [tap_ring ptap -$ring_x2 $y_bottom $ring_x2 $y_top $driver_ring_width]
    foreach side {bottom top} {
        via metal1 metal2 {*}[lrange [grown [dict get $ring $side] -0.1] 1 end]
    }
    dict set result ring $ring
    dict set result outline [list outline -$ring_x2 $y_bottom $ring_x2 $y_top]
    return $result
}

# The cascode units sit in two rows around the c_p and c_n channel, inside their own ptap ring
# whose outer bottom edge is at y_bottom. Each row's bases are one Metal1 bar on vb2, strapped on Metal2.
proc layout::driver_cascodes {y_bottom} {
    variable driver_row_spacing
    variable driver_bus_width
    variable driver_ring_width
    variable driver_ring_gap
    variable driver_base_strap
    variable npn_pitch
    set units $sizing::cascode_units
    lassign [driver_array $units $sizing::cascode_dummies] - left xs first_x last_x
    set pitch [lindex $npn_pitch 0]

    set margin [expr {3.33 + $driver_ring_gap + $driver_ring_width}]
    set y_middle [expr {$y_bottom + $margin + $driver_row_spacing / 2.0}]
    set ring_x1 [expr {[lindex $xs end] + 3.35 + $driver_ring_gap}]
    set ring_x2 [expr {$ring_x1 + $driver_ring_width}]

    # collector buses, c_p below c_n, each reaching over the end column on its own side
    set bus(p) [rect metal2 [expr {[lindex $xs 0] - 0.75}] [expr {$y_middle - 0.3 - $driver_bus_width}] \
                    [expr {$last_x + 1.0}] [expr {$y_middle - 0.3}]]
    set bus(n) [rect metal2 [expr {$first_x - 1.0}] [expr {$y_middle + 0.3}] \
                    [expr {[lindex $xs end] + 0.75}] [expr {$y_middle + 0.3 + $driver_bus_width}]]
    set links [list [expr {$first_x - $pitch / 2.0}] [expr {$last_x + $pitch / 2.0}]]
    set result [dict create xs $xs c_p $bus(p) c_n $bus(n) links $links units {}]

    set counters [dict create p 0 n 0]
    foreach row {lower upper} out {-1 1} orient {0 v} {
        set row_y [expr {$y_middle + $out * $driver_row_spacing / 2.0}]
        foreach placed [driver_row cas $row $xs $left $units $row_y $orient $ring_x1 counters] {
            lassign $placed unit half - x side
            dict lappend result units [dict merge $unit [dict create half $half row $row]]
            set stub_side [expr {$row eq "lower" ? $side : -$side}]
            driver_collector $unit $row_y {*}[driver_strip $x $stub_side 0.325 0.925] $bus($half)
        }

        # base bar, out to a Metal3 link beyond each end unit
        set strip [dict get [moved $layout::npn_pins $first_x $row_y $orient] B]
        lassign $strip - - b1 - b2
        set bar_y [expr {($b1 + $b2) / 2.0}]
        rect metal1 [expr {[lindex $links 0] - 0.5}] $b1 [expr {[lindex $links 1] + 0.5}] $b2

        # The Metal1 strip is 0.24 um wide and would put tens of ohms in the bases across the row,
        # which takes the common-mode stability margin at 20 GHz. A Metal2 strap on the side away
        # from the emitters takes the strip down through Via1 at every unit. The strap stops at the
        # Via1 row's edge, 0.02 um short of the strip's edge on the emitter side, so that it stands
        # 0.255 um from the Metal2 of each unit's emitter: a line wider than 0.39 um over a run of
        # more than 1 um needs 0.24 um (M2.e).
        set inner [expr {$out < 0 ? $b2 - 0.02 : $b1 + 0.02}]
        set outer [expr {$row_y + $out * $driver_base_strap}]
        rect metal2 [expr {[lindex $links 0] - 0.5}] [expr {min($inner, $outer)}] \
            [expr {[lindex $links 1] + 0.5}] [expr {max($inner, $outer)}]
        for {set column $left} {$column < $left + $units} {incr column} {
            set x [lindex $xs $column]
            via metal1 metal2 [expr {$x - 0.85}] [expr {$b1 + 0.02}] [expr {$x + 0.85}] [expr {$b2 - 0.02}]
        }
        foreach x $links {
            rect metal1 [expr {$x - 0.5}] [expr {$bar_y - 0.4}] [expr {$x + 0.5}] [expr {$bar_y + 0.4}]
            via metal1 metal3 [expr {$x - 0.45}] [expr {$bar_y - 0.35}] [expr {$x + 0.45}] [expr {$bar_y + 0.35}]
        }
        dict set result bar_$row $bar_y
    }
    foreach x $links {
        rect metal3 [expr {$x - 0.5}] [dict get $result bar_lower] [expr {$x + 0.5}] [dict get $result bar_upper]
    }

    # vb2 labelled at the middle of the lower bar, where the cascode bases are
    set y [dict get $result bar_lower]
    label vb2 [list metal2 -0.5 [expr {$y - 0.12}] 0.5 [expr {$y + 0.12}]]

    set y_top [expr {$y_middle + $driver_row_spacing / 2.0 + $margin}]
    set ring [tap_ring ptap -$ring_x2 $y_bottom $ring_x2 $y_top $driver_ring_width]
    dict set result ring $ring
    dict set result outline [list outline -$ring_x2 $y_bottom $ring_x2 $y_top]
    return $result
}

# Metal4 strap from a bus of the input channel up to a cascode unit's emitter
proc layout::driver_strap {unit x_strap bus} {
    lassign [centre [dict get $unit E]] x y
    lassign [centre $bus] - y_bus
    set side [expr {$x_strap < $x ? -1 : 1}]
    via metal2 metal4 [expr {$x_strap - 0.45}] [expr {$y_bus - 0.6}] [expr {$x_strap + 0.45}] [expr {$y_bus + 0.6}]
    rect metal4 [expr {$x_strap - 0.45}] $y_bus [expr {$x_strap + 0.45}] [expr {$y + 0.45}]
    rect metal4 [expr {$x - $side * 0.55}] [expr {$y - 0.45}] $x_strap [expr {$y + 0.45}]
    via metal2 metal4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}

# Metal5 stub from a trunk to a pin of the bias cell. The stub changes to the pin's metal
# outside the cell, because only the pin's own metal is kept clear near the cell's edge.
proc layout::driver_pin {pin x_trunk trunk_metal trunk_width {most 2.0}} {
    lassign $pin layer x_edge y1 - y2
    set y [expr {($y1 + $y2) / 2.0}]
    set half [expr {min($y2 - $y1, $most) / 2.0}]
    set lower [expr {$y - $half}]
    set upper [expr {$y + $half}]
    set x_stack [expr {$x_edge - 1.6}]
    set x_trunk1 [expr {$x_trunk - $trunk_width / 2.0}]
    set x_trunk2 [expr {$x_trunk + $trunk_width / 2.0}]
    rect metal5 $x_trunk1 $lower $x_stack $upper
    if {[metal $layer] ne "metal5"} {
        via metal5 $layer [expr {$x_stack - 1.0}] $lower $x_stack $upper
    }
    rect $layer [expr {$x_stack - 1.0}] $lower [expr {$x_edge + 1.0}] $upper
    via $trunk_metal metal5 $x_trunk1 $lower $x_trunk2 $upper
    return [list $lower $upper]
}

proc layout::driver_draw {} {
    variable driver_vcc_height
    variable driver_row_spacing
    variable driver_top_width
    variable npn_pitch
    set top_half [expr {$driver_top_width / 2.0}]
    set pitch [lindex $npn_pitch 0]

    set coupling $sizing::coupling_cap
    set c_w [dict get $coupling w]
    set c_l [dict get $coupling l]
    lassign [driver_grid [dict get $coupling units]] c_columns c_rows
    set c_half [driver_half_size [cmim_cell $c_w $c_l]]
    set bank_w [expr {2 * $c_half + ($c_columns - 1) * ($c_w + 2.1)}]
    set bank_h [expr {2 * $c_half + ($c_rows - 1) * ($c_l + 2.1)}]
    set bank_gap 2.0

    set termination $sizing::termination
    set rt_kind [dict get $termination kind]
    set rt_cell [resistor_cell $rt_kind [dict get $termination w] [dict get $termination l]]
    lassign [dict get $layout::pins($rt_cell) outline] - - rt_bottom - rt_top

    # input array above the termination, cascodes 2 um above its ring
    set y_rt [expr {$bank_h + 0.5 - $rt_bottom}]
    set inputs [driver_inputs [expr {$y_rt + $rt_top + 1.0}]]
    lassign [dict get $inputs outline] - in_x1 in_y1 in_x2 in_y2
    set cascodes [driver_cascodes [expr {$in_y2 + 2.0}]]
    lassign [dict get $cascodes outline] - cas_x1 cas_y1 cas_x2 cas_y2

    # rings joined on Metal1
    rect metal1 $cas_x1 $in_y2 $cas_x2 $cas_y1

    # inner nets of the driver, named for probes
    foreach half {p n} {
        net_label mid_$half [dict get $inputs mid_$half]
        net_label c_$half [dict get $cascodes c_$half]
        net_label b_$half [dict get $inputs base_lower_$half]
    }

    # cascode emitters from the channel buses: lower row outer side, upper row inner side
    set straps {}
    foreach unit [dict get $cascodes units] {
        lassign [centre [dict get $unit E]] x -
        set side [driver_side $x]
        set outward [expr {[dict get $unit row] eq "lower" ? $side : -$side}]
        set x_strap [expr {$x + $outward * 1.45}]
        driver_strap $unit $x_strap [dict get $inputs mid_[dict get $unit half]]
        lappend straps $x_strap
    }

    # ground stacks up to TopMetal2 between columns; the straps cross only the upper bus
    set ground_strips {}
    foreach row {lower upper} {
        lassign [dict get $inputs ground_$row] - - g_y1 - g_y2
        lappend ground_strips [list $g_y1 $g_y2]
        foreach x [lrange [dict get $inputs xs] 0 end-1] {
            set x_stack [expr {$x + $pitch / 2.0}]
            set clear 1
            foreach strap $straps {
                if {$row eq "upper" && abs($strap - $x_stack) < 2.2} {
                    set clear 0
                }
            }
            if {$clear} {
                driver_stack metal2 metal7 $x_stack [expr {($g_y1 + $g_y2) / 2.0}]
            }
        }
    }

    # base verticals on Metal4 outside the ring
    set b_x [expr {$in_x2 + 2.0}]
    foreach half {p n} sign {-1 1} {
        set x [expr {$sign * $b_x}]
        set ys {}
        foreach row {lower upper} {
            set y [lindex [centre [dict get $inputs base_${row}_$half]] 1]
            via metal3 metal4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
            lappend ys $y
        }
        set base_x($half) $x
        set base_top($half) [tcl::mathfunc::max {*}$ys]
    }

    # input banks: top plates the inputs, bottom plates the bases
    foreach half {p n} sign {-1 1} {
        set x0 [expr {$sign < 0 ? -$bank_gap - $bank_w + $c_half : $bank_gap + $c_half}]
        set bank [cmim_bank cin_$half $x0 $c_half $c_w $c_l $c_columns $c_rows]
        lassign [dict get $bank bottom] - p_x1 p_y1 p_x2 p_y2

        set inner [lindex [dict get $bank units] [expr {$sign < 0 ? $c_columns - 1 : 0}]]
        lassign [centre [dict get $inner top]] u_x u_y
        rect metal6 [expr {$u_x - 2.0}] [expr {$p_y1 - 2.0}] [expr {$u_x + 2.0}] [expr {$u_y - 6.0}]
        label in$half [list metal6 [expr {$u_x - 2.0}] [expr {$p_y1 - 2.0}] [expr {$u_x + 2.0}] $p_y1]

        set x $base_x($half)
        set x_plate [expr {$sign < 0 ? $p_x1 : $p_x2}]
        rect metal5 [expr {$x - $sign * 0.6}] [expr {$p_y2 - 2.0}] [expr {$x_plate - $sign * 4.0}] [expr {$p_y2 + 1.5}]
        via metal4 metal5 [expr {$x - 0.6}] [expr {$p_y2 - 1.8}] [expr {$x + 0.6}] [expr {$p_y2 + 1.3}]
        rect metal4 [expr {$x - 0.6}] [expr {$p_y2 - 1.8}] [expr {$x + 0.6}] [expr {$base_top($half) + 0.6}]
    }

    # termination from each base to the vb1 bus
    foreach half {p n} sign {-1 1} {
        set rt [resistor $rt_kind rt_$half [expr {$sign * ($in_x2 - 6.0)}] $y_rt \
                    [dict get $termination w] [dict get $termination l]]
        lassign [dict get $rt P] - r_x1 r_y1 r_x2 r_y2
        set x $base_x($half)
        rect metal2 [expr {$x - $sign * 0.6}] $r_y1 [expr {$sign < 0 ? $r_x1 + 0.5 : $r_x2 - 0.5}] $r_y2
        via metal2 metal4 [expr {$x - 0.6}] $r_y1 [expr {$x + 0.6}] $r_y2
        via metal2 metal3 {*}[lrange [dict get $rt M] 1 end]
        set rt_pad($half) [dict get $rt M]
    }

    # cascode-base capacitors beside the cascodes, bottom plates tied to the cascode ring
    set cb_w [dict get $sizing::cascode_base_cap w]
    set cb_l [dict get $sizing::cascode_base_cap l]
    set cb_half [driver_half_size [cmim_cell $cb_w $cb_l]]
    set vb2_y [dict get $cascodes bar_lower]
    set tie_y [dict get $cascodes bar_upper]
    foreach half {p n} sign {-1 1} side {left right} {
        set x_stack [expr {$sign * ($cas_x2 + 2.1)}]
        set x_cap [expr {$x_stack + $sign * (1.7 + $cb_half)}]
        cmim cb_$half $x_cap [expr {$in_y2 + 2.0 + $cb_half}] $cb_w $cb_l
        set link [lindex [dict get $cascodes links] [expr {$sign < 0 ? 0 : 1}]]
        rect metal3 $link [expr {$vb2_y - 0.5}] $x_stack [expr {$vb2_y + 0.5}]
        driver_stack metal3 metal6 $x_stack $vb2_y
        rect metal6 $x_stack [expr {$vb2_y - $top_half}] [expr {$x_cap - $sign * ($cb_half - 3.0)}] \
            [expr {$vb2_y + $top_half}]

        lassign [dict get $cascodes ring $side] - s_x1 - s_x2 -
        rect metal5 [expr {$x_cap - $sign * ($cb_half - 0.5)}] [expr {$tie_y - 1.0}] \
            [expr {$sign < 0 ? $s_x2 : $s_x1}] [expr {$tie_y + 1.0}]
        via metal1 metal5 [expr {$s_x1 + 0.1}] [expr {$tie_y - 1.0}] [expr {$s_x2 - 0.1}] [expr {$tie_y + 1.0}]
    }

    # loads over the end columns, collectors up to them on Metal3
    set load $sizing::load
    set rl_kind [dict get $load kind]
    set rl_cell [resistor_cell $rl_kind [dict get $load w] [dict get $load l]]
    lassign [dict get $layout::pins($rl_cell) outline] - - rl_bottom
    set y_collector [expr {$cas_y2 + 0.6 + 1.1}]
    set y_rl [expr {$y_collector + 1.1 + 0.6 - $rl_bottom}]
    set ends [list [lindex [dict get $cascodes xs] 0] [lindex [dict get $cascodes xs] end]]
    foreach half {p n} x $ends {
        set rl [resistor $rl_kind rl_$half $x $y_rl [dict get $load w] [dict get $load l]]
        lassign [dict get $cascodes c_$half] - - c_y1 - c_y2
        lassign [dict get $rl M] - - m_y1 - m_y2
        via metal2 metal3 [expr {$x - 0.75}] [expr {$c_y1 + 0.1}] [expr {$x + 0.75}] [expr {$c_y2 - 0.1}]
        rect metal3 [expr {$x - 0.75}] $c_y1 [expr {$x + 0.75}] $m_y2
        via metal2 metal3 [expr {$x - 0.75}] $m_y1 [expr {$x + 0.75}] $m_y2
        driver_stack metal3 metal6 $x $y_collector
        via metal2 metal3 {*}[lrange [dict get $rl P] 1 end]
        set collector_x($half) $x
        set rl_top($half) [dict get $rl P]
    }

    # vcc bus over the loads' top pads, Metal3 to Metal5 as far as the trunks' channel, so that
    # both loads and the bias cell stand within a few millivolts of the pin at its middle
    lassign $rl_top(p) - vcc_x1 vcc_y1
    set vcc_y2 [expr {$vcc_y1 + $driver_vcc_height}]

    # output banks: top plates the collectors, bottom plates the outputs
    set y_cout [expr {$vcc_y2 + 1.0}]
    foreach half {p n} sign {-1 1} {
        set x0 [expr {$sign < 0 ? -$bank_gap - $bank_w + $c_half : $bank_gap + $c_half}]
        set bank [cmim_bank cout_$half $x0 [expr {$y_cout + $c_half}] $c_w $c_l $c_columns $c_rows]
        lassign [dict get $bank bottom] - p_x1 p_y1 p_x2 p_y2
        set inner [lindex [dict get $bank units] [expr {$sign < 0 ? $c_columns - 1 : 0}]]
        lassign [centre [dict get $inner top]] u_x u_y
        set x $collector_x($half)
        set y_jog [expr {$p_y1 - 1.0 - $top_half}]
        rect metal6 [expr {$x - $top_half}] $y_collector [expr {$x + $top_half}] [expr {$y_jog + $top_half}]
        rect metal6 [expr {min($x, $u_x) - $top_half}] [expr {$y_jog - $top_half}] \
            [expr {max($x, $u_x) + $top_half}] [expr {$y_jog + $top_half}]
        rect metal6 [expr {$u_x - $top_half}] $y_jog [expr {$u_x + $top_half}] [expr {$u_y - 6.0}]

        set outer [lindex [dict get $bank units] end-[expr {$sign < 0 ? 0 : $c_columns - 1}]]
        set x [lindex [centre [dict get $outer top]] 0]
        rect metal5 [expr {$x - 2.0}] [expr {$p_y2 - 0.6}] [expr {$x + 2.0}] [expr {$p_y2 + 2.0}]
        label out$half [list metal5 [expr {$x - 2.0}] $p_y2 [expr {$x + 2.0}] [expr {$p_y2 + 2.0}]]
    }

    # bias cell to the right, beyond a channel of trunks
    lassign [cell_bbox] - - x_right -
    set x_channel [expr {$x_right + 2.0}]
    set trunk(vb1) [list [expr {$x_channel + 0.6}] metal4 1.2]
    set trunk(vb2) [list [expr {$x_channel + 3.0}] metal4 1.2]
    set trunk(vcc) [list [expr {$x_channel + 6.3}] metal4 3.0]
    set trunk(gnd) [list [expr {$x_channel + 11.0}] metal7 4.0]
    set x_bias [expr {$x_channel + 15.0}]
    place ppa_bias xbias $x_bias 0
    set bias [moved [dict remove $layout::cell_ports(ppa_bias) nets] $x_bias 0]

    # inner nets of the bias cell under their flat names, the schematic's instance being Xxbias
    dict for {net shape} [moved [dict get $layout::cell_ports(ppa_bias) nets] $x_bias 0] {
        net_label xxbias_$net $shape
    }
    lassign [dict get $bias outline] - - - - bias_y2

    # supply capacitor above the bias cell
    set supply $sizing::supply_cap
    set cs_w [dict get $supply w]
    set cs_l [dict get $supply l]
    lassign [driver_grid [dict get $supply units]] cs_columns cs_rows
    set cs_half [driver_half_size [cmim_cell $cs_w $cs_l]]
    set csup [cmim_bank csup [expr {$x_bias + $cs_half}] [expr {$bias_y2 + 3.0 + $cs_half}] \
                  $cs_w $cs_l $cs_columns $cs_rows]
    lassign [centre [dict get [lindex [dict get $csup units] 0] top]] cs_x cs_y
    lassign [dict get $csup bottom] - cs_x1 - - cs_y2

    # feeders on Metal3 from the driver to the trunks
    # vb1 joins the two terminations on Metal3 and is fed at the middle of that wire, on Metal4
    # down the gap between the input banks and along below them, so that both halves see the
    # same wiring to the bias cell's decoupling
    lassign $rt_pad(p) - v_x1 v_y1 - v_y2
    lassign $rt_pad(n) - - - v_x2 -
    set f1 [expr {$v_y1 - 0.5}]
    set f2 [expr {$v_y2 + 0.3}]
    rect metal3 $v_x1 $f1 $v_x2 $f2
    via metal3 metal4 -0.6 $f1 0.6 $f2
    set feed(vb1) {-2.2 -0.2}
    net_label vb1 [rect metal4 -0.6 -2.2 0.6 $f2]
    rect metal4 -0.6 -2.2 [lindex $trunk(vb1) 0] -0.2
    set feed(vb2) [list [expr {$vb2_y - 0.5}] [expr {$vb2_y + 0.5}]]
    rect metal3 $cas_x2 [lindex $feed(vb2) 0] [lindex $trunk(vb2) 0] [lindex $feed(vb2) 1]
    set feed(vcc) [list $vcc_y1 $vcc_y2]
    rect metal3 $vcc_x1 $vcc_y1 [lindex $trunk(vcc) 0] $vcc_y2
    set vcc_x2 [expr {$x_channel - 0.3}]
    rect metal4 $vcc_x1 $vcc_y1 $vcc_x2 $vcc_y2
    rect metal5 $vcc_x1 $vcc_y1 $vcc_x2 $vcc_y2
    for {set x [expr {$vcc_x1 + 0.5}]} {$x + 4.0 < $vcc_x2} {set x [expr {$x + 5.0}]} {
        via metal3 metal5 $x [expr {$vcc_y1 + 0.2}] [expr {$x + 4.0}] [expr {$vcc_y2 - 0.2}]
    }
    label vcc [list metal3 -2.0 $vcc_y1 2.0 $vcc_y2]

    # trunks, each from its feeder to its bias pin and on to the supply capacitor
    foreach net {vb1 vb2 vcc gnd} {
        lassign $trunk($net) x metal width
        set x1 [expr {$x - $width / 2.0}]
        set x2 [expr {$x + $width / 2.0}]
        set ys [driver_pin [dict get $bias $net] $x $metal $width [expr {$net eq "gnd" ? 6.0 : 2.0}]]
        if {[info exists feed($net)]} {
            lassign $feed($net) f1 f2
            if {$net ne "vb1"} {
                via metal3 $metal $x1 $f1 $x2 $f2
            }
            lappend ys $f1 $f2
        }
        switch -- $net {
            vcc {
                driver_stack metal4 metal6 $x $cs_y $width
                rect metal6 $x [expr {$cs_y - $top_half}] [expr {$cs_x + 3.0}] [expr {$cs_y + $top_half}]
                lappend ys [expr {$cs_y + $width / 2.0}]
            }
            gnd {
                set y_tab [expr {$cs_y2 - 1.1}]
                rect metal5 $x1 [expr {$y_tab - 1.1}] [expr {$cs_x1 + 0.5}] [expr {$y_tab + 1.1}]
                driver_stack metal5 metal7 $x $y_tab
                lappend ys [expr {$y_tab + 1.1}]
                # TopMetal2 over the whole input array, so that no unit's ground stands more than
                # a fraction of a millivolt from another's: two plates, each from its bus to a
                # slit along the middle, as TopMetal2 wider than 30 um needs slits (Slt.c.TM2).
                # The slit is 5 um wide: plates wider than 5 um over a run of more than 50 um
                # stand 5 um apart (TM2.bR).
                set g1 [tcl::mathfunc::min {*}[concat {*}$ground_strips]]
                set g2 [tcl::mathfunc::max {*}[concat {*}$ground_strips]]
                set middle [expr {($g1 + $g2) / 2.0}]
                rect metal7 $in_x1 $g1 $x [expr {$middle - 2.5}]
                rect metal7 $in_x1 [expr {$middle + 2.5}] $x $g2
                lappend ys $g1 $g2
            }
        }
        set shape [rect $metal $x1 [tcl::mathfunc::min {*}$ys] $x2 [tcl::mathfunc::max {*}$ys]]
        if {$net eq "gnd"} {
            label gnd $shape
        }
    }
}

layout::begin ppa5g
layout::driver_draw
