source [file join [file dirname [file normalize [info script]]] common.tcl]

# bin/setup run with PATH limited to a stand-in folder: links to the machine's own tools, less
# the ones named, and small scripts in place of the ones given; it never installs anything here,
# because every case either only checks or stops before apt-get
proc setup_run {name args_list {leave {}} {scripts {}}} {
    set folder [scratch path_$name]
    foreach tool {bash env tclsh make python3 git rsync gnuplot ngspice xschem magic netgen klayout
                  signoff dpkg-query id cat} {
        if {$tool in $leave || [dict exists $scripts $tool]} {
            continue
        }
        set found [auto_execok $tool]
        if {$found eq ""} {
            error "the test needs $tool on the machine's PATH"
        }
        file link -symbolic [file join $folder $tool] [lindex $found 0]
    }
    dict for {tool text} $scripts {
        set path [file join $folder $tool]
        rocsa::write_text $path "#!/bin/sh\n$text\n"
        file attributes $path -permissions 0755
    }
    set script [file join $::project bin setup]
    set status [catch {exec env PATH=$folder bash $script {*}$args_list 2>@1} output]
    # exec adds its own line when the script exits with a status other than 0
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [string trim $output]]
}

test setup-check-passes {the check passes on a PATH that holds every tool} -body {
    setup_run all --check
} -result {0 {setup: every tool is on the PATH}}

test setup-check-gnuplot {the check on a PATH without gnuplot fails and names gnuplot} -body {
    setup_run no_gnuplot --check gnuplot
} -result {1 {setup: missing from the PATH: gnuplot}}

test setup-check-several {every missing tool is named, not only the first} -body {
    setup_run no_two --check {ngspice signoff}
} -result {1 {setup: missing from the PATH: ngspice signoff}}

test setup-unknown-option {an unknown option fails} -body {
    setup_run option --install
} -result {1 {setup: unknown option '--install' (bin/setup or bin/setup --check)}}

test setup-not-root {a missing package without root names the one command to run, with --no-upgrade} -body {
    setup_run not_root {} {} [dict create \
        id {echo 1000} \
        dpkg-query {if [ "$3" = gnuplot-nox ]; then exit 1; fi; printf 'install ok installed'}]
} -result {1 {setup: missing Debian packages: gnuplot-nox; run as root: apt-get install -y --no-install-recommends --no-upgrade gnuplot-nox}}

test setup-garbled-status {a package whose status is anything but installed counts as missing} -body {
    setup_run garbled {} {} [dict create \
        id {echo 1000} \
        dpkg-query {if [ "$3" = tcllib ]; then printf 'deinstall ok config-files'; exit 0; fi; printf 'install ok installed'}]
} -result {1 {setup: missing Debian packages: tcllib; run as root: apt-get install -y --no-install-recommends --no-upgrade tcllib}}

test setup-no-dpkg {without dpkg-query the packages cannot be checked, which fails} -body {
    setup_run no_dpkg {} dpkg-query
} -result {1 {setup: dpkg-query is not on the PATH, so the Debian packages cannot be checked}}

test setup-check-python {a python without KLayout's R extractor or numpy fails the check and is named} -body {
    set stub [file join [scratch python_stub] python]
    rocsa::write_text $stub "#!/bin/sh\nexit 1\n"
    file attributes $stub -permissions 0755
    set saved [array get ::env PYTHON_EXE]
    set ::env(PYTHON_EXE) $stub
    try {
        setup_run python --check
    } finally {
        unset ::env(PYTHON_EXE)
        array set ::env $saved
    }
} -match glob -result "1 {setup: missing from the PATH: */python(klayout.pex,numpy)}"

finish
