package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches ctrl_tb.tcl]

test ctrl-tb-counts {checks and failures as the bench prints them} -body {
    ctrl_tb::counts "check a pass x\ncheck b fail y\ncheck c fail z\nchecks = 3\nfailures = 2\n"
} -result {checks 3 failures 2}

test ctrl-tb-unfinished {a log without its failures line fails} -body {
    ctrl_tb::counts "check a pass x\nchecks = 1\n"
} -returnCodes error -match glob -result {*did not finish*}

test ctrl-tb-garbled {a failures line that is not a count fails} -body {
    ctrl_tb::counts "check a fail x\nchecks = 1\nfailures = one\n"
} -returnCodes error -match glob -result {*not a count*}

test ctrl-tb-inconsistent {a failures count below the failed checks fails} -body {
    ctrl_tb::counts "check a fail x\ncheck b fail y\nchecks = 2\nfailures = 1\n"
} -returnCodes error -match glob -result {*2 failed*}

test ctrl-tb-twice {a count printed twice fails} -body {
    ctrl_tb::counts "check a pass x\nchecks = 1\nfailures = 0\nfailures = 0\n"
} -returnCodes error -match glob -result {*twice*}

test ctrl-tb-runs {the bench compiles and runs in Icarus, and its counts add up} -body {
    set counts [ctrl_tb::counts [ctrl_tb::run [makeDirectory ctrl_tb]]]
    dict get $counts checks
} -result 13

cleanupTests
