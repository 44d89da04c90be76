package require Tcl 8.6
package require tcltest 2.5

# tests that fail on a known fault of the product; they run, but their failure does not fail the
# suite, and one that passes must be taken off the list
set known_misses {}

# three test files at once keeps ngspice to three runs, because each file runs its decks in turn
set parallel 3

# test files may be named on the command line; all of them run by default
set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -file [expr {[llength $argv] > 0 ? $argv : "*.test"}]
set files [lsort [tcltest::getMatchingFiles]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    puts "0 passed, 1 failed"
    exit 1
}

set queue $files
set running 0
set results [dict create]
set started [clock milliseconds]

proc start {} {
    global queue running
    set file [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set channel [open |[list [info nameofexecutable] $file 2>@1] r]
    fconfigure $channel -blocking 0 -buffering line
    fileevent $channel readable [list collect $channel $file [clock milliseconds]]
    dict set ::results $file output ""
    incr running
}

proc collect {channel file began} {
    global running results
    dict set results $file output [dict get $results $file output][read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    dict set results $file status $status
    dict set results $file seconds [expr {([clock milliseconds] - $began) / 1000.0}]
    incr running -1
    if {[llength $::queue] > 0} {
        start
    }
    set ::wake 1
}

while {$running < $parallel && [llength $queue] > 0} {
    start
}
while {$running > 0} {
    vwait ::wake
}

# outcomes from the lines tcltest prints; a skip counts as a failure, because no check may be
# skipped, and a file that stops before its summary counts as one failure
set passed 0
set failed 0
set missed {}
set fixed {}
foreach file $files {
    set output [dict get $results $file output]
    set names_passed [regexp -all -line -inline {^\+\+\+\+ (\S+) PASSED} $output]
    set names_failed [regexp -all -line -inline {^==== (\S+) FAILED$} $output]
    set names_skipped [regexp -all -line -inline {^\+\+\+\+ (\S+) SKIPPED} $output]
    set file_passed 0
    set file_failed 0
    foreach {line name} $names_passed {
        if {$name in $known_misses} {
            lappend fixed $name
            incr file_failed
        } else {
            incr file_passed
        }
    }
    foreach {line name} [concat $names_failed $names_skipped] {
        if {$name in $known_misses} {
            lappend missed $name
        } else {
            incr file_failed
        }
    }
    set finished [regexp -line {^\S+:\s+Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+\d+\s+Failed\s+\d+} $output]
    if {!$finished || [dict get $results $file status]} {
        incr file_failed
    }

    set name [file tail $file]
    if {$file_failed > 0 || !$finished} {
        puts "---- $name"
        puts [string trimright $output]
        if {!$finished} {
            puts "$name stopped before its summary"
        }
    }
    puts [format "%-20s %3d passed, %d failed, %.1f s" $name $file_passed $file_failed [dict get $results $file seconds]]
    incr passed $file_passed
    incr failed $file_failed
}

if {[llength $known_misses] == 0} {
    puts "known misses: none"
} else {
    puts "known misses: [join $known_misses {, }]"
}
if {[llength $missed] > 0} {
    puts "failing as expected, not counted: [join $missed {, }]"
}
if {[llength $fixed] > 0} {
    puts "passing now, so they must come off known_misses: [join $fixed {, }]"
}
puts [format "run time %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
