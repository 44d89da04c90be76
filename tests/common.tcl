package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {body pass skip error}

set project [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $project tests cases]
lappend auto_path $project
package require rocsa

# scratch folders of this test file, removed when it ends
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    rocsa-tests-[pid]-[file rootname [file tail $argv0]]]
file delete -force $scratch_root
file mkdir $scratch_root

proc scratch {name} {
    set folder [file join $::scratch_root $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# xschem keeps its state in HOME, so every test file gets a HOME of its own
set env(HOME) [scratch home]

proc finish {} {
    cleanupTests
    file delete -force $::scratch_root
}

# run folders under build/runs, named after the test file so that files can run side by side
proc run_name {name} {
    return test_[file rootname [file tail $::argv0]]_$name
}

proc run_folder_of {name} {
    return [rocsa::path build runs [run_name $name]]
}

# "ok", or a line that says how far a value is from the one expected: relative, then absolute
proc close_to {value expected tolerance} {
    if {abs($value / $expected - 1) <= $tolerance} {
        return ok
    }
    return "$value is not within [expr {100 * $tolerance}] % of $expected"
}

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# the message of an error, or a line that says there was none
proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error (result: $message)"
}

# "fails" when the script stops with an error, for inputs whose exact message is not the point
proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return fails
    }
    return "passes (result: $message)"
}

# a script run with PATH limited to an empty folder, as on a machine without the tools
proc without_tools {script} {
    return [uplevel 1 [list with_path [scratch empty_path] $script]]
}

# a script run with PATH set as given, for stand-in tools
proc with_path {path script} {
    set saved $::env(PATH)
    set ::env(PATH) $path
    unset -nocomplain ::auto_execs
    set status [catch {uplevel 1 $script} message]
    set ::env(PATH) $saved
    unset -nocomplain ::auto_execs
    return -code $status $message
}

proc typical {} {
    return [rocsa::limits::corner [rocsa::limits::locked] typical]
}

proc bench_run {bench case name} {
    return [rocsa::benches::run $bench [file join $::cases $case] [typical] [run_name $name]]
}

# mismatches between figures and expected values, each within its own tolerance
proc compare {figures expected} {
    set problems {}
    foreach {name value tolerance} $expected {
        if {![dict exists $figures $name]} {
            lappend problems "$name: missing"
            continue
        }
        set got [dict get $figures $name]
        if {!(abs($got - $value) <= $tolerance)} {
            lappend problems "$name: got $got, expected $value within $tolerance"
        }
    }
    return $problems
}

# an element of a case netlist: its value, after checking that it connects the nodes given
proc element {path name nodes} {
    set value [optional_element $path $name $nodes]
    if {$value eq ""} {
        error "$path: no element $name"
    }
    return $value
}

# the same, or nothing for an element the case leaves out
proc optional_element {path name nodes} {
    foreach line [split [rocsa::read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] ne [string tolower $name]} {
            continue
        }
        if {[lrange $words 1 end-1] ne $nodes} {
            error "$path: $name connects [lrange $words 1 end-1], the closed-form model has $nodes"
        }
        return [rocsa::schematic::spice_value [lindex $words end]]
    }
    return ""
}

# a copy of the tool and its inputs, so that steps that write design/ and benches/ leave the tree alone
proc tree_copy {name} {
    set tree [scratch $name]
    foreach part {bin rocsa signoff} {
        file copy [file join $::project $part] [file join $tree $part]
    }
    file mkdir [file join $tree design ppa5g]
    file copy [file join $::project design ppa5g sizing.tcl] [file join $tree design ppa5g sizing.tcl]
    return $tree
}

# a tree copy with the layout scripts, so that the GDS lands in the copy's build/
proc layout_tree {name} {
    set tree [tree_copy $name]
    file copy [file join $::project layout] [file join $tree layout]
    return $tree
}

# one rocsa command in a tree; environment is a list of NAME=VALUE, or -u NAME to drop one
proc rocsa_in {tree environment args} {
    set out [file join $::scratch_root rocsa.out]
    set err [file join $::scratch_root rocsa.err]
    set status [catch {
        exec env {*}$environment [info nameofexecutable] [file join $tree bin rocsa] {*}$args > $out 2> $err
    }]
    return [dict create status $status stdout [rocsa::read_text $out] stderr [rocsa::read_text $err]]
}

# complex numbers as {re im}
namespace eval cx {}

proc cx::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc cx::sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc cx::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]]
}

proc cx::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {double($br*$br + $bi*$bi)}]
    return [list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]]
}

proc cx::conj {a} {
    lassign $a ar ai
    return [list $ar [expr {-$ai}]]
}

proc cx::abs {a} {
    lassign $a ar ai
    return [expr {hypot($ar, $ai)}]
}

proc cx::arg {a} {
    lassign $a ar ai
    return [expr {atan2($ai, $ar)}]
}

proc cx::real {x} {
    return [list [expr {double($x)}] 0.0]
}

# S-parameters of a two-port from its admittances in siemens: shunt at port 1, series, shunt
# at port 2 (a pi), between 50 ohm ports
proc pi_sparameters {shunt_in series shunt_out} {
    set z0 [cx::real 50]
    set one [cx::real 1]
    set y11 [cx::mul $z0 [cx::add $shunt_in $series]]
    set y22 [cx::mul $z0 [cx::add $shunt_out $series]]
    set y12 [cx::mul $z0 [cx::sub {0 0} $series]]
    set y12y21 [cx::mul $y12 $y12]
    set d [cx::sub [cx::mul [cx::add $one $y11] [cx::add $one $y22]] $y12y21]
    set s11 [cx::div [cx::add [cx::mul [cx::sub $one $y11] [cx::add $one $y22]] $y12y21] $d]
    set s22 [cx::div [cx::add [cx::mul [cx::add $one $y11] [cx::sub $one $y22]] $y12y21] $d]
    set s21 [cx::div [cx::mul {-2 0} $y12] $d]
    return [dict create s11 $s11 s12 $s21 s21 $s21 s22 $s22]
}

# Edwards and Sinsky mu and mu-prime of a two-port
proc stability {s} {
    dict with s {}
    set delta [cx::sub [cx::mul $s11 $s22] [cx::mul $s12 $s21]]
    set loop [cx::abs [cx::mul $s12 $s21]]
    set mu [expr {(1 - [cx::abs $s11]**2) / ([cx::abs [cx::sub $s22 [cx::mul $delta [cx::conj $s11]]]] + $loop)}]
    set mu_prime [expr {(1 - [cx::abs $s22]**2) / ([cx::abs [cx::sub $s11 [cx::mul $delta [cx::conj $s22]]]] + $loop)}]
    return [list $mu $mu_prime]
}

proc decibels {x} {
    return [expr {20*log10($x)}]
}
