namespace eval layout {
    variable root [file dirname [file normalize [info script]]]
    variable grid 0.005
    variable kit_read 0

    # unit HBT at its emitter centre, from the kit cell
    variable npn_pins {
        C {metal1 -0.925 1.01 0.925 1.25}
        B {metal1 -0.975 -1.26 0.975 -1.02}
        E {metal2 -0.925 -0.785 0.925 0.77}
        outline {outline -3.35 -3.33 3.35 3.78}
    }

    # neighbours share the kit cell's substrate ring, so none reaches into another's
    # TRANS window. The deck alone passes down to 5.3 x 5.71, where the rings overlap inwards.
    variable npn_pitch {5.8 6.21}

    # folded rsil: finger spacing (Gat.b) and rows of head contacts
    variable snake_space 0.18
    variable snake_cuts 6

    # per via: least region, then the metal grown below and above it, across and along
    # the region's long side. Magic puts the cuts 5 nm inside a Via1-4 region and 0.1 or
    # 0.5 um inside TopVia1 and TopVia2, which leaves the endcap rules to the long side.
    variable via_rules {
        {0.20 0.005 0.05 0.0 0.05}
        {0.20 0.005 0.05 0.0 0.05}
        {0.20 0.005 0.05 0.0 0.05}
        {0.20 0.005 0.05 0.0 0.05}
        {0.62 0.0 0.0 0.32 0.32}
        {1.90 0.0 0.0 0.0 0.0}
    }
}

proc layout::fail {message} {
    return -code error -errorcode LAYOUT $message
}

# geometry

proc layout::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc layout::box_to {x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
}

