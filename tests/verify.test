source [file join [file dirname [file normalize [info script]]] common.tcl]

set verify_cases [file join $cases verify]

proc case {name} {
    return [file join $::verify_cases $name]
}

proc prediction {name} {
    return [rocsa::verify::read_prediction [case $name]]
}

proc stand_in {name text} {
    set bin [scratch stand_in_$name]
    rocsa::write_text [file join $bin $name] $text
    file attributes [file join $bin $name] -permissions 0755
    return $bin:$::env(PATH)
}

# gain judge

test judge-inside {1.49 dB apart is met with the prediction above and below ngspice, and so is 1.5 dB} -body {
    lmap pair {{13.49 12.0} {12.0 13.49} {13.5 12.0} {12.0 13.5}} {
        rocsa::verify::judge_gain {*}$pair
    }
} -result {met met met met}

test judge-past {1.51 dB apart is a miss with the prediction above and below ngspice} -body {
    lmap pair {{13.51 12.0} {12.0 13.51} {-2.0 -0.49} {-0.49 -2.0}} {
        rocsa::verify::judge_gain {*}$pair
    }
} -result {miss miss miss miss}

test judge-limit {a limit given replaces the 1.5 dB} -body {
    list [rocsa::verify::judge_gain 12.0 12.9 0.8] [rocsa::verify::judge_gain 12.0 12.7 0.8]
} -result {miss met}

test judge-word {a predicted gain that is a word fails} -body {
    error_of {rocsa::verify::judge_gain twelve 12.5}
} -result {predicted gain 'twelve' is not a number}

test judge-nan {an ngspice gain of NaN fails, though Tcl reads NaN as a double} -body {
    error_of {rocsa::verify::judge_gain 12.5 NaN}
} -result {ngspice gain 'NaN' is not a number}

test judge-empty {an empty predicted gain fails} -body {
    error_of {rocsa::verify::judge_gain {} 12.5}
} -result {predicted gain '' is not a number}

# OP1dB judge, held to the pending list

set listed "ppa5g:spec:gain                          a row of another check\nrocsa:predict:op1db                      the prediction misses\n"
set unlisted "ppa5g:spec:gain                          a row of another check\nrocsa:predict:op1dbx                     a longer key is another row\n"

test op1db-inside {1.99 and 2.0 dB apart are met with the prediction above and below ngspice} -body {
    lmap pair {{6.99 5.0} {5.0 6.99} {7.0 5.0} {5.0 7.0}} {
        rocsa::verify::judge_op1db {*}$pair $unlisted
    }
} -result {met met met met}

test op1db-past {2.01 dB apart is a miss with the prediction above and below ngspice} -body {
    lmap pair {{7.01 5.0} {5.0 7.01}} {
        rocsa::verify::judge_op1db {*}$pair $listed
    }
} -result {miss miss}

test op1db-miss-unlisted {a miss that the pending list does not hold fails, though a longer key is there} -body {
    error_of {rocsa::verify::judge_op1db 3.0 5.5 $unlisted}
} -result {OP1dB prediction misses by more than 2.0 dB and rocsa:predict:op1db is not on the pending list}

test op1db-met-listed {a met prediction that the pending list still holds fails} -body {
    error_of {rocsa::verify::judge_op1db 5.0 5.5 $listed}
} -result {OP1dB prediction is met, so rocsa:predict:op1db must come off the pending list}

test op1db-word {an ngspice OP1dB that is a word fails} -body {
    error_of {rocsa::verify::judge_op1db 5.0 high $unlisted}
} -result {ngspice gain 'high' is not a number}

# prediction file

test prediction-good {the good file reads as corner, figure and value} -body {
    set figures [prediction good.tsv]
    list [dict keys $figures] [dict size [dict get $figures typical]] \
        [dict get $figures typical gain_db] [dict get $figures slow_hot node:xbias.nb] \
        [dict get $figures fast_cold hbt:xbias.qb:vbc]
} -result {{typical slow_hot fast_cold} 13 12.61 0.7900 -0.0200}

test prediction-missing {a missing file fails, naming it} -body {
    error_of {prediction absent.tsv}
} -result "cannot read [case absent.tsv]"

test prediction-garbled-line {a line of two fields fails with its file and line} -body {
    error_of {prediction garbled_line.tsv}
} -result "[case garbled_line.tsv]:4: garbled line 'typical\tnode:vb1 0.9123', expected corner, figure and value separated by tabs"

