namespace eval rocsa::schematic {
    variable version {xschem version=3.4.7 file_version=1.2}

    # kit symbols: parameters that must be given, and defaults for the rest
    variable kit_kinds {
        npn13G2      {required {Nx} defaults {}}
        sg13_lv_nmos {required {w l} defaults {ng 1}}
        sg13_lv_pmos {required {w l} defaults {ng 1}}
        rsil         {required {w l} defaults {b 0}}
        rppd         {required {w l} defaults {b 0}}
        rhigh        {required {w l} defaults {b 0}}
        cap_cmim     {required {w l} defaults {}}
    }

    variable resistors {rsil rppd rhigh}

    # device sizes in metres, as the netlist gives them to the models
    variable size_range {1e-7 1e-3}
    variable spacing {x 320 y 220 columns 6}
}

proc rocsa::schematic::valid_name {name} {
    return [regexp {^[A-Za-z0-9_]+$} $name]
}

# pins of a kit symbol in netlist order, with their positions
proc rocsa::schematic::kit_pins {kind} {
    variable kit_pins
    if {[info exists kit_pins($kind)]} {
        return $kit_pins($kind)
    }
    set path [rocsa::kit_file libs.tech xschem sg13g2_pr $kind.sym]
    set pins {}
    foreach line [split [rocsa::read_text $path] \n] {
        if {![regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$} $line -> x1 y1 x2 y2 attributes]} {
            continue
        }
        if {![regexp {(?:^|\s)name=(\S+)} $attributes -> pin]} {
            rocsa::fail "$path: pin without a name: $line"
        }
        set number [llength $pins]
        regexp {sim_pinnumber=(\d+)} $attributes -> number
        lappend pins [list $number $pin [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    if {[llength $pins] == 0} {
        rocsa::fail "$path: no pins found"
    }
    set result {}
    foreach pin [lsort -integer -index 0 $pins] {
        lappend result [lindex $pin 1] [lrange $pin 2 3]
    }
    set kit_pins($kind) $result
    return $result
}

proc rocsa::schematic::direction {port} {
    # the generator gives no directions, so the port name decides (inp, outn, vcc)
    if {[string match -nocase in* $port]} {
        return in
    }
    if {[string match -nocase out* $port]} {
        return out
    }
    return inout
}

# pin positions of a cell's own symbol: inputs left, outputs right, the rest on the shorter side
proc rocsa::schematic::cell_pins {ports} {
    set left 0
    set right 0
    set result {}
    foreach port $ports {
        set side [direction $port]
        if {$side eq "inout"} {
            set side [expr {$left <= $right ? "in" : "out"}]
        }
        if {$side eq "in"} {
            lappend result $port [list -100 [expr {$left * 20}]]
            incr left
        } else {
            lappend result $port [list 100 [expr {$right * 20}]]
            incr right
        }
    }
    return $result
}

proc rocsa::schematic::pins_of {cells kind} {
    variable kit_kinds
    if {[dict exists $cells $kind]} {
        return [cell_pins [dict get $cells $kind ports]]
    }
    if {[dict exists $kit_kinds $kind]} {
        return [kit_pins $kind]
    }
    rocsa::fail "unknown device kind '$kind'"
}

# nets of a device in the order the netlist gives them
proc rocsa::schematic::expected_nets {cells device} {
    variable resistors
    set pins [dict get $device pins]
    set nets {}
    foreach {pin position} [pins_of $cells [dict get $device kind]] {
        lappend nets [dict get $pins $pin]
    }
    if {[dict get $device kind] in $resistors} {
        lappend nets gnd
    }
    return $nets
}

# input checks

proc rocsa::schematic::validate {cells} {
    variable kit_kinds
    if {[llength $cells] == 0 || [llength $cells] % 2} {
        rocsa::fail "no cells, or a garbled cell list"
    }
    dict for {cell body} $cells {
        if {![valid_name $cell]} {
            rocsa::fail "bad cell name '$cell'"
        }
        if {[dict exists $kit_kinds $cell]} {
            rocsa::fail "cell $cell has the name of a kit device"
        }
        foreach key {ports devices} {
            if {[catch {dict get $body $key}]} {
                rocsa::fail "cell $cell: no $key"
            }
        }
        set ports [dict get $body ports]
        if {[llength $ports] == 0} {
            rocsa::fail "cell $cell: no ports"
        }
        if {[llength [lsort -unique -nocase $ports]] != [llength $ports]} {
            rocsa::fail "cell $cell: a port is listed twice"
        }
        foreach port $ports {
            if {![valid_name $port]} {
                rocsa::fail "cell $cell: bad port name '$port'"
            }
        }
        if {[llength [dict get $body devices]] == 0} {
            rocsa::fail "cell $cell: no devices"
        }
        set names {}
        foreach device [dict get $body devices] {
            validate_device $cells $cell $device
            lappend names [string tolower [dict get $device name]]
        }
        if {[llength [lsort -unique $names]] != [llength $names]} {
            rocsa::fail "cell $cell: a device name is used twice"
        }
    }
    dict for {cell body} $cells {
        check_cycle $cells $cell [list $cell]
    }
}

proc rocsa::schematic::validate_device {cells cell device} {
    variable kit_kinds
    if {[llength $device] % 2} {
        rocsa::fail "cell $cell: garbled device '$device'"
    }
    foreach key {name kind pins params} {
        if {![dict exists $device $key]} {
            rocsa::fail "cell $cell: device without $key: $device"
        }
    }
    set name [dict get $device name]
    set kind [dict get $device kind]
    set where "cell $cell, device $name"
    if {![valid_name $name]} {
        rocsa::fail "$where: bad device name"
    }
    set pins [dict get $device pins]
    set params [dict get $device params]
    if {[llength $pins] % 2 || [llength $params] % 2} {
        rocsa::fail "$where: garbled pins or params"
    }
    set symbol_pins [dict keys [pins_of $cells $kind]]
    if {[lsort [dict keys $pins]] ne [lsort $symbol_pins]} {
        rocsa::fail "$where: pins [lsort [dict keys $pins]] do not match the $kind pins [lsort $symbol_pins]"
    }
    dict for {pin net} $pins {
        if {![valid_name $net]} {
            rocsa::fail "$where: bad net name '$net' on pin $pin"
        }
    }

    # repeated devices are repeated instances, never m=
    if {[dict exists $cells $kind]} {
        if {[llength $params] > 0} {
            rocsa::fail "$where: an instance of cell $kind takes no parameters"
        }
        return
    }
    set rule [dict get $kit_kinds $kind]
    foreach key [dict keys $params] {
        if {$key ni [dict get $rule required] && ![dict exists $rule defaults $key]} {
            rocsa::fail "$where: parameter '$key' is not allowed on $kind"
        }
    }
    foreach key [dict get $rule required] {
        if {![dict exists $params $key]} {
            rocsa::fail "$where: parameter '$key' is missing"
        }
    }
    dict for {key value} $params {
        if {![regexp {^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?[a-zA-Z]*$} $value]} {
            rocsa::fail "$where: $key = '$value' is not a number"
        }
    }
}

proc rocsa::schematic::check_cycle {cells cell path} {
    foreach device [dict get $cells $cell devices] {
        set kind [dict get $device kind]
        if {![dict exists $cells $kind]} {
            continue
        }
        if {$kind in $path} {
            rocsa::fail "cell $cell instantiates $kind, which contains it ([join [concat $path $kind] { > }])"
        }
        check_cycle $cells $kind [concat $path $kind]
    }
}

# sheet and symbol text

proc rocsa::schematic::header {} {
    variable version
    return "v {$version}\nG {}\nK {}\nV {}\nS {}\nE {}\nT {written by rocsa schematic from design/ppa5g/sizing.tcl; rerun it, never edit} -300 -200 0 0 0.3 0.3 {}\n"
}

proc rocsa::schematic::number {value} {
    if {$value == round($value)} {
        return [expr {round($value)}]
    }
    return $value
}

proc rocsa::schematic::symbol_text {cell ports} {
    variable version
    set pins [cell_pins $ports]
    set left [set right 0]
    foreach {port position} $pins {
        if {[lindex $position 0] < 0} {incr left} else {incr right}
    }
    set bottom [expr {max($left, $right) * 20}]

    set text "v {$version}\nG {}\n"
    append text "K {type=subcircuit\nformat=\"X@name @pinlist @symname\"\ntemplate=\"name=1\"\n}\nV {}\nS {}\nE {}\n"
    foreach {x1 y1 x2 y2} [list -80 -20 80 -20  80 -20 80 $bottom  80 $bottom -80 $bottom  -80 $bottom -80 -20] {
        append text "L 4 $x1 $y1 $x2 $y2 {}\n"
    }
    foreach {port position} $pins {
        lassign $position x y
        set edge [expr {$x < 0 ? -80 : 80}]
        append text "L 7 $x $y $edge $y {}\n"
        append text "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=[direction $port]}\n"
        if {$x < 0} {
            append text "T {$port} -75 [expr {$y - 6}] 0 0 0.2 0.2 {}\n"
        } else {
            append text "T {$port} 75 [expr {$y - 6}] 0 1 0.2 0.2 {}\n"
        }
    }
    append text "T {@symname} -75 [expr {$bottom + 5}] 0 0 0.3 0.3 {}\n"
    append text "T {@name} -75 -45 0 0 0.2 0.2 {}\n"
    return $text
}

proc rocsa::schematic::attributes {device} {
    variable kit_kinds
    variable resistors
    set kind [dict get $device kind]
    set name [dict get $device name]
    if {![dict exists $kit_kinds $kind]} {
        return "name=$name"
    }
    set params [dict merge [dict get $kit_kinds $kind defaults] [dict get $device params]]
    set words [list name=$name model=$kind spiceprefix=X]
    dict for {key value} $params {
        lappend words $key=$value
    }
    if {$kind ne "npn13G2"} {
        lappend words m=1
    }

    # the kit's resistor symbols default the body to sub!, which nothing ties to gnd
    if {$kind in $resistors} {
        lappend words body=gnd
    }
    return [join $words]
}

proc rocsa::schematic::sheet_text {cells cell} {
    variable spacing
    variable kit_kinds
    set body [dict get $cells $cell]
    set text [header]
    set label 0

    # ports
    set index 0
    foreach port [dict get $body ports] {
        set symbol [dict get {in ipin out opin inout iopin} [direction $port]]
        set y [expr {$index * 40}]
        incr index
        append text "C {devices/$symbol.sym} -300 $y 0 0 {name=p$index lab=$port}\n"
    }

    # devices on a grid, each pin wired out to a labelled stub
    set index 0
    foreach device [dict get $body devices] {
        set kind [dict get $device kind]
        set column [expr {$index % [dict get $spacing columns]}]
        set row [expr {$index / [dict get $spacing columns]}]
        set x0 [expr {$column * [dict get $spacing x]}]
        set y0 [expr {$row * [dict get $spacing y]}]
        incr index
        if {[dict exists $kit_kinds $kind]} {
            set symbol sg13g2_pr/$kind.sym
        } else {
            set symbol $kind.sym
        }
        append text "C {$symbol} $x0 $y0 0 0 {[attributes $device]}\n"
        set pins [dict get $device pins]
        foreach {pin position} [pins_of $cells $kind] {
            lassign $position px py
            set x [number [expr {$x0 + $px}]]
            set y [number [expr {$y0 + $py}]]
            if {abs($px) > abs($py)} {
                set ex [expr {$x + ($px < 0 ? -20 : 20)}]
                set ey $y
            } else {
                set ex $x
                set ey [expr {$y + ($py < 0 ? -20 : 20)}]
            }
            set net [dict get $pins $pin]
            set flip [expr {$px < 0 ? 0 : 1}]
            incr label
            append text "N $x $y $ex $ey {lab=$net}\n"
            append text "C {devices/lab_pin.sym} $ex $ey 0 $flip {name=l$label sig_type=std_logic lab=$net}\n"
        }
    }
    return $text
}

proc rocsa::schematic::write {cells folder} {
    validate $cells
    file mkdir $folder
    set written {}
    dict for {cell body} $cells {
        lappend written [rocsa::write_text [file join $folder $cell.sym] [symbol_text $cell [dict get $body ports]]]
        lappend written [rocsa::write_text [file join $folder $cell.sch] [sheet_text $cells $cell]]
    }
    return $written
}

# xschem batch netlist

proc rocsa::schematic::xschem_command {cell folder outdir} {
    set rcfile [rocsa::kit_file libs.tech xschem xschemrc]
    set settings {set undo_type memory; set top_is_subckt 1; set lvs_netlist 0; set spiceprefix 1; set flat_netlist 0}
    return [list xschem -r -n -s -q -x --rcfile $rcfile --tcl $settings \
        -o [file normalize $outdir] -N $cell.spice [file normalize [file join $folder $cell.sch]]]
}

proc rocsa::schematic::netlist {cell folder outdir} {
    if {[auto_execok xschem] eq ""} {
        rocsa::fail "xschem is not on the PATH"
    }
    set sheet [file join $folder $cell.sch]
    if {![file readable $sheet]} {
        rocsa::fail "cannot read $sheet"
    }
    if {![info exists ::env(HOME)] || $::env(HOME) eq ""} {
        rocsa::fail "HOME is not set, and xschem keeps its state in HOME/.xschem"
    }
    file mkdir [file join $::env(HOME) .xschem]
    file mkdir $outdir
    set output [file join $outdir $cell.spice]
    set log [file join $outdir $cell.xschem.log]
    file delete $output $log

    # the kit's xschemrc reads PWD and PDK, and adds XSCHEM_USER_LIBRARY_PATH to the symbol path,
    # which is how the design's own symbols are found from any working folder
    set environment [list PWD=[pwd] PDK_ROOT=[file dirname [rocsa::kit_root]] PDK=$rocsa::kit \
        XSCHEM_USER_LIBRARY_PATH=[file normalize $folder]]
    set status [catch {exec env {*}$environment {*}[xschem_command $cell $folder $outdir] < /dev/null >& $log} message]
    set text ""
    catch {set text [rocsa::read_text $log]}
    if {$status} {
        rocsa::fail "xschem failed on $sheet ($message), see $log"
    }
    foreach pattern {
        {Tcl_AppInit\(\) error.*}
        {can not execute .*}
        {Symbol not found.*}
    } {
        if {[regexp -line $pattern $text line]} {
            rocsa::fail "xschem on $sheet: [string trim $line]"
        }
    }
    if {![file exists $output] || [file size $output] == 0} {
        rocsa::fail "xschem wrote no netlist for $sheet"
    }
    return $output
}

# netlist checks

proc rocsa::schematic::parse {path} {
    set lines [rocsa::spice_lines [rocsa::read_text $path]]

    set blocks [dict create]
    set current ""
    foreach line $lines {
        if {[string match -nocase "*IS MISSING*" $line]} {
            rocsa::fail "$path: [string trim $line]"
        }
        if {[string match -nocase "*sub!*" $line]} {
            rocsa::fail "$path: a sub! net is not tied to gnd: [string trim $line]"
        }
        set line [string trim $line]
        if {$line eq "" || [string match "\\**" $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$current ne "" || [llength $words] < 2} {
                rocsa::fail "$path: unexpected line: $line"
            }
            set current [lindex $words 1]
            if {[dict exists $blocks $current]} {
                rocsa::fail "$path: subcircuit $current is defined twice"
            }
            dict set blocks $current [dict create ports [lrange $words 2 end] devices {}]
            continue
        }
        if {$first eq ".ends"} {
            if {$current eq ""} {
                rocsa::fail "$path: .ends outside a subcircuit"
            }
            set current ""
            continue
        }
        if {$current eq "" || [string index $first 0] ne "x" || [llength $words] < 3} {
            rocsa::fail "$path: unexpected line: $line"
        }
        set bare {}
        set params {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } elseif {[dict size $params] > 0} {
                rocsa::fail "$path: unexpected line: $line"
            } else {
                lappend bare $word
            }
        }
        set device [dict create name [lindex $words 0] kind [lindex $bare end] nets [lrange $bare 0 end-1] params $params]
        dict with blocks $current {
            lappend devices $device
        }
    }
    if {$current ne ""} {
        rocsa::fail "$path: subcircuit $current has no .ends"
    }
    return $blocks
}

# a SPICE number in SI units; a bare number stands as it is, so a bare size is in metres.
# Unit letters after the scale (10um) are not read, and such a value fails.
proc rocsa::schematic::spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?$} $text -> number suffix]} {
        rocsa::fail "'$text' is not a SPICE number"
    }
    set scale 1
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$number * $scale}]
}

