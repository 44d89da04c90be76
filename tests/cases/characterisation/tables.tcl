# writes the synthetic characterisation tables beside this file: tclsh tables.tcl

set columns {corner vce_v nx jc_ma_um2 ic_ma vbe_v beta gm_ms cbe_ff ccb_ff ccs_ff ft_ghz ft_qs_ghz dt_k}
set densities {}
for {set k 0} {$k <= 30} {incr k} {
    lappend densities [expr {0.1 * 10 ** ($k / 10.0)}]
}

# fT as a parabola in log density, top at the density given
proc parabola {density top peak} {
    return [expr {max(5.0, $top - 40 * (log10($density) - log10($peak)) ** 2)}]
}

# two narrow humps at 5 and 25 mA/um^2 with the heights given
proc humps {density low high} {
    set x [expr {log10($density)}]
    return [expr {max(5.0, $low - 400 * ($x - log10(5)) ** 2, $high - 400 * ($x - log10(25)) ** 2)}]
}

proc row {nx density ft} {
    set current [expr {$density * 0.1152 * $nx}]
    return [list typical 1.2 $nx [format %.5g $density] [format %.5g $current] 0.90000 500 \
        [format %.5g [expr {$current / 0.02585}]] 10 2 1.3 [format %.5g $ft] [format %.5g $ft] 1.000]
}

proc write {name about rows {count ""}} {
    set lines [list "# test table written by tables.tcl: $about" [join $::columns \t]]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    if {$count eq ""} {
        set count [llength $rows]
    }
    if {$count ne "none"} {
        lappend lines "# rows $count"
    }
    set channel [open [file join [file dirname [info script]] $name] w]
    puts -nonewline $channel [join $lines \n]\n
    close $channel
}

proc sweep {nx script} {
    set rows {}
    foreach density $::densities {
        lappend rows [row $nx $density [apply [list density $script] $density]]
    }
    return $rows
}

set middle [concat [sweep 1 {parabola $density 300 20}] [sweep 4 {parabola $density 300 20.5}]]
write peak_middle.tsv "fT tops at 20 mA/um^2 for Nx 1 and 20.5 for Nx 4" $middle
write peak_first.tsv "fT is highest at the lowest density" [sweep 1 {parabola $density 300 0.05}]
write peak_last.tsv "fT is highest at the highest density" [sweep 1 {parabola $density 300 200}]
write near_peaks_high_right.tsv "two humps, the higher at 25 mA/um^2" [sweep 1 {humps $density 349 350}]
write near_peaks_high_left.tsv "two humps, the higher at 5 mA/um^2" [sweep 1 {humps $density 350 349}]

# broken tables
set good [sweep 1 {parabola $density 300 20}]
set garbled $good
lset garbled 7 11 3.4.1
write garbled.tsv "one fT is not a number" $garbled
write no_count.tsv "the closing row count is missing" $good none
write wrong_count.tsv "the closing row count says one row more" $good [expr {[llength $good] + 1}]
set cut [lrange $good 0 9]
lset cut end [lrange [lindex $cut end] 0 end-1]
write cut_row.tsv "the last row is cut short" $cut
write no_rows.tsv "a header and no rows, counted as 0" {}
write after_count.tsv "a row after the closing count" $good
set channel [open [file join [file dirname [info script]] after_count.tsv] a]
puts $channel [join [lindex $good 0] \t]
close $channel
set channel [open [file join [file dirname [info script]] no_header.tsv] w]
puts $channel "# test table written by tables.tcl: comments only"
close $channel
set columns [lreplace $columns 11 11]
write missing_column.tsv "the fT column is missing" [lmap row $good {lreplace $row 11 11}]