test prediction-nan {a value of NaN fails with its file and line} -body {
    error_of {prediction nan.tsv}
} -result "[case nan.tsv]:4: typical node:vb1 'NaN' is not a number"

test prediction-garbled-figure {an HBT figure other than vbe, vce or vbc fails} -body {
    error_of {prediction garbled_figure.tsv}
} -result "[case garbled_figure.tsv]:4: garbled figure 'hbt:qin_p:vxx'"

test prediction-wrong-count {a closing count above the rows fails on the count line} -body {
    error_of {prediction wrong_count.tsv}
} -result "[case wrong_count.tsv]:6: the closing line counts 4 rows, the file holds 3"

test prediction-no-count {a file without its closing count fails on its last line} -body {
    error_of {prediction no_count.tsv}
} -result "[case no_count.tsv]:5: the last line is not the row count, so the file may be cut short"

test prediction-repeated {a corner and figure given twice fail on the second line, naming the first} -body {
    error_of {prediction repeated.tsv}
} -result "[case repeated.tsv]:6: typical node:vb1 is given again, first on line 4"

test prediction-no-header {a file without its header fails on its first row} -body {
    error_of {prediction no_header.tsv}
} -result "[case no_header.tsv]:2: expected the header 'corner figure value' (tab separated), found 'typical\tgain_db\t12.61'"

test prediction-after-count {a row after the closing count fails} -body {
    error_of {prediction after_count.tsv}
} -result "[case after_count.tsv]:5: text after the closing row count"

test prediction-no-rows {a file with a header and a count of 0 fails} -body {
    error_of {prediction no_rows.tsv}
} -result "[case no_rows.tsv]:3: no rows"

# netlist mapping

test map-top {a group of the top cell maps to its unit 1, though unit 2 comes first in the netlist} -body {
    rocsa::verify::hbt_unit [case small.spice] qa
} -result {unit xqa_1 c xdut.c1 b xdut.b1 e xdut.e1}

test map-nested {a group of the bias cell maps to its unit 1, listed first, with its ports followed up} -body {
    rocsa::verify::hbt_unit [case small.spice] xbias.qm
} -result {unit xqm_1 c vcc b xdut.xxbias.mid e xdut.b1}

test map-single {a group of one unit without an index maps to it, its emitter to ground} -body {
    rocsa::verify::hbt_unit [case small.spice] xbias.qs
} -result {unit xqs c xdut.xxbias.mid b xdut.xxbias.mid e 0}

test map-beside {a bias cell netlisted beside the top cell is read from its own file} -body {
    rocsa::verify::hbt_unit [case split.spice] xbias.qm
} -result {unit xqm_1 c vcc b xdut.xxbias.mid e xdut.b1}

test map-nodes {nodes map to ngspice names, a port of the bias cell to the net it is wired to} -body {
    lmap name {c1 xbias.mid xbias.out gnd xbias.gnd} {
        rocsa::verify::node [case small.spice] $name
    }
} -result {xdut.c1 xdut.xxbias.mid xdut.b1 0 0}

test map-unknown-group {an unknown group fails} -body {
    error_of {rocsa::verify::hbt_unit [case small.spice] qz}
} -result "[case small.spice]: no npn13G2 group qz in ppa5g"

test map-not-hbt {a group of PMOS units is no HBT group and fails} -body {
    error_of {rocsa::verify::hbt_unit [case small.spice] mp}
} -result "[case small.spice]: no npn13G2 group mp in ppa5g"

test map-unknown-instance {a group under an unknown instance fails} -body {
    error_of {rocsa::verify::hbt_unit [case small.spice] xnone.qa}
} -result "[case small.spice]: no instance xxnone (for xnone) in ppa5g"

test map-unknown-node {an unknown node fails} -body {
    error_of {rocsa::verify::node [case small.spice] xbias.c9}
} -result "[case small.spice]: no net c9 in small_bias (for node xbias.c9)"

test map-orphan {a cell found neither in the netlist nor beside it fails} -body {
    error_of {rocsa::verify::hbt_unit [case orphan.spice] xbias.qm}
} -result "[case orphan.spice]: subcircuit lost_bias is neither in it nor in lost_bias.spice beside it"