# w and l of every kit device that takes them must lie within 0.1 um to 1 mm
proc rocsa::schematic::check_sizes {path blocks} {
    variable kit_kinds
    variable size_range
    lassign $size_range low high
    set sized {}
    dict for {kind rule} $kit_kinds {
        if {"w" in [dict get $rule required] && "l" in [dict get $rule required]} {
            lappend sized $kind
        }
    }
    dict for {cell block} $blocks {
        foreach device [dict get $block devices] {
            if {[dict get $device kind] ni $sized} {
                continue
            }
            set where "$path, cell $cell, device [dict get $device name]"
            foreach key {w l} {
                if {![dict exists $device params $key]} {
                    rocsa::fail "$where: no $key"
                }
                set text [dict get $device params $key]
                if {[catch {spice_value $text} value]} {
                    rocsa::fail "$where: $key=$text is not a SPICE number"
                }

                # the bounds hold with a margin of rounding, so that 0.1u and 1m themselves pass
                if {$value < $low * (1 - 1e-9) || $value > $high * (1 + 1e-9)} {
                    rocsa::fail "$where: $key=$text is [format %g $value] m, outside 0.1 um to 1 mm"
                }
            }
        }
    }
}

proc rocsa::schematic::count {devices} {
    set counts [dict create]
    foreach device $devices {
        dict incr counts [dict get $device kind]
    }
    return $counts
}

