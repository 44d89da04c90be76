package require csv

namespace eval rocsa::layout {
    variable cells {ppa_bias ppa5g}
}

proc rocsa::layout::magic_command {} {
    set rcfile [rocsa::kit_file libs.tech magic ihp-sg13g2.magicrc]
    return [list magic -dnull -noconsole -rcfile $rcfile [rocsa::path layout build.tcl]]
}

proc rocsa::layout::main {args} {
    variable cells
    if {[llength $args] > 0} {
        rocsa::fail "usage: rocsa layout"
    }
    if {[auto_execok magic] eq ""} {
        rocsa::fail "magic is not on the PATH"
    }

    # the scripts read the sizing inside Magic, so it is checked here first
    rocsa::sizing::load [rocsa::path design ppa5g sizing.tcl]
    set folder [rocsa::path build gds]
    file mkdir $folder
    set log [file join $folder magic.log]
    foreach cell $cells {
        file delete [file join $folder $cell.gds]
    }

    # Magic reads its startup script relative to the working folder, so it runs in the project root
    set here [pwd]
    cd [rocsa::path]
    set environment [list PDK_ROOT=[file dirname [rocsa::kit_root]] PDK=$rocsa::kit]
    set status [catch {exec env {*}$environment {*}[magic_command] < /dev/null >& $log} message]
    cd $here
    if {$status} {
        set text ""
        catch {set text [rocsa::read_text $log]}
        set lines [lsearch -all -inline -regexp [split $text \n] {^layout: }]
        rocsa::fail "magic failed ([lindex [split $message \n] 0]): [join $lines {; }], see $log"
    }
    foreach cell $cells {
        set path [file join $folder $cell.gds]
        if {![file exists $path] || [file size $path] == 0} {
            rocsa::fail "magic wrote no $path, see $log"
        }
        puts "wrote build/gds/$cell.gds"
    }
}

rocsa::command layout rocsa::layout::main "draw ppa5g and ppa_bias in Magic, GDS to build/gds"

# hbt wiring
proc rocsa::layout::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

proc rocsa::layout::wiring_command {gds cell magic netlist report} {
    set itf [rocsa::kit_file libs.tech parasitics itf sg13g2_typ.itf]
    set lyp [rocsa::kit_file libs.tech klayout tech sg13g2.lyp]
    set command [list [python] [rocsa::path layout hbt_wiring.py] --gds $gds --cell $cell \
                     --itf $itf --lyp $lyp --report $report]
    if {$magic ne ""} {
        lappend command --magic $magic --netlist $netlist
    }
    return $command
}

proc rocsa::layout::wiring {args} {
    if {[llength $args] > 0} {
        rocsa::fail "usage: rocsa wiring"
    }
    if {[auto_execok signoff] eq ""} {
        rocsa::fail "signoff is not on the PATH"
    }
    set gds [rocsa::path build gds ppa5g.gds]
    if {![file exists $gds]} {
        rocsa::fail "no $gds: run rocsa layout first"
    }
    set folder [rocsa::path build wired]
    file mkdir $folder
    set magic [rocsa::path build extracted ppa5g.spice]
    file delete $magic [file join $folder ppa5g.spice]
    set here [pwd]
    cd [rocsa::path]
    set status [catch {exec signoff extract signoff/ppa5g.magic.toml ppa5g 2>@1} text]
    cd $here
    if {$status || ![file exists $magic]} {
        rocsa::fail "signoff extract failed: [lindex [split $text \n] end]"
    }
    set netlist [file join $folder ppa5g.spice]
    set command [wiring_command $gds ppa5g $magic $netlist [file join $folder ppa5g.tsv]]
    if {[catch {exec {*}$command 2>@1} text]} {
        rocsa::fail [string trim $text]
    }
    puts $text
}

rocsa::command wiring rocsa::layout::wiring "HBT wiring resistance from the GDS, spliced into Magic's extraction of ppa5g (build/wired)"

# space beside wide metal lines, which the kit's deck leaves unreported where both lines are wide
# or the gap is a notch
proc rocsa::layout::spacing_command {gds cell} {
    set rules [rocsa::kit_file libs.tech klayout python sg13g2_pycell_lib sg13g2_tech_mod.json]
    return [list [python] [rocsa::path layout wide_space.py] --gds $gds --cell $cell --rules $rules]
}

proc rocsa::layout::spacing {args} {
    if {[llength $args] > 0} {
        rocsa::fail "usage: rocsa spacing"
    }
    set gds [rocsa::path build gds ppa5g.gds]
    if {![file exists $gds]} {
        rocsa::fail "no $gds: run rocsa layout first"
    }
    set status [catch {exec {*}[spacing_command $gds ppa5g] 2>@1} text]
    regsub {\n?child process exited abnormally$} $text {} text
    if {$status} {
        rocsa::fail "the space beside wide lines in ppa5g fails or was not checked:\n$text"
    }
    puts $text
}

rocsa::command spacing rocsa::layout::spacing "space beside wide metal lines in build/gds/ppa5g.gds (M1.e, M1.f, Mn.e, Mn.f, TM2.bR)"

# row shifts of the wiring, from the values.csv of two sign-off runs
proc rocsa::layout::read_values {path} {
    set text [rocsa::read_text $path]
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        rocsa::fail "$path: the first line is not row,where,value,unit,netlist"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        lassign $fields row where value unit
        if {[llength $fields] != 5 || $row eq "" || $where eq "" || ![string is double -strict $value]} {
            rocsa::fail "$path: cannot read the line '$line'"
        }
        dict set values [list $row $where] [list $value $unit]
    }
    if {[dict size $values] == 0} {
        rocsa::fail "$path holds no value"
    }
    return $values
}

proc rocsa::layout::shift_lines {magic wired} {
    set lines {}
    set rows {}
    foreach key [lsort -unique [concat [dict keys $magic] [dict keys $wired]]] {
        lassign $key row where
        if {![dict exists $magic $key] || ![dict exists $wired $key]} {
            set missing [expr {[dict exists $magic $key] ? "wiring" : "Magic"}]
            rocsa::fail "$row at $where has no value in the run on $missing"
        }
        lassign [dict get $magic $key] before unit
        set after [lindex [dict get $wired $key] 0]
        set shift [expr {$after - $before}]
        lappend lines [format "%-28s %-32s %12.4f %12.4f %+10.4f %s" $row $where $before $after $shift $unit]
        if {![dict exists $rows $row] || abs($shift) > abs([lindex [dict get $rows $row] 1])} {
            dict set rows $row [list $where $shift $unit]
        }
    }
    lappend lines "" "largest shift of each row"
    dict for {row found} $rows {
        lassign $found where shift unit
        lappend lines [format "%-28s %+10.4f %s at %s" $row $shift $unit $where]
    }
    return [linsert $lines 0 [format "%-28s %-32s %12s %12s %10s" row where magic wiring shift]]
}

proc rocsa::layout::shifts {args} {
    if {[llength $args] != 2} {
        rocsa::fail "usage: rocsa shifts MAGIC_VALUES.csv WIRED_VALUES.csv"
    }
    lassign $args magic wired
    puts [join [shift_lines [read_values $magic] [read_values $wired]] \n]
}

rocsa::command shifts rocsa::layout::shifts "each row's shift between two sign-off runs' spec/values.csv, Magic's extraction alone first"