# the schematic netlist; `rocsa schematic` writes it when the tree has none yet
set real_netlist [rocsa::path build netlist ppa5g.spice]
if {![file isfile $real_netlist]
    && [catch {exec [info nameofexecutable] [rocsa::path bin rocsa] schematic 2>@1} message]} {
    puts "rocsa schematic failed: $message"
}

test map-real {the input and bias core groups of the schematic map to their unit 1} -body {
    list [rocsa::verify::hbt_unit $real_netlist qin_p] [rocsa::verify::hbt_unit $real_netlist xbias.qb]
} -result {{unit xqin_p_1 c xdut.mid_p b xdut.b_p e xdut.qin_p_e1} {unit xqb_1 c xdut.xxbias.xb b xdut.xxbias.nb e xdut.xxbias.r1}}

# a flat copy of the schematic with the bias cell's nets named as the extraction labels them
# (xxbias_NET), and optionally one line changed, as a stand-in for an extracted netlist
proc flat_netlist {name {pattern ""} {replacement ""}} {
    set lines [split [rocsa::read_text $::real_netlist] \n]
    set top {}
    set bias {}
    set inside ""
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} {
            set inside [string tolower $cell]
        }
        if {$inside eq "ppa5g" && ![regexp -nocase {^(xxbias\s|\.ends)} $line]} {
            lappend top $line
        } elseif {$inside eq "ppa_bias" && [regexp {^X(\S+)\s+(.*)$} $line -> device rest]} {
            set words [regexp -all -inline {\S+} $rest]
            set params [lsearch -all -inline $words *=*]
            set others [lsearch -all -inline -not $words *=*]
            set nets [lmap net [lrange $others 0 end-1] {
                expr {$net in {vcc gnd vb1 vb2} ? $net : "xxbias_$net"}
            }]
            lappend bias [join [concat [list Xxb_$device] $nets [list [lindex $others end]] $params]]
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside ""
        }
    }
    set text [join [concat [list "* flat stand-in for an extraction"] $top $bias [list .ends]] \n]\n
    if {$pattern ne "" && ![regsub -line $pattern $text $replacement text]} {
        error "no line matches $pattern"
    }
    set path [file join [scratch flat_$name] ppa5g.spice]
    rocsa::write_text $path $text
    return $path
}

# extracted against schematic

set bias_listed "ppa5g:spec:gain                          a row of another check\nrocsa:layout                             the extracted bias nodes move\n"

test bias-inside {19.9 mV and exactly 20 mV either way are met} -body {
    lmap difference {0.0199 -0.0199 0.020 -0.020} {rocsa::verify::judge_bias $difference $unlisted}
} -result {met met met met}

test bias-past {20.1 mV either way is a miss that the pending list holds} -body {
    lmap difference {0.0201 -0.0201} {rocsa::verify::judge_bias $difference $bias_listed}
} -result {miss miss}

test bias-unlisted {a miss that the pending list does not hold fails, and a met figure that it holds fails} -body {
    list [error_of {rocsa::verify::judge_bias -0.0201 $unlisted}] [error_of {rocsa::verify::judge_bias 0.005 $bias_listed}]
} -result {{an extracted bias node is -20.1 mV from the schematic, past 20 mV, and rocsa:layout is not on the pending list} {the extracted bias nodes are within 20 mV and rocsa:layout is still on the pending list}}

test bias-word {a difference that is a word or NaN fails} -body {
    list [error_of {rocsa::verify::judge_bias twenty $unlisted}] [error_of {rocsa::verify::judge_bias NaN $unlisted}]
} -result {{the bias node difference 'twenty' is not a number} {the bias node difference 'NaN' is not a number}}

proc compared {node difference} {
    return [dict create corner typical node $node schematic 1.0 extracted [expr {1.0 + $difference}] difference $difference]
}

test bias-largest {the largest difference is found in both orders and either sign, and the bias nodes alone leave out the driver's} -body {
    set a [compared vb2 -0.030]
    set b [compared xbias.t 0.020]
    set c [compared c_p 0.050]
    list [dict get [rocsa::verify::largest [list $a $b]] node] [dict get [rocsa::verify::largest [list $b $a]] node] \
        [dict get [rocsa::verify::largest [list $c $a $b]] node] [dict get [rocsa::verify::largest [list $c $b $a] 1] node]
} -result {vb2 vb2 c_p vb2}