proc rocsa::schematic::compare_counts {where listed found} {
    foreach kind [lsort -unique [concat [dict keys $listed] [dict keys $found]]] {
        set wanted 0
        set got 0
        if {[dict exists $listed $kind]} {set wanted [dict get $listed $kind]}
        if {[dict exists $found $kind]} {set got [dict get $found $kind]}
        if {$wanted != $got} {
            rocsa::fail "$where: $got $kind in the netlist, $wanted in the device list"
        }
    }
}

proc rocsa::schematic::check_block {cells cell block path} {
    set where "$path, cell $cell"
    set body [dict get $cells $cell]
    if {[dict get $block ports] ne [dict get $body ports]} {
        rocsa::fail "$where: subcircuit ports [dict get $block ports], cell ports [dict get $body ports]"
    }
    set listed [count [dict get $body devices]]
    set found [count [dict get $block devices]]
    compare_counts $where $listed $found

    set lines [dict create]
    foreach line [dict get $block devices] {
        set name [string tolower [dict get $line name]]
        if {[dict exists $lines $name]} {
            rocsa::fail "$where: device [dict get $line name] appears twice"
        }
        dict set lines $name $line
    }
    foreach device [dict get $body devices] {
        set name X[dict get $device name]
        if {![dict exists $lines [string tolower $name]]} {
            rocsa::fail "$where: device $name is not in the netlist"
        }
        set line [dict get $lines [string tolower $name]]
        if {[dict get $line kind] ne [dict get $device kind]} {
            rocsa::fail "$where: device $name is [dict get $line kind] in the netlist, [dict get $device kind] in the device list"
        }
        set nets [expected_nets $cells $device]
        if {[dict get $line nets] ne $nets} {
            rocsa::fail "$where: device $name connects [dict get $line nets], the device list says $nets"
        }
        dict for {key value} [dict get $device params] {
            set key [string tolower $key]
            if {![dict exists $line params $key] || [dict get $line params $key] ne $value} {
                rocsa::fail "$where: device $name lost $key=$value"
            }
        }
    }
    return $found
}

