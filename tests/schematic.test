source [file join [file dirname [file normalize [info script]]] common.tcl]

# a cell with one device of each kind the size check covers; tests/cases/tiny.spice is its netlist
set tiny {
    tiny {
        ports {a b vcc gnd}
        devices {
            {name r1 kind rsil pins {P a M b} params {w 1u l 2u}}
            {name m1 kind sg13_lv_nmos pins {D a G b S gnd B gnd} params {w 1u l 0.13u}}
            {name c1 kind cap_cmim pins {c0 a c1 gnd} params {w 5u l 5u}}
            {name q1 kind npn13G2 pins {C vcc B a E gnd S gnd} params {Nx 1}}
            {name q2 kind npn13G2 pins {C vcc B b E gnd S gnd} params {Nx 1}}
        }
    }
}

# sheets of the cells in a scratch folder, netlisted by xschem and checked
proc netlist_checked {cells name {edit ""}} {
    set folder [scratch $name]
    rocsa::schematic::write $cells $folder
    if {$edit ne ""} {
        {*}$edit [file join $folder tiny.sch]
    }
    set path [rocsa::schematic::netlist tiny $folder [file join $folder netlist]]
    return [rocsa::schematic::check $cells tiny $path]
}

proc case_check {case} {
    return [rocsa::schematic::check $::tiny tiny [file join $::cases $case]]
}

# SPICE numbers

set values {
    10u 1e-5  100n 1e-7  1m 1e-3  1M 1e-3  1meg 1e6  1MEG 1e6  2.5e-6 2.5e-6  10 10
    1.5U 1.5e-6  25mil 635e-6  .5u 5e-7  3k 3e3  2g 2e9  1t 1e12  4p 4e-12  5f 5e-15  6a 6e-18
    -1u -1e-6
}
foreach {text value} $values {
    test schematic-value-$text "$text reads as $value" -body {
        set got [rocsa::schematic::spice_value $text]
        expr {abs($got - $value) <= 1e-12*abs($value) ? "ok" : $got}
    } -result ok
}

foreach text {10q u "" 1e 10um {{w}} 1..2 w=1u} {
    test schematic-value-garbled-[expr {$text eq "" ? "empty" : $text}] "'$text' is not a SPICE number" -body {
        error_of {rocsa::schematic::spice_value $text}
    } -result "'$text' is not a SPICE number"
}

# device sizes

test schematic-sizes-inside {sizes on and just inside 0.1 um and 1 mm pass} -body {
    set path [file join $cases sizes inside.spice]
    rocsa::schematic::check_sizes $path [rocsa::schematic::parse $path]
} -result {}

set outside [lsort [glob -nocomplain [file join $cases sizes *.spice]]]
test schematic-sizes-cases {the failing size cases are there} -body {
    expr {[llength $outside] >= 9}
} -result 1

foreach path $outside {
    set name [file rootname [file tail $path]]
    if {$name eq "inside"} {
        continue
    }
    test schematic-sizes-$name "the size check fails on sizes/$name.spice" -body {
        if {![regexp -line {^\* fails: (\S+) (\S+)$} [rocsa::read_text $path] -> device key]} {
            error "$path names no device that must fail"
        }
        set message [error_of {rocsa::schematic::check_sizes $path [rocsa::schematic::parse $path]}]
        if {[string match "$path, cell sizes, device $device: *$key*" $message]} {
            set message ok
        }
        set message
    } -result ok
}

test schematic-sizes-bare-flow {a bare w=10 in a device list goes through xschem and fails as 10 m} -body {
    set cells $tiny
    dict set cells tiny devices [lreplace [dict get $cells tiny devices] 1 1 \
        {name m1 kind sg13_lv_nmos pins {D a G b S gnd B gnd} params {w 10 l 0.13u}}]
    error_of {netlist_checked $cells bare}
} -match glob -result {*, cell tiny, device Xm1: w=10 is 10 m, outside 0.1 um to 1 mm}