test bias-largest-garbled {no rows, or a row whose difference is not a number, fails} -body {
    list [error_of {rocsa::verify::largest {} 1}] [error_of {rocsa::verify::largest [list [compared c_p 0.05]] 1}] \
        [error_of {rocsa::verify::largest [list [dict replace [compared vb1 0.0] difference nan]]}]
} -result {{no node to compare between the extracted and the schematic netlist} {no node to compare between the extracted and the schematic netlist} {garbled difference 'nan' at node vb1}}

test extracted-probes {a bias node maps to its label in the flat top cell, a driver node to itself} -body {
    lmap probe [rocsa::verify::extracted_probes [flat_netlist probes] {vb2 xbias.pg mid_p}] {lindex $probe 2}
} -result {v(xdut.vb2) v(xdut.xxbias_pg) v(xdut.mid_p)}

test extracted-garbled {a missing extracted netlist, one without the top cell and one without a node fail} -body {
    set folder [scratch extracted_garbled]
    rocsa::write_text [file join $folder other.spice] ".subckt other a b\nR1 a b 1k\n.ends\n"
    list [outcome {rocsa::verify::extracted_probes [file join $folder none.spice] {vb2}}] \
        [error_of {rocsa::verify::extracted_probes [file join $folder other.spice] {vb2}}] \
        [error_of {rocsa::verify::extracted_probes [flat_netlist unlabelled {^Xxb_mp4_1 .*$} {}] {xbias.q9}}]
} -result [list fails "[file join [file join $scratch_root extracted_garbled] other.spice]: no subcircuit ppa5g" \
    "[file join [file join $scratch_root flat_unlabelled] ppa5g.spice]: no net xxbias_q9 (for node xbias.q9)"]

# operating point

# a second deck, with its nets typed in, for the same operating point
proc second_point {} {
    set corner [typical]
    set folder [rocsa::run_folder [run_name second]]
    set lines [list "* ppa5g operating point, typed in by verify.test"]
    lappend lines {*}[rocsa::corner_libs $corner]
    lappend lines ".include $::real_netlist" ".temp [dict get $corner temp]"
    lappend lines "xdut inp inn outp outn vcc 0 ppa5g" "vcc vcc 0 [dict get $corner vdd]"
    lappend lines "rinp inp 0 50" "rinn inn 0 50" "routp outp 0 50" "routn outn 0 50"
    lappend lines ".op" ".control" "run" "print v(xdut.vb1)"
    lappend lines "let vbe_qin_p = v(xdut.b_p) - v(xdut.qin_p_e1)" "print vbe_qin_p"
    lappend lines "let vbe_qb = v(xdut.xxbias.nb) - v(xdut.xxbias.r1)" "print vbe_qb"
    lappend lines ".endc" ".end"
    rocsa::write_text [file join $folder second.spice] [join $lines \n]\n
    set output [rocsa::ngspice $folder second.spice]
    set values {}
    foreach name {v(xdut.vb1) vbe_qin_p vbe_qb} {
        if {![regexp -line "^[string map {( \\( ) \\) . \\.} $name] = (\\S+)\$" $output -> value]
            || ![rocsa::decimal $value]} {
            error "$folder: no $name"
        }
        lappend values $value
    }
    return $values
}

set point [rocsa::verify::operating_point $real_netlist [typical] {vb1 xbias.nb} {qin_p xbias.qb} [run_name op]]

test op-figures {the operating point gives every figure asked for, keyed as the prediction} -body {
    lsort [dict keys $point]
} -result {hbt:qin_p:vbc hbt:qin_p:vbe hbt:qin_p:vce hbt:xbias.qb:vbc hbt:xbias.qb:vbe hbt:xbias.qb:vce node:vb1 node:xbias.nb}

test op-second {vb1 and the VBE of qin_p and of the bias core agree with a typed-in deck within 0.1 mV} -body {
    lassign [second_point] vb1 vbe_qin_p vbe_qb
    lmap {figure value} [list node:vb1 $vb1 hbt:qin_p:vbe $vbe_qin_p hbt:xbias.qb:vbe $vbe_qb] {
        expr {abs([dict get $point $figure] - $value) <= 1e-4 ? "ok" : "$figure [dict get $point $figure], typed-in deck $value"}
    }
} -result {ok ok ok}

