namespace eval rocsa {
    variable kit ihp-sg13g2
    variable kits {ihp-sg13g2}
}

proc rocsa::fail {message} {
    return -code error -errorcode ROCSA $message
}

proc rocsa::path {args} {
    variable root
    return [file join $root {*}$args]
}

proc rocsa::read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc rocsa::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# the value after an option on a command line, taken off the list in the caller's variable
proc rocsa::option_value {name option what} {
    upvar 1 $name words
    if {[llength $words] == 0} {
        fail "$option needs $what"
    }
    set words [lassign $words value]
    return $value
}

# lines of a SPICE file with every + continuation joined to the line it continues
proc rocsa::spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# kit

proc rocsa::kit_root {{kit ""}} {
    variable kits
    if {$kit eq ""} {
        set kit $rocsa::kit
    }
    if {$kit ni $kits} {
        fail "unknown kit '$kit' (this tool knows [join $kits {, }])"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $path]} {
        fail "kit '$kit' is not installed under $::env(PDK_ROOT)"
    }
    return $path
}

proc rocsa::kit_file {args} {
    set path [file join [kit_root] {*}$args]
    if {![file exists $path]} {
        fail "kit file missing: $path"
    }
    return $path
}

# model library lines of one corner, as the limits file names it

proc rocsa::corner_libs {corner} {
    set process [dict get $corner process]
    if {$process ni {tt ss ff sf fs}} {
        fail "corner [dict get $corner name]: unknown process '$process'"
    }
    set lines [list ".lib cornerMOSlv.lib mos_$process"]
    foreach {key library prefix} {hbt cornerHBT.lib hbt res cornerRES.lib res cap cornerCAP.lib cap} {
        set grade typ
        if {[dict exists $corner $key]} {
            set grade [dict get $corner $key]
        }
        if {$grade ni {typ bcs wcs}} {
            fail "corner [dict get $corner name]: unknown $key grade '$grade'"
        }
        lappend lines ".lib $library ${prefix}_$grade"
    }
    return $lines
}

# run folders

proc rocsa::run_folder {name} {
    set folder [path build runs $name]
    file delete -force $folder
    file mkdir $folder
    set init [read_text [kit_file libs.tech ngspice .spiceinit]]
    append init "\nset num_threads=1\n"
    write_text [file join $folder .spiceinit] $init
    return $folder
}

proc rocsa::ngspice_command {deck} {
    variable kit
    return [list env PDK=$kit OMP_NUM_THREADS=1 ngspice -b $deck]
}

# one ngspice run in its folder; output goes to run.log there
proc rocsa::ngspice {folder deck} {
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on the PATH"
    }
    set here [pwd]
    cd $folder
    set status [catch {exec {*}[ngspice_command $deck] > run.log 2>@1}]
    cd $here
    set output [read_text [file join $folder run.log]]
    if {$status} {
        fail "ngspice failed in $folder (see run.log there)"
    }
    check_run_log $folder $output
    return $output
}

proc rocsa::check_run_log {folder output} {
    # an ngspice error starts its line; a deck line echoed back may hold the word anywhere
    foreach pattern {
        {^\s*(?:error|fatal)\M}
        {could not find a valid modelname}
        {measure .* failed}
        {no such vector}
        {simulation interrupted}
        {timestep too small}
    } {
        if {[regexp -line -nocase "^.*(?:$pattern).*\$" $output line]} {
            fail "ngspice run in $folder: [string trim $line]"
        }
    }
}

# decimal and finite, because Tcl would also read 0x1a, 0b1, NaN and 1e999 (as Inf) as numbers
proc rocsa::decimal {value} {
    return [expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
        && abs(double($value)) <= 1.7976931348623157e308}]
}

# figures printed as "name = value"; every name asked for must be there once, as a number
proc rocsa::figures {output names {origin "output"}} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict lappend found $name $value
        }
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "$origin: figure '$name' is missing"
        }
        set values [dict get $found $name]
        if {[llength $values] != 1} {
            fail "$origin: figure '$name' is printed [llength $values] times"
        }
        set value [lindex $values 0]
        if {![decimal $value]} {
            fail "$origin: figure '$name' is not a number ($value)"
        }
        dict set result $name $value
    }
    return $result
}

# worker pool: jobs are {folder deck} pairs, run with at most $workers at once
proc rocsa::workers {} {
    if {[info exists ::env(ROCSA_WORKERS)] && [string is integer -strict $::env(ROCSA_WORKERS)]} {
        return [expr {max(1, $::env(ROCSA_WORKERS))}]
    }
    set count 2
    catch {set count [exec nproc]}
    return $count
}

proc rocsa::run_pool {jobs {progress ""}} {
    variable pool
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on the PATH"
    }
    set pool [dict create queue $jobs running 0 done 0 total [llength $jobs] failed {} progress $progress]
    set limit [workers]
    while {[dict get $pool running] < $limit && [llength [dict get $pool queue]] > 0} {
        pool_start
    }
    while {[dict get $pool running] > 0} {
        vwait rocsa::pool
    }
    set failed [dict get $pool failed]
    if {[llength $failed] > 0} {
        fail "[llength $failed] of [llength $jobs] runs failed: [join $failed {; }]"
    }
}

proc rocsa::pool_start {} {
    variable pool
    variable pool_output
    set queue [dict get $pool queue]
    lassign [lindex $queue 0] folder deck
    dict set pool queue [lrange $queue 1 end]
    set here [pwd]
    cd $folder
    set channel [open |[concat [ngspice_command $deck] [list 2> run.err]] r]
    cd $here
    fconfigure $channel -blocking 0
    set pool_output($channel) ""
    fileevent $channel readable [list rocsa::pool_finish $channel $folder]
    dict incr pool running
}

# the run's output is kept in the pool until it ends, then written to run.log in its folder;
# its error stream goes to run.err, apart, because the two would interleave inside lines
proc rocsa::pool_finish {channel folder} {
    variable pool
    variable pool_output
    append pool_output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set output $pool_output($channel)
    unset pool_output($channel)
    write_text [file join $folder run.log] $output
    if {!$status} {
        set status [catch {check_run_log $folder $output\n[read_text [file join $folder run.err]]} message]
    } else {
        set message "ngspice failed in $folder (see run.log there)"
    }
    if {$status} {
        dict lappend pool failed $message
    }
    dict incr pool done
    set progress [dict get $pool progress]
    if {$progress ne ""} {
        {*}$progress [dict get $pool done] [dict get $pool total] $folder
    }
    dict incr pool running -1
    if {[llength [dict get $pool queue]] > 0} {
        pool_start
    } else {
        set pool $pool
    }
}
