source [file join [file dirname [file normalize [info script]]] common.tcl]

# a small deck run as the dc bench, which must print icc_ma, with control lines of the test's own
proc dc_run {name control} {
    set lines [list "* figure parsing: $name" "r1 a 0 1k" "v1 a 0 dc 1" "vcc vcc 0 dc 2.5" "rcc vcc 0 1k" \
        ".control" "op" {*}$control ".endc" ".end"]
    return [rocsa::benches::run_deck dc [run_name $name] [join $lines \n]\n]
}

proc names_folder {message name} {
    set folder [run_folder_of $name]
    if {[string first $folder $message] < 0} {
        return "the message does not name $folder: $message"
    }
    return [string map [list $folder FOLDER] $message]
}

test figures-good {a figure printed once as a number is read} -body {
    dc_run good {"let icc_ma = -1000*i(vcc)" "print icc_ma"}
} -result {icc_ma 2.500000e+00}

test figures-missing {a figure that is not printed fails} -body {
    names_folder [error_of {dc_run missing {"let icc_ma = -1000*i(vcc)"}}] missing
} -result {FOLDER: figure 'icc_ma' is missing}

test figures-twice {a figure printed twice fails} -body {
    names_folder [error_of {dc_run twice {"let icc_ma = -1000*i(vcc)" "print icc_ma" "print icc_ma"}}] twice
} -result {FOLDER: figure 'icc_ma' is printed 2 times}

test figures-text {a figure that is not a number fails} -body {
    names_folder [error_of {dc_run text {"echo icc_ma = high"}}] text
} -result {FOLDER: figure 'icc_ma' is not a number (high)}

test figures-nan {a figure printed as nan fails} -body {
    names_folder [error_of {dc_run nan {"echo icc_ma = nan"}}] nan
} -result {FOLDER: figure 'icc_ma' is not a number (nan)}

test figures-inf {a figure printed as inf fails} -body {
    names_folder [error_of {dc_run inf {"echo icc_ma = -inf"}}] inf
} -result {FOLDER: figure 'icc_ma' is not a number (-inf)}

test figures-complex {a complex figure fails} -body {
    names_folder [error_of {dc_run complex {"let icc_ma = 1 + j(1)" "print icc_ma"}}] complex
} -result {FOLDER: figure 'icc_ma' is not a number (1.000000e+00,1.000000e+00)}

test figures-measure {a failed measure fails, with the line ngspice printed} -body {
    names_folder [error_of {dc_run measure {"tran 1n 10n" "meas tran icc_ma when v(a)=7 rise=1" "echo icc_ma = 2.5"}}] measure
} -match glob -result {ngspice run in FOLDER: Error: measure  icc_ma *}

test figures-error {an ngspice error voids the run, even with the figure printed} -body {
    names_folder [error_of {dc_run error {"let zero = 0" "let x = 1/zero" "echo icc_ma = 2.5"}}] error
} -result {ngspice run in FOLDER: Error: argument out of range for divide}

test figures-error-word {the word error in an echoed deck line does not void the run} -body {
    set lines [list "* error amplifier test" "r1 a 0 1k" "v1 a 0 dc 1" "vcc vcc 0 dc 2.5" "rcc vcc 0 1k" \
        ".control" "op" "echo the error amplifier is settled" "let icc_ma = -1000*i(vcc)" "print icc_ma" ".endc" ".end"]
    rocsa::benches::run_deck dc [run_name error_word] [join $lines \n]\n
} -result {icc_ma 2.500000e+00}

test figures-error-line {an echoed line that starts with error voids the run} -body {
    names_folder [error_of {dc_run error_line {"echo error: forced" "echo icc_ma = 2.5"}}] error_line
} -result {ngspice run in FOLDER: error: forced}

test figures-exit {a non-zero exit of ngspice fails, even with the figure printed} -body {
    names_folder [error_of {dc_run exit {"echo icc_ma = 2.5" "quit 3"}}] exit
} -result {ngspice failed in FOLDER (see run.log there)}

test figures-deck-missing-include {a deck whose netlist cannot be read fails} -body {
    set lines [list "* include missing" ".include [file join $cases no_such.spice]" "r1 a 0 1" ".control" "op" "echo icc_ma = 1" ".endc" ".end"]
    names_folder [error_of {rocsa::benches::run_deck dc [run_name include] [join $lines \n]\n}] include
} -result {ngspice failed in FOLDER (see run.log there)}

test figures-no-ngspice {a bench run without ngspice on the PATH fails} -body {
    without_tools {error_of {dc_run no_ngspice {"echo icc_ma = 2.5"}}}
} -result {ngspice is not on the PATH}

# the parser alone

test figures-parse-noise {lines that only look like figures are left alone} -body {
    rocsa::figures "No. of Data Rows : 1\ngain_db = 1.5\n  mu_min =  2e+00  \nop1.mu = 3\nnote gain_db = 4" {gain_db mu_min} here
} -result {gain_db 1.5 mu_min 2e+00}

foreach value {0x1a 0b1 1e999 1,5 2.5V {}} {
    test figures-parse-odd-[expr {$value eq "" ? "empty" : $value}] "$value is not taken for a number" -body {
        error_of {rocsa::figures "gain_db = $value" gain_db somewhere}
    } -result [expr {$value eq "" ? "somewhere: figure 'gain_db' is missing" : "somewhere: figure 'gain_db' is not a number ($value)"}]
}

foreach value {1 -1.5 +2e-3 .5 7.e+01} {
    test figures-parse-number-$value "$value is read" -body {
        rocsa::figures "gain_db = $value" gain_db somewhere
    } -result [list gain_db $value]
}

test figures-parse-empty {empty output names the first missing figure} -body {
    error_of {rocsa::figures "" {gain_db mu_min} somewhere}
} -result {somewhere: figure 'gain_db' is missing}

test figures-parse-prefix {a figure is found by its whole name, never by a longer or shorter one} -body {
    error_of {rocsa::figures "mu_min_void = 0\nmu = 1" {mu_min} somewhere}
} -result {somewhere: figure 'mu_min' is missing}

test figures-folder {run folders sit under build/runs and carry the kit's .spiceinit with one thread} -body {
    set folder [rocsa::run_folder [run_name folder]]
    set init [rocsa::read_text [file join $folder .spiceinit]]
    list [string equal [file dirname $folder] [rocsa::path build runs]] \
        [string match *osdi* $init] [regexp -line {^set num_threads=1$} $init]
} -result {1 1 1}

test figures-command {ngspice runs with the kit named and one thread} -body {
    rocsa::ngspice_command deck.spice
} -result {env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.spice}

test figures-no-pdk-root {a run folder without PDK_ROOT fails} -body {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    set message [error_of {rocsa::run_folder [run_name no_root]}]
    set env(PDK_ROOT) $saved
    set message
} -result {PDK_ROOT is not set}

finish