test op-vb1-range {vb1 lies between 0.7 and 1.1 V} -body {
    set vb1 [dict get $point node:vb1]
    expr {$vb1 > 0.7 && $vb1 < 1.1 ? "ok" : "vb1 is $vb1 V"}
} -result ok

test op-sums {VBE equals VBC plus VCE at both groups} -body {
    lmap group {qin_p xbias.qb} {
        set sum [expr {[dict get $point hbt:$group:vbc] + [dict get $point hbt:$group:vce]}]
        expr {abs($sum - [dict get $point hbt:$group:vbe]) <= 2e-6 ? "ok" : "$group: $sum"}
    }
} -result {ok ok}

test op-nothing {an operating point with nothing to print fails} -body {
    error_of {rocsa::verify::operating_point $real_netlist [typical] {} {} [run_name nothing]}
} -result {no node or HBT voltage to simulate at typical}

test op-missing-netlist {a missing netlist fails} -body {
    error_of {rocsa::verify::operating_point [case absent.spice] [typical] vb1 {} [run_name absent]}
} -result "netlist missing: [case absent.spice]"

test op-no-figure {an ngspice that prints no figure fails the operating point, naming the run folder} -body {
    with_path [stand_in ngspice "#!/bin/sh\nexit 0\n"] {
        error_of {rocsa::verify::operating_point $real_netlist [typical] vb1 qin_p [run_name silent]}
    }
} -result "[run_folder_of silent]: figure 'node_vb1' is missing"

test op-no-ngspice {without ngspice the operating point fails} -body {
    without_tools {error_of {rocsa::verify::operating_point $real_netlist [typical] vb1 qin_p [run_name no_ngspice]}}
} -result {ngspice is not on the PATH}

# command

test command-unknown-option {an unknown option fails with the usage} -body {
    error_of {rocsa::verify::main --corner typical}
} -result {unknown option '--corner' (usage: rocsa verify ?--prediction PATH? ?--netlist PATH? ?--extracted PATH?)}

test command-missing-prediction {a missing prediction fails} -body {
    error_of {rocsa::verify::main --prediction [case absent.tsv]}
} -result "cannot read [case absent.tsv]"

test command-unknown-corner {a corner that is not locked fails} -body {
    error_of {rocsa::verify::main --prediction [case unknown_corner.tsv] --netlist $real_netlist}
} -result "[case unknown_corner.tsv]: corner 'nocorner' is not a locked corner (typical, slow_hot, fast_cold)"

test command-missing-corner {a prediction without a locked corner fails} -body {
    error_of {rocsa::verify::main --prediction [case missing_corner.tsv] --netlist $real_netlist}
} -result "[case missing_corner.tsv]: no figures at the locked corner slow_hot"

test command-no-gain {a prediction without the typical gain fails} -body {
    error_of {rocsa::verify::main --prediction [case no_gain.tsv] --netlist $real_netlist}
} -result "[case no_gain.tsv]: no typical gain_db"

test command-no-op1db {a prediction without the typical OP1dB fails} -body {
    error_of {rocsa::verify::main --prediction [case no_op1db.tsv] --netlist $real_netlist}
} -result "[case no_op1db.tsv]: no typical op1db_dbm"

test command-unknown-node {a node the netlist lacks fails before any run} -body {
    error_of {rocsa::verify::main --prediction [case unknown_node.tsv] --netlist $real_netlist}
} -result "$real_netlist: no net vb9 in ppa5g (for node vb9)"

# whole command in a copy of the tree, with the typical gain and OP1dB of the good case moved to
# a given distance from ngspice, and a pending list that holds the OP1dB row or not
set gain [dict get [rocsa::benches::run sparam $real_netlist [typical] [run_name sparam]] gain_db]
set op1db [dict get [rocsa::benches::run p1db $real_netlist [typical] [run_name p1db]] op1db_dbm]

proc shifted {name offset {op1db_offset 0}} {
    set path [file join $::scratch_root $name.tsv]
    set text [rocsa::read_text [case good.tsv]]
    set value [format %.3f [expr {$::gain + $offset}]]
    set text [regsub -line {^typical\tgain_db\t.*$} $text "typical\tgain_db\t$value"]
    set value [format %.3f [expr {$::op1db + $op1db_offset}]]
    rocsa::write_text $path [regsub -line {^typical\top1db_dbm\t.*$} $text "typical\top1db_dbm\t$value"]
    return $path
}

