package require Tcl 8.6
package provide rocsa 0.1

namespace eval rocsa {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname $home]
    variable commands {}
}

# subcommand table: name, procedure, one line of usage
proc rocsa::command {name procedure usage} {
    variable commands
    dict set commands $name [list $procedure $usage]
}

proc rocsa::usage {} {
    variable commands
    set lines [list "usage: rocsa COMMAND ?ARGS?" ""]
    foreach name [lsort [dict keys $commands]] {
        lappend lines [format "  %-14s %s" $name [lindex [dict get $commands $name] 1]]
    }
    return [join $lines \n]
}

proc rocsa::main {argv} {
    variable commands
    if {[llength $argv] == 0 || [lindex $argv 0] in {help -h --help}} {
        puts [usage]
        return 0
    }
    set name [lindex $argv 0]
    if {![dict exists $commands $name]} {
        puts stderr "rocsa: unknown command '$name'"
        puts stderr [usage]
        return 2
    }
    set procedure [lindex [dict get $commands $name] 0]
    if {[catch {$procedure {*}[lrange $argv 1 end]} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "ROCSA"} {
            puts stderr "rocsa $name: $message"
        } else {
            puts stderr "rocsa $name: [dict get $options -errorinfo]"
        }
        return 1
    }
    return 0
}

foreach part {util limits characterise kit relations size sizing circuit schematic benches tones layout verify} {
    set path [file join $rocsa::home $part.tcl]
    if {[file exists $path]} {
        source $path
    }
}