test schematic-sizes-driver {the driver's own netlist holds every size within range} -body {
    set tree [tree_copy driver_sizes]
    set run [rocsa_in $tree {} schematic]
    set path [file join $tree build netlist ppa5g.spice]
    if {[dict get $run status]} {
        error "rocsa schematic failed: [dict get $run stderr]"
    }
    rocsa::schematic::check_sizes $path [rocsa::schematic::parse $path]
} -result {}

# netlist checks

test schematic-tiny-good {the tiny netlist passes} -body {
    case_check tiny.spice
} -result {rsil 1 sg13_lv_nmos 1 cap_cmim 1 npn13G2 2}

test schematic-tiny-flow {xschem writes a tiny netlist that passes, as the case has it} -body {
    netlist_checked $tiny flow
} -result {rsil 1 sg13_lv_nmos 1 cap_cmim 1 npn13G2 2}

test schematic-is-missing {a device that xschem marks IS MISSING fails} -body {
    error_of {case_check tiny_missing.spice}
} -match glob -result {*tiny_missing.spice: *  r1 -  rsilx  IS MISSING !!!!}

test schematic-symbol-missing {a sheet whose symbol xschem cannot find fails} -body {
    error_of {netlist_checked $tiny symbol {apply {{path} {
        rocsa::write_text $path [string map {sg13g2_pr/rsil.sym sg13g2_pr/rsilx.sym} [rocsa::read_text $path]]
    }}}}
} -match glob -result {xschem on *tiny.sch: Symbol not found: sg13g2_pr/rsilx.sym}

test schematic-sub {a body on sub! fails} -body {
    error_of {case_check tiny_sub.spice}
} -match glob -result {*tiny_sub.spice: a sub! net is not tied to gnd: Xr1 a b sub! rsil *}

test schematic-count-fewer {a netlist with a device fewer than the list fails} -body {
    error_of {case_check tiny_fewer.spice}
} -match glob -result {*tiny_fewer.spice, cell tiny: 1 npn13G2 in the netlist, 2 in the device list}

test schematic-count-more {a netlist with a device more than the list fails} -body {
    error_of {case_check tiny_more.spice}
} -match glob -result {*tiny_more.spice, cell tiny: 3 npn13G2 in the netlist, 2 in the device list}

test schematic-netlist-missing {a netlist that is not there fails} -body {
    error_of {case_check no_such.spice}
} -match glob -result {cannot read *no_such.spice}

test schematic-no-xschem {netlisting without xschem on the PATH fails} -body {
    without_tools {error_of {netlist_checked $tiny no_xschem}}
} -result {xschem is not on the PATH}

# garbled sheets

proc truncate {fraction path} {
    set text [rocsa::read_text $path]
    rocsa::write_text $path [string range $text 0 [expr {int([string length $text] * $fraction)}]]
}