proc verify_in {tree prediction {environment {}} {extracted ""}} {
    if {$extracted eq ""} {
        set extracted $::flat
    }
    return [rocsa_in $tree $environment verify --prediction $prediction --netlist $::real_netlist --extracted $extracted]
}

# the flattened schematic reads as an extraction with no shift; a 10 % longer r1 lowers the core
# current and every bias node that follows it
set flat [flat_netlist command]
set longer_r1 [flat_netlist longer_r1 {^(Xxb_r1 \S+ \S+ \S+ rsil w=\S+ l=)([0-9.]+)u} "\\1[format %.2f [expr {1.1 * [dict get [rocsa::sizing::load [rocsa::path design ppa5g sizing.tcl]] reference l]}]]u"]

proc pending_tree {name pending} {
    set tree [tree_copy $name]
    rocsa::write_text [file join $tree signoff pending] $pending
    return $tree
}

test command-met {1.4 dB above ngspice is met and OP1dB 1.9 dB above too; the table holds every simulated row of the good case} -body {
    set tree [pending_tree met $unlisted]
    set run [verify_in $tree [shifted met 1.4 1.9]]
    set table [rocsa::read_text [file join $tree build verify verify.tsv]]
    set vb1 ""
    regexp -line {^typical\tnode:vb1\t\S+\t(\S+)\t} $table -> vb1
    list [dict get $run status] \
        [regexp -line {^gain at typical: predicted \S+ dB, ngspice \S+ dB, difference 1\.40 dB$} [dict get $run stdout]] \
        [regexp -line {^verdict: met} [dict get $run stdout]] \
        [regexp -line {^OP1dB at typical: predicted \S+ dBm, ngspice \S+ dBm, difference 1\.90 dB$} [dict get $run stdout]] \
        [regexp -line {^OP1dB verdict: met} [dict get $run stdout]] \
        [regexp -line {^# rows 32$} $table] \
        [expr {$vb1 eq [format %.4f [dict get $point node:vb1]]}] \
        [regexp -line {^largest difference of a bias node: -?0\.0 mV at \S+, \S+$} [dict get $run stdout]] \
        [regexp -line {^bias node verdict: met, within 20 mV$} [dict get $run stdout]]
} -result {0 1 1 1 1 1 1 1 1}

# one run holds both misses: the OP1dB verdict is printed before the gain verdict fails
test command-miss {1.6 dB below ngspice is a gain miss that exits non-zero with both figures, after an OP1dB miss 2.1 dB below and a bias node miss that the pending list holds} -body {
    set tree [pending_tree miss "$listed$bias_listed"]
    set run [verify_in $tree [shifted miss -1.6 -2.1] {} $longer_r1]
    list [dict get $run status] [string trim [dict get $run stderr]] \
        [regexp -line {^OP1dB verdict: miss, more than 2.0 dB apart, listed as rocsa:predict:op1db on the pending list$} [dict get $run stdout]] \
        [regexp -line {^largest difference of a bias node: -[0-9.]+ mV at \S+, \S+$} [dict get $run stdout]] \
        [regexp -line {^bias node verdict: miss, past 20 mV, listed as rocsa:layout on the pending list$} [dict get $run stdout]]
} -result [list 1 [format "rocsa verify: gain at typical: predicted %.3f dB, ngspice %.2f dB, difference -1.60 dB, more than 1.5 dB apart" [expr {$gain - 1.6}] $gain] 1 1 1]

test command-no-figure {an ngspice that prints no figure fails the command, naming the run folder} -body {
    set tree [tree_copy silent]
    set run [verify_in $tree [case good.tsv] [list PATH=[stand_in ngspice "#!/bin/sh\nexit 0\n"]]]
    list [dict get $run status] [string trim [dict get $run stderr]]
} -result [list 1 "rocsa verify: [file join [file normalize $scratch_root] silent build runs verify_sparam_typical]: figure 'gain_db' is missing"]

test command-no-ngspice {without ngspice the command fails} -body {
    set tree [tree_copy no_ngspice]
    set run [verify_in $tree [case good.tsv] [list PATH=[scratch empty_path]]]
    list [dict get $run status] [string trim [dict get $run stderr]]
} -result {1 {rocsa verify: ngspice is not on the PATH}}

finish