# every subcircuit in the file must be a cell, and the named cell and all it instantiates must be there
proc rocsa::schematic::check {cells cell path} {
    validate $cells
    if {![dict exists $cells $cell]} {
        rocsa::fail "no cell $cell in the device lists"
    }
    set blocks [parse $path]
    check_sizes $path $blocks
    foreach name [dict keys $blocks] {
        if {![dict exists $cells $name]} {
            rocsa::fail "$path: subcircuit $name is not a cell of the design"
        }
    }
    set needed [list $cell]
    set result [dict create]
    while {[llength $needed] > 0} {
        set name [lindex $needed 0]
        set needed [lrange $needed 1 end]
        if {[dict exists $result $name]} {
            continue
        }
        if {![dict exists $blocks $name]} {
            rocsa::fail "$path: no .subckt $name"
        }
        dict set result $name [check_block $cells $name [dict get $blocks $name] $path]
        foreach device [dict get $cells $name devices] {
            if {[dict exists $cells [dict get $device kind]]} {
                lappend needed [dict get $device kind]
            }
        }
    }
    return [dict get $result $cell]
}

proc rocsa::schematic::summary {cell counts} {
    set total 0
    set parts {}
    foreach kind [lsort [dict keys $counts]] {
        incr total [dict get $counts $kind]
        lappend parts "$kind [dict get $counts $kind]"
    }
    return [format "%-10s %3d devices: %s" $cell $total [join $parts {, }]]
}

proc rocsa::schematic::main {args} {
    if {[llength $args] > 0} {
        rocsa::fail "usage: rocsa schematic"
    }
    foreach command {::rocsa::sizing::load ::rocsa::circuit::cells} {
        if {[info commands $command] eq ""} {
            rocsa::fail "$command is not defined (rocsa/sizing.tcl or rocsa/circuit.tcl is missing)"
        }
    }
    set sizing [rocsa::sizing::load [rocsa::path design ppa5g sizing.tcl]]
    set cells [rocsa::circuit::cells $sizing]
    foreach cell {ppa5g ppa_bias} {
        if {![dict exists $cells $cell]} {
            rocsa::fail "the circuit has no cell $cell"
        }
    }
    write $cells [rocsa::path design ppa5g]
    foreach cell [dict keys $cells] {
        set path [netlist $cell [rocsa::path design ppa5g] [rocsa::path build netlist]]
        puts [summary $cell [check $cells $cell $path]]
    }
}

rocsa::command schematic rocsa::schematic::main "write design/ppa5g/*.sch and netlist them"