proc truncate_before_last_device {path} {
    set text [rocsa::read_text $path]
    set last [lindex [regexp -all -indices -line -inline {^C \{sg13g2_pr/} $text] end 0]
    rocsa::write_text $path [string range $text 0 [expr {$last - 1}]]
}

test schematic-truncated-middle {a sheet cut in the middle of a line fails} -body {
    outcome {netlist_checked $tiny cut_middle {truncate 0.5}}
} -result fails

test schematic-truncated-device {a sheet cut before its last device fails} -body {
    error_of {netlist_checked $tiny cut_device truncate_before_last_device}
} -match glob -result {*, cell tiny: 1 npn13G2 in the netlist, 2 in the device list}

test schematic-empty-sheet {an empty sheet fails} -body {
    outcome {netlist_checked $tiny empty {apply {{path} {rocsa::write_text $path ""}}}}
} -result fails

# HOME, where xschem keeps its state

test schematic-home-empty {with an empty HOME the step works and makes ~/.xschem, or fails loudly} -body {
    set tree [tree_copy home_empty]
    set home [scratch home_empty_home]
    set run [rocsa_in $tree [list HOME=$home] schematic]
    set netlist [file join $tree build netlist ppa5g.spice]
    if {[dict get $run status]} {
        expr {[string trim [dict get $run stderr]] ne "" ? "failed loudly" : "failed silently"}
    } else {
        set problems {}
        if {![file isdirectory [file join $home .xschem]]} {
            lappend problems "no ~/.xschem"
        }
        if {![file exists $netlist] || [string match -nocase "*IS MISSING*" [rocsa::read_text $netlist]]} {
            lappend problems "no clean netlist"
        }
        if {![regexp -line {^ppa5g\s+\d+ devices: } [dict get $run stdout]]} {
            lappend problems "no summary: [dict get $run stdout]"
        }
        expr {$problems eq {} ? "works" : $problems}
    }
} -match regexp -result {^(works|failed loudly)$}

test schematic-home-unset {with HOME unset the step fails loudly and writes no netlist} -body {
    set tree [tree_copy home_unset]
    set run [rocsa_in $tree {-u HOME} schematic]
    list [dict get $run status] [string trim [dict get $run stderr]] \
        [llength [glob -nocomplain [file join $tree build netlist *.spice]]]
} -result {1 {rocsa schematic: HOME is not set, and xschem keeps its state in HOME/.xschem} 0}

# nmos mirrors of the bias cell

# every nmos of a cell whose gate is not the drain of a diode-connected nmos, or whose source or
# bulk is off gnd; the nets are D G S B
proc unmirrored {block} {
    set diodes {}
    set nmos {}
    foreach device [dict get $block devices] {
        if {[dict get $device kind] ne "sg13_lv_nmos"} {
            continue
        }
        lassign [dict get $device nets] d g s b
        lappend nmos [list [dict get $device name] $d $g $s $b]
        if {$d eq $g} {
            lappend diodes $g
        }
    }
    set wrong {}
    foreach device $nmos {
        lassign $device name d g s b
        if {$g ni $diodes || $s ne "gnd" || $b ne "gnd"} {
            lappend wrong $name
        }
    }
    return [list [llength $nmos] $wrong]
}

test schematic-bias-nmos {the bias cell holds the sizing's nmos units, and every sink's gate is tied to a diode-connected nmos} -body {
    set tree [tree_copy bias_nmos]
    set run [rocsa_in $tree {} schematic]
    if {[dict get $run status]} {
        error "rocsa schematic failed: [dict get $run stderr]"
    }
    set sizing [rocsa::sizing::load [file join $tree design ppa5g sizing.tcl]]
    set units [expr {[dict get $sizing sink_diode_units] + [dict get $sizing buffer_sink_units] + [dict get $sizing cascode_sink_units]}]
    set block [dict get [rocsa::schematic::parse [file join $tree build netlist ppa5g.spice]] ppa_bias]
    lassign [unmirrored $block] count wrong
    list [expr {$count == $units}] [expr {$count >= 3}] $wrong
} -result {1 1 {}}

test schematic-bias-nmos-cases {a sink gate on another net, a source off gnd and a cell with no diode are found} -body {
    set diode {name Xmn0 kind sg13_lv_nmos nets {ng ng gnd gnd}}
    set sink {name Xmn1 kind sg13_lv_nmos nets {vb1 ng gnd gnd}}
    list [unmirrored [dict create devices [list $diode $sink]]] \
        [unmirrored [dict create devices [list $diode [dict replace $sink nets {vb1 nb gnd gnd}]]]] \
        [unmirrored [dict create devices [list [dict replace $sink nets {vb1 ng t gnd}] $diode]]] \
        [unmirrored [dict create devices [list $sink]]]
} -result {{2 {}} {2 Xmn1} {2 Xmn1} {1 Xmn1}}

finish
