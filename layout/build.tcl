# run by rocsa layout inside Magic: magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc layout/build.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root build gds]

if {[catch {
    source [file join $root layout devices.tcl]
    namespace eval sizing [list source [file join $root design ppa5g sizing.tcl]]
    foreach cell {ppa_bias ppa5g} {
        source [file join $root layout $cell.tcl]
    }
    foreach cell {ppa_bias ppa5g} {
        layout::finish $cell [file join $output $cell.gds]
        puts "layout: wrote build/gds/$cell.gds"
    }
} message]} {
    puts stderr "layout: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
