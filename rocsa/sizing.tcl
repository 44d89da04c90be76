namespace eval rocsa::sizing {
    # every name a sizing file must set, and whether it is a count or a device
    variable counts {
        input_units cascode_units input_dummies cascode_dummies core_small_units core_large_units
        level_shift_units core_mirror_units replica_units replica_mirror_units buffer_sink_units
        cascode_mirror_units cascode_sink_units
    }
    variable resistors {
        degeneration termination load reference startup replica_base replica_zero cascode_drop
    }
    variable capacitors {
        coupling_cap cascode_base_cap supply_cap replica_cap input_bias_cap cascode_bias_cap
    }
    variable transistors {mirror}
}

# the file runs in a safe interpreter, so it can only set values
proc rocsa::sizing::load {path} {
    set text [rocsa::read_text $path]
    set interp [interp create -safe]
    set status [catch {$interp eval $text} message]
    if {$status} {
        interp delete $interp
        rocsa::fail "$path: $message"
    }
    set sizing [dict create]
    foreach name [$interp eval {info vars}] {
        if {[$interp eval [list array exists $name]] || $name in {auto_path tcl_interactive tcl_version tcl_patchLevel}} {
            continue
        }
        dict set sizing $name [$interp eval [list set $name]]
    }
    interp delete $interp
    check $sizing $path
    return $sizing
}

# plain decimals only, because Tcl would also read 0x1a or 1e999 as a number
proc rocsa::sizing::positive {value} {
    return [expr {[regexp {^[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]{1,2})?$} $value] && $value > 0}]
}

proc rocsa::sizing::check {sizing origin} {
    variable counts
    variable resistors
    variable capacitors
    variable transistors
    foreach name [concat $counts $resistors $capacitors $transistors] {
        if {![dict exists $sizing $name]} {
            rocsa::fail "$origin: $name is not set"
        }
    }
    foreach name $counts {
        set value [dict get $sizing $name]
        if {![regexp {^[0-9]+$} $value] || $value < 1} {
            rocsa::fail "$origin: $name = '$value' is not a count of one or more"
        }
    }
    foreach name [concat $resistors $capacitors $transistors] {
        set value [dict get $sizing $name]
        if {[llength $value] % 2} {
            rocsa::fail "$origin: $name is garbled: $value"
        }
        foreach key {w l} {
            if {![dict exists $value $key] || ![positive [dict get $value $key]]} {
                rocsa::fail "$origin: $name has no positive $key"
            }
        }
    }
    foreach name $capacitors {
        set value [dict get $sizing $name]
        if {[dict exists $value units] && (![regexp {^[0-9]+$} [dict get $value units]] || [dict get $value units] < 1)} {
            rocsa::fail "$origin: $name has a unit count that is not one or more"
        }
        foreach key {w l} {
            if {[dict get $value $key] > 30} {
                rocsa::fail "$origin: $name is [dict get $value $key] um in $key, past the 30 um of one cmim"
            }
        }
    }
    foreach name $resistors {
        set kind [dict get $sizing $name]
        if {![dict exists $kind kind] || [dict get $kind kind] ni {rsil rppd rhigh}} {
            rocsa::fail "$origin: $name is not an rsil, rppd or rhigh resistor"
        }
    }
    foreach name {input_dummies cascode_dummies} {
        if {[dict get $sizing $name] % 2} {
            rocsa::fail "$origin: $name must be even, one dummy at each row end"
        }
    }
    foreach name {input_units cascode_units} {
        if {[dict get $sizing $name] % 2} {
            rocsa::fail "$origin: $name must be even to split over two common-centroid rows"
        }
    }
}
