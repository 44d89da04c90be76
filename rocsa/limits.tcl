package require json

namespace eval rocsa::limits {}

proc rocsa::limits::python {} {
    foreach candidate {python3 /usr/bin/python3} {
        set found [auto_execok $candidate]
        if {$found ne "" && ![catch {exec {*}$found -c "import tomllib"}]} {
            return $found
        }
    }
    rocsa::fail "no python3 with tomllib found to read the limits"
}

# the whole TOML file as a Tcl dict, read by Python's tomllib
proc rocsa::limits::read {path} {
    if {![file readable $path]} {
        rocsa::fail "limits file missing: $path"
    }
    set script {import json, sys, tomllib
with open(sys.argv[1], "rb") as handle:
    print(json.dumps(tomllib.load(handle)))}
    if {[catch {exec {*}[python] -c $script $path 2>@1} text]} {
        rocsa::fail "cannot parse $path: [lindex [split [string trim $text] \n] end]"
    }
    return [json::json2dict $text]
}

proc rocsa::limits::locked {} {
    return [read [rocsa::path signoff ppa5g.limits.toml]]
}

proc rocsa::limits::corners {data} {
    if {![dict exists $data corner]} {
        rocsa::fail "the limits hold no corners"
    }
    return [dict get $data corner]
}

proc rocsa::limits::corner {data name} {
    foreach corner [corners $data] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    rocsa::fail "no corner '$name' in the limits"
}

proc rocsa::limits::spec {data name} {
    foreach row [dict get $data spec] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    rocsa::fail "no spec row '$name' in the limits"
}