proc layout::ordered {x1 y1 x2 y2} {
    return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc layout::grown {shape margin} {
    lassign $shape layer x1 y1 x2 y2
    return [list $layer [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
                [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}

proc layout::grown_xy {shape dx dy} {
    lassign $shape layer x1 y1 x2 y2
    return [list $layer [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc layout::centre {shape} {
    lassign $shape layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc layout::span {shapes} {
    set first [lindex $shapes 0]
    lassign $first layer x1 y1 x2 y2
    foreach shape [lrange $shapes 1 end] {
        lassign $shape - a1 b1 a2 b2
        set x1 [expr {min($x1, $a1)}]
        set y1 [expr {min($y1, $b1)}]
        set x2 [expr {max($x2, $a2)}]
        set y2 [expr {max($y2, $b2)}]
    }
    return [list $layer [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
}

# Magic turns "90" clockwise, h mirrors left to right and v top to bottom
proc layout::point {x y orient} {
    switch -- $orient {
        0 {return [list $x $y]}
        90 {return [list $y [expr {-$x}]]}
        180 {return [list [expr {-$x}] [expr {-$y}]]}
        270 {return [list [expr {-$y}] $x]}
        h {return [list [expr {-$x}] $y]}
        v {return [list $x [expr {-$y}]]}
    }
    fail "unknown orientation '$orient' (use 0, 90, 180, 270, h or v)"
}

proc layout::moved {pins x y {orient 0}} {
    set result [dict create]
    dict for {name shape} $pins {
        lassign $shape layer x1 y1 x2 y2
        lassign [point $x1 $y1 $orient] a1 b1
        lassign [point $x2 $y2 $orient] a2 b2
        lassign [ordered $a1 $b1 $a2 $b2] a1 b1 a2 b2
        dict set result $name [list $layer [snap [expr {$a1 + $x}]] [snap [expr {$b1 + $y}]] \
                                   [snap [expr {$a2 + $x}]] [snap [expr {$b2 + $y}]]]
    }
    return $result
}

proc layout::metal {name} {
    set key [string tolower $name]
    if {[regexp {^(?:metal|m)([1-7])$} $key -> number]} {
        return metal$number
    }
    switch -- $key {
        topmetal1 - tm1 {return metal6}
        topmetal2 - tm2 {return metal7}
    }
    fail "unknown metal '$name' (Metal1 to Metal5, TopMetal1, TopMetal2)"
}

proc layout::metal_index {name} {
    return [string range [metal $name] 5 end]
}

# top cell

proc layout::begin {cell} {
    variable kit_read
    drc off
    if {!$kit_read} {
        set library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_pr gds sg13g2_pr.gds]
        # read-only cells go to the GDS as the kit drew them, and Magic's own npn fails the deck
        gds readonly true
        gds read $library
        gds readonly false
        set kit_read 1
    }
    load $cell
    select clear
    box values 0 0 0 0
    return $cell
}

proc layout::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

proc layout::finish {cell path} {
    variable root
    load $cell
    file mkdir [file dirname $path]
    gds write $path
    exec [python] [file join $root resistor_layers.py] $path
    return $path
}

# wiring

proc layout::rect {layer x1 y1 x2 y2} {
    set layer [metal $layer]
    lassign [ordered $x1 $y1 $x2 $y2] x1 y1 x2 y2
    box_to $x1 $y1 $x2 $y2
    paint $layer
    return [list $layer [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
}

proc layout::paint_shape {shape} {
    lassign $shape layer x1 y1 x2 y2
    return [rect $layer $x1 $y1 $x2 $y2]
}

proc layout::via {bottom top x1 y1 x2 y2} {
    variable via_rules
    set low [metal_index $bottom]
    set high [metal_index $top]
    if {$low > $high} {
        lassign [list $high $low] low high
    }
    lassign [ordered $x1 $y1 $x2 $y2] x1 y1 x2 y2
    for {set level $low} {$level < $high} {incr level} {
        lassign [lindex $via_rules [expr {$level - 1}]] least below_across below_along above_across above_along
        lassign [list $x1 $y1 $x2 $y2] a1 b1 a2 b2
        if {$a2 - $a1 < $least} {
            set middle [expr {($a1 + $a2) / 2.0}]
            set a1 [expr {$middle - $least / 2.0}]
            set a2 [expr {$middle + $least / 2.0}]
        }
        if {$b2 - $b1 < $least} {
            set middle [expr {($b1 + $b2) / 2.0}]
            set b1 [expr {$middle - $least / 2.0}]
            set b2 [expr {$middle + $least / 2.0}]
        }
        set region [list via$level $a1 $b1 $a2 $b2]
        if {$a2 - $a1 >= $b2 - $b1} {
            set below [list $below_along $below_across]
            set above [list $above_along $above_across]
        } else {
            set below [list $below_across $below_along]
            set above [list $above_across $above_along]
        }
        paint_shape [lreplace [grown_xy $region {*}$below] 0 0 metal$level]
        paint_shape [lreplace [grown_xy $region {*}$above] 0 0 metal[expr {$level + 1}]]
        box_to $a1 $b1 $a2 $b2
        paint via$level
    }
    return [list [metal $top] $x1 $y1 $x2 $y2]
}

# rectilinear path through points {x y x y ...}, ends squared by half the width
proc layout::wire {layer width points} {
    set half [expr {$width / 2.0}]
    set shapes {}
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} {
            break
        }
        if {$x1 != $x2 && $y1 != $y2} {
            fail "wire segment ($x1 $y1) to ($x2 $y2) is not straight"
        }
        lassign [ordered $x1 $y1 $x2 $y2] a1 b1 a2 b2
        lappend shapes [rect $layer [expr {$a1 - $half}] [expr {$b1 - $half}] \
                            [expr {$a2 + $half}] [expr {$b2 + $half}]]
    }
    return $shapes
}

proc layout::label {text shape} {
    lassign $shape layer x1 y1 x2 y2
    box_to $x1 $y1 $x2 $y2
    magic::label $text c [metal $layer]
    return $shape
}

# A label over a placed cell's metal does not attach in every tool, so the label sits on a
# patch of the same metal, painted inside the shape, which changes neither DRC nor the nets.
proc layout::net_label {text shape {size 0.4}} {
    lassign $shape layer x1 y1 x2 y2
    lassign [centre $shape] x y
    set half_x [expr {min($x2 - $x1, $size) / 2.0}]
    set half_y [expr {min($y2 - $y1, $size) / 2.0}]
    return [label $text [rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
                             [expr {$x + $half_x}] [expr {$y + $half_y}]]]
}

# device cells

proc layout::token {value} {
    return [string map {. p - m} [string trimright [string trimright [snap $value] 0] .]]
}

proc layout::extent {type x1 y1 x2 y2} {
    box_to $x1 $y1 $x2 $y2
    select clear
    select area $type
    if {[catch {select bbox} found]} {
        set found {}
    }
    select clear
    if {[llength $found] != 4} {
        return {}
    }
    lassign $found a1 b1 a2 b2
    if {$a1 >= $a2 || $b1 >= $b2} {
        return {}
    }
    return [list $type $a1 $b1 $a2 $b2]
}

proc layout::cell_bbox {} {
    select top cell
    set found [box values]
    select clear
    return $found
}

proc layout::generate {kind name parameters} {
    variable pins
    if {[info exists pins($name)]} {
        return $name
    }
    set parameters [dict merge [sg13g2::${kind}_defaults] $parameters]
    if {![catch {sg13g2::${kind}_check $parameters} checked]} {
        set parameters $checked
    }
    cellname create $name
    pushstack $name
    box values 0 0 0 0
    sg13g2::${kind}_draw $parameters
    property library sg13g2
    property gencell $kind
    property parameters $parameters
    return $name
}

proc layout::close_cell {name found} {
    variable pins
    set pins($name) $found
    popstack
    return $name
}

proc layout::place {cell instance x y {orient 0}} {
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    } else {
        getcell $cell $orient child 0 0 parent [snap $x]um [snap $y]um
    }
    identify $instance
    select clear
    return $instance
}

proc layout::placed {cell instance x y orient} {
    variable pins
    place $cell $instance $x $y $orient
    return [moved $pins($cell) $x $y $orient]
}

# unit HBT, npn13G2 Nx=1, placed at its emitter centre

proc layout::npn {name x y {orient 0}} {
    variable npn_pins
    place npn13G2 $name $x $y $orient
    return [moved $npn_pins $x $y $orient]
}

# one row of HBTs with common collector, base and emitter bars
proc layout::npn_row {prefix x y count {join {C B E}} {pitch {}}} {
    variable npn_pitch
    if {$pitch eq ""} {
        set pitch [lindex $npn_pitch 0]
    }
    set units {}
    for {set index 0} {$index < $count} {incr index} {
        lappend units [npn ${prefix}_$index [expr {$x + $index * $pitch}] $y]
    }
    set row [dict create units $units]
    foreach terminal {C B E outline} {
        set bar [span [lmap unit $units {dict get $unit $terminal}]]
        if {$terminal in $join && $count > 1} {
            paint_shape $bar
        }
        dict set row $terminal $bar
    }
    return $row
}

proc layout::npn_array {prefix x y columns rows {join {C B E}} {pitch {}}} {
    variable npn_pitch
    if {$pitch eq ""} {
        set pitch $npn_pitch
    }
    lassign $pitch pitch_x pitch_y
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend result [npn_row ${prefix}_$row $x [expr {$y + $row * $pitch_y}] $columns $join $pitch_x]
    }
    return $result
}

# ptap ring drawn over the outermost substrate rings of an array, which ties them to Metal1.
# A ring of its own must start 0.05 um outside the outline (Act.b), and one that covers
# the outline only in part fails npnG2.c.
proc layout::npn_tie {rows} {
    lassign [grown [span [lmap row $rows {dict get $row outline}]] -0.2] - x1 y1 x2 y2
    return [tap_ring ptap $x1 $y1 $x2 $y2 0.5]
}

# sg13_lv_pmos or sg13_lv_nmos, w being the SPICE total width over ng fingers
proc layout::mos_cell {kind w l ng} {
    set name [string range $kind end-3 end]_w[token $w]_l[token $l]_ng$ng
    if {[info exists layout::pins($name)]} {
        return $name
    }
    set finger [expr {double($w) / $ng}]
    generate $kind $name [list w $finger l $l nf $ng topc 1 botc 0 \
        conn_gates 1 viagate 0 doports 0 guard 0]

    # source and drain strips, left to right
    set pitch [expr {$l + 0.38}]
    set strips {}
    for {set index 0} {$index <= $ng} {incr index} {
        set middle [expr {($index - $ng / 2.0) * $pitch}]
        set strip [extent metal2 [expr {$middle - 0.12}] -1000 [expr {$middle + 0.12}] 1000]
        if {$strip eq ""} {
            popstack
            fail "no source or drain strip at x = $middle in $name"
        }
        lappend strips $strip
    }
    lassign [lindex $strips 0] - - bottom - top
    set gate [extent metal1 -1000 [expr {$top + 0.01}] 1000 1000]
    set found [dict create G $gate]
    if {$kind eq "sg13_lv_pmos"} {
        set body [extent nwell -1000 -1000 1000 1000]
        dict set found well $body
    } else {
        set body [extent ndiff -1000 -1000 1000 1000]
    }

    # drains joined below and sources above the gate, each bar 0.21 um from the other strips' ends
    set drain_bar [list metal2 [lindex $strips 0 1] [expr {$bottom - 0.51}] \
                       [lindex $strips end 3] [expr {$bottom - 0.21}]]
    set source_bar [list metal2 [lindex $strips 0 1] [expr {$top + 0.21}] \
                        [lindex $strips end 3] [expr {$top + 0.51}]]
    for {set index 0} {$index <= $ng} {incr index} {
        lassign [lindex $strips $index] layer x1 y1 x2 y2
        if {$index % 2 == 0} {
            rect metal2 $x1 [lindex $drain_bar 2] $x2 $y1
            dict set found D$index [lindex $strips $index]
        } else {
            rect metal2 $x1 $y2 $x2 [lindex $source_bar 4]
            dict set found S$index [lindex $strips $index]
        }
    }
    paint_shape $drain_bar
    paint_shape $source_bar
    dict set found D $drain_bar
    dict set found S $source_bar
    dict set found outline [lreplace [span [list $body $gate $drain_bar $source_bar]] 0 0 outline]
    return [close_cell $name $found]
}

proc layout::pmos_cell {w l {ng 1}} {
    return [mos_cell sg13_lv_pmos $w $l $ng]
}

proc layout::nmos_cell {w l {ng 1}} {
    return [mos_cell sg13_lv_nmos $w $l $ng]
}

proc layout::pmos {name x y w l {ng 1} {orient 0}} {
    return [placed [pmos_cell $w $l $ng] $name $x $y $orient]
}

proc layout::nmos {name x y w l {ng 1} {orient 0}} {
    return [placed [nmos_cell $w $l $ng] $name $x $y $orient]
}

# rsil, rppd and rhigh with bar 0 and no guard ring, l along y.
# Magic's snake option is left out because both of its ends extract as one node.
proc layout::resistor_cell {kind w l} {
    set name ${kind}_w[token $w]_l[token $l]
    if {[info exists layout::pins($name)]} {
        return $name
    }
    generate $kind $name [list w $w l $l bar 0 guard 0 doports 0 m 1 nx 1]
    set found [dict create \
        P [extent metal2 -1000 0 1000 1000] \
        M [extent metal2 -1000 -1000 1000 0]]

    # the generator's Metal2 pad on a 0.5 um resistor is under the 0.144 um2 of M2.d, so it is widened
    dict for {terminal pad} $found {
        lassign $pad layer a1 b1 a2 b2
        set wide [expr {0.16 / ($b2 - $b1)}]
        if {$a2 - $a1 < $wide} {
            set middle [expr {($a1 + $a2) / 2.0}]
            dict set found $terminal [rect metal2 [expr {$middle - $wide / 2}] $b1 \
                                          [expr {$middle + $wide / 2}] $b2]
        }
    }
    # outline over pSD and EXTBlock
    dict set found outline [grown [list outline {*}[lrange [cell_bbox] 0 3]] 0.2]
    return [close_cell $name $found]
}

proc layout::resistor {kind name x y w l {orient 0}} {
    if {$kind ni {rsil rppd rhigh}} {
        fail "unknown resistor '$kind'"
    }
    return [placed [resistor_cell $kind $w $l] $name $x $y $orient]
}

# series chain of straight pieces at a pitch of w + 1.2, joined on Metal2, bottoms first.
# LVS merges the pieces into one resistor of the summed length, so the schematic keeps
# a single device with b=0.
proc layout::resistor_chain {kind name x y w l pieces {orient 0}} {
    set cell [resistor_cell $kind $w [expr {double($l) / $pieces}]]
    set pitch [expr {$w + 1.2}]
    set units {}
    for {set index 0} {$index < $pieces} {incr index} {
        lassign [point [expr {$index * $pitch}] 0 $orient] dx dy
        lappend units [placed $cell ${name}_$index [expr {$x + $dx}] [expr {$y + $dy}] $orient]
    }
    for {set index 0} {$index < $pieces - 1} {incr index} {
        set end [expr {$index % 2 == 0 ? "M" : "P"}]
        paint_shape [span [list [dict get [lindex $units $index] $end] \
                                [dict get [lindex $units $index+1] $end]]]
    }
    set last [expr {$pieces % 2 == 0 ? "P" : "M"}]
    set outlines [lmap unit $units {dict get $unit outline}]
    return [dict create P [dict get [lindex $units 0] P] \
                M [dict get [lindex $units end] $last] outline [span $outlines]]
}

# rsil folded into an even number of fingers of one body, both heads at the bottom, so that no
# contact or metal lies in series inside it. Magic's own snake leaves out the poly between the
# last finger and its head, and pops one box too many, so the body is painted here.
#
# The kit's rsil model counts each bend as two corner squares of (w + 0.01) / 1.85 and the gap
# between the fingers, while Magic extracts the body's full area over w. The fingers are cut so
# that the model's length equals l, and Magic then reports 2 w - 2 (w + 0.01) / 1.85 more for
# each bend (0.45 um at w = 0.5 um).
proc layout::snake_finger {w l fingers} {
    variable snake_space
    set bend [expr {2.0 * $w - 2.0 * ($w + 0.01) / 1.85 - $snake_space}]
    return [snap [expr {(double($l) + ($fingers - 1) * $bend) / $fingers}]]
}

# depth of a head below the body: contacts 0.12 um clear of it (Rsil.b), then the pad
proc layout::snake_depth {} {
    variable snake_cuts
    return [expr {0.12 + $snake_cuts * 0.34 - 0.18 + 0.07 + 0.2}]
}

proc layout::snake_height {w l fingers} {
    return [expr {[snake_finger $w $l $fingers] + [snake_depth] + 0.4}]
}

# head below a free end: poly widened outwards to two columns of contacts under a Metal2 pad
proc layout::snake_head {x w side} {
    set inner [expr {$x - $side * $w / 2.0}]
    set outer [expr {$inner + $side * 0.64}]
    set pad_bottom [expr {-[snake_depth]}]
    lassign [ordered $inner 0 $outer [expr {$pad_bottom + 0.2}]] x1 y1 x2 y2
    box_to $x1 $y1 $x2 0
    paint poly
    box_to [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] -0.12
    paint pc
    set middle [expr {($x1 + $x2) / 2.0}]
    rect metal1 [expr {$middle - 0.45}] $pad_bottom [expr {$middle + 0.45}] -0.07
    return [via metal1 metal2 [expr {$middle - 0.4}] [expr {$pad_bottom + 0.05}] [expr {$middle + 0.4}] -0.12]
}

proc layout::snake_cell {kind w l fingers} {
    variable snake_space
    if {$kind ne "rsil"} {
        fail "only rsil is drawn folded, not '$kind'"
    }
    if {$fingers < 2 || $fingers % 2} {
        fail "a folded resistor needs an even number of fingers, not $fingers"
    }
    set name ${kind}_w[token $w]_l[token $l]_f$fingers
    if {[info exists layout::pins($name)]} {
        return $name
    }
    set finger [snake_finger $w $l $fingers]
    set pitch [expr {$w + $snake_space}]
    cellname create $name
    pushstack $name
    box values 0 0 0 0

    # fingers from x = 0, bends at the top after even fingers and at the bottom after odd ones
    for {set index 0} {$index < $fingers} {incr index} {
        set x [expr {$index * $pitch}]
        box_to [expr {$x - $w / 2.0}] 0 [expr {$x + $w / 2.0}] $finger
        paint nres
        if {$index < $fingers - 1} {
            set y [expr {$index % 2 == 0 ? $finger - $w : 0}]
            box_to [expr {$x + $w / 2.0}] $y [expr {$x + $pitch - $w / 2.0}] [expr {$y + $w}]
            paint nres
        }
    }

    set found [dict create \
        P [snake_head 0 $w -1] \
        M [snake_head [expr {($fingers - 1) * $pitch}] $w 1]]
    dict set found outline [grown [list outline {*}[lrange [cell_bbox] 0 3]] 0.2]
    return [close_cell $name $found]
}

proc layout::resistor_snake {kind name x y w l fingers {orient 0}} {
    return [placed [snake_cell $kind $w $l $fingers] $name $x $y $orient]
}

# cap_cmim unit of at most 30 x 30, top plate on TopMetal1 and bottom on Metal5
proc layout::cmim_cell {w l} {
    set name cmim_w[token $w]_l[token $l]
    if {[info exists layout::pins($name)]} {
        return $name
    }
    if {$w > 30 || $l > 30} {
        fail "cap_cmim $w x $l is over 30 x 30; place units in parallel"
    }
    generate cap_cmim $name [list w $w l $l nx 1 ny 1 doports 0]

    # Magic holds the top plate as contact tiles, so its TopMetal1 (0.2 um inside the MIM) is not measured
    set half_w [expr {$w / 2.0}]
    set half_l [expr {$l / 2.0}]
    set found [dict create \
        top [list metal6 [expr {0.2 - $half_w}] [expr {0.2 - $half_l}] [expr {$half_w - 0.2}] [expr {$half_l - 0.2}]] \
        bottom [extent metal5 -1000 -1000 1000 1000]]
    dict set found outline [list outline {*}[lrange [dict get $found bottom] 1 end]]
    return [close_cell $name $found]
}

proc layout::cmim {name x y w l {orient 0}} {
    return [placed [cmim_cell $w $l] $name $x $y $orient]
}

# units in parallel on one Metal5 bottom plate, top plates bridged on TopMetal1.
# The 2.1 um gap between MIMs keeps TM1.b (1.64 um) beside each bridge.
proc layout::cmim_bank {name x y w l columns rows {bridge 2.0}} {
    set units {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend units [cmim ${name}_${row}_$column [expr {$x + $column * ($w + 2.1)}] \
                               [expr {$y + $row * ($l + 2.1)}] $w $l]
        }
    }
    set bottom [paint_shape [span [lmap unit $units {dict get $unit bottom}]]]
    set half [expr {$bridge / 2.0}]
    for {set index 0} {$index < [llength $units]} {incr index} {
        lassign [centre [dict get [lindex $units $index] top]] middle_x middle_y
        if {($index + 1) % $columns != 0} {
            lassign [centre [dict get [lindex $units $index+1] top]] next_x -
            rect metal6 $middle_x [expr {$middle_y - $half}] $next_x [expr {$middle_y + $half}]
        }
        if {$index + $columns < [llength $units]} {
            lassign [centre [dict get [lindex $units $index+$columns] top]] - next_y
            rect metal6 [expr {$middle_x - $half}] $middle_y [expr {$middle_x + $half}] $next_y
        }
    }
    return [dict create units $units top [dict get [lindex $units 0] top] bottom $bottom \
                outline [span [lmap unit $units {dict get $unit outline}]]]
}

# taps

proc layout::nwell {x1 y1 x2 y2} {
    lassign [ordered $x1 $y1 $x2 $y2] x1 y1 x2 y2
    box_to $x1 $y1 $x2 $y2
    paint nwell
    return [list nwell $x1 $y1 $x2 $y2]
}

# closed ring of diffusion taps on Metal1 whose outer edge is the given box
proc layout::tap_ring {kind x1 y1 x2 y2 {width 0.5}} {
    switch -- $kind {
        ptap {lassign {psd psc} diffusion contact}
        ntap {lassign {nsd nsc} diffusion contact}
        default {fail "unknown tap '$kind' (ptap or ntap)"}
    }
    lassign [ordered $x1 $y1 $x2 $y2] x1 y1 x2 y2
    if {$width < 0.3} {
        fail "tap ring of $width um is narrower than 0.3 um"
    }
    if {$kind eq "ntap"} {
        nwell [expr {$x1 - 0.31}] [expr {$y1 - 0.31}] [expr {$x2 + 0.31}] [expr {$y2 + 0.31}]
    }
    set sides [dict create \
        bottom [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        top [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        left [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        right [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    set ring [dict create]
    dict for {side edges} $sides {
        lassign $edges a1 b1 a2 b2
        box_to $a1 $b1 $a2 $b2
        paint $diffusion
        paint metal1
        box_to [expr {$a1 + 0.07}] [expr {$b1 + 0.07}] [expr {$a2 - 0.07}] [expr {$b2 - 0.07}]
        paint $contact
        dict set ring $side [list metal1 {*}[lmap value $edges {snap $value}]]
    }
    dict set ring outline [list outline $x1 $y1 $x2 $y2]
    return $ring
}
