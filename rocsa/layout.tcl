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
