# kit files, read as the simulator reads them

proc model_file {name} {
    return [rocsa::kit_file libs.tech ngspice models $name]
}

# a SPICE expression evaluated with the values given; names are case-blind, as in SPICE
proc spice_value {text values} {
    set text [string tolower [string trim $text " '\{\}"]]
    set expression [regsub -all {(^|[^0-9a-z_.])([a-z_][a-z0-9_]*)} $text {\1[dict get $values \2]}]
    return [expr $expression]
}

# the .param values of one section of a corner library
proc library_params {name section} {
    set lines [split [rocsa::read_text [model_file $name]] \n]
    set start [lsearch -regexp -nocase $lines "^\\.lib\\s+$section\\s*\$"]
    if {$start < 0} {
        error "[model_file $name]: no section $section"
    }
    set values [dict create]
    foreach line [lrange $lines $start+1 end] {
        if {[regexp -nocase {^\s*\.endl} $line]} {
            break
        }
        if {[regexp {^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> parameter value]} {
            dict set values [string tolower $parameter] [spice_value $value $values]
        }
    }
    return $values
}

# the .param lines that open a subcircuit, evaluated in order over the instance's own values
proc subckt_values {name subckt instance} {
    set lines [split [rocsa::read_text [model_file $name]] \n]
    set start [lsearch -regexp -nocase $lines "^\\.subckt\\s+$subckt\\s"]
    if {$start < 0} {
        error "[model_file $name]: no subcircuit $subckt"
    }
    set values [dict create]
    foreach line [lrange $lines $start+1 end] {
        if {![regexp {^\s*(\.param|\+)(.*)$} $line -> lead rest]} {
            break
        }
        foreach {pair parameter value} [regexp -all -inline {(\w+)=(\S+)} $rest] {
            set parameter [string tolower $parameter]
            if {[dict exists $instance $parameter]} {
                dict set values $parameter [dict get $instance $parameter]
            } else {
                dict set values $parameter [spice_value $value $values]
            }
        }
    }
    return $values
}

# the raw parameters of a .model card, the first one after the subcircuit line if one is named
proc model_card {name subckt model} {
    set text [rocsa::read_text [model_file $name]]
    set start 0
    if {$subckt ne ""} {
        regexp -nocase -indices "\\.subckt\\s+$subckt\\s" $text where
        set start [lindex $where 0]
    }
    if {![regexp -nocase -start $start "\\.model\\s+$model\\s\[^\\n\]*\\n(?:\\+\[^\\n\]*\\n)*" $text card]} {
        error "[model_file $name]: no model $model"
    }
    regsub -all -line {;.*$} $card "" card
    regsub -all {\s*=\s*} $card = card
    set values [dict create]
    foreach {pair parameter value} [regexp -all -inline {(\w+)=('[^']*'|[^\s()]+)} $card] {
        dict set values [string tolower $parameter] $value
    }
    return $values
}

# the default tnom of the kit's resistor model, from its Verilog-A source
proc r3_tnom {} {
    set text [rocsa::read_text [rocsa::kit_file libs.tech verilog-a r3_cmc r3_cmc.va]]
    if {![regexp {MPRcc\(\s*tnom\s*,\s*([-+0-9.eE]+)\s*,} $text -> tnom]} {
        error "r3_cmc.va: no tnom default"
    }
    return $tnom
}

# a card parameter over the subcircuit's values, or the model's default of 0 where the card has none
proc card_value {card values parameter} {
    if {![dict exists $card $parameter]} {
        return 0.0
    }
    return [spice_value [dict get $card $parameter] $values]
}

# a resistor from its subcircuit and model card: sheet resistance over the squares, widened by
# the subcircuit's weff and then again by the card's xw (in um), plus the head resistance rz
# at each of the two contacts, each part with its own temperature coefficients
proc closed_resistor {kind grade w l temp} {
    set values [subckt_values resistors_mod.lib $kind [dict create w [expr {$w * 1e-6}] l [expr {$l * 1e-6}]]]
    set values [dict merge $values [library_params cornerRES.lib res_$grade]]
    set card [model_card resistors_mod.lib $kind [dict get {rsil rmod_rsil rppd res_rppd rhigh rmod_rhigh} $kind]]
    set rsh [card_value $card $values rsh]
    set weff [expr {[dict get $values weff] * 1e6 + [card_value $card $values xw]}]
    set leff [expr {[dict get $values leff] * 1e6}]
    set delta [expr {$temp - [r3_tnom]}]
    set body [expr {$rsh * $leff / $weff * (1 + $delta * ([card_value $card $values tc1] + $delta * [card_value $card $values tc2]))}]
    set heads [expr {2 * [card_value $card $values rc] * (1 + $delta * ([card_value $card $values tc1rc] + $delta * [card_value $card $values tc2rc]))}]
    return [expr {$body + $heads}]
}

