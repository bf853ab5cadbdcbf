package require tcltest 2.5
namespace import -force ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas flow_reports.tcl]

proc case {name} { flow_reports::read_text [file join $::here cases $name] }

# the same report with its paths in reverse order
proc reversed {text} {
    set blocks {}
    foreach part [lrange [split [string map [list "\nStartpoint:" "\x01Startpoint:"] \
            \n$text] \x01] 1 end] {
        lappend blocks $part
    }
    join [lreverse $blocks] \n
}

# sta_paths.rpt: max 197.9187, 9.0134, 12497.3760; min 0.8479, 0.8190
test flow-setup {worst max slack of three paths, not the first} -body {
    flow_reports::worst_slack [case sta_paths.rpt] max
} -result 9.0134

test flow-hold {worst min slack, the last path} -body {
    flow_reports::worst_slack [case sta_paths.rpt] min
} -result 0.819

test flow-reversed {the same worst slacks with the paths reversed} -body {
    set text [reversed [case sta_paths.rpt]]
    list [lindex [flow_reports::path_slacks $text] 0] \
        [flow_reports::worst_slack $text max] [flow_reports::worst_slack $text min]
} -result {{min 0.819} 9.0134 0.819}

test flow-types {every path with its type, in order} -body {
    flow_reports::path_slacks [case sta_paths.rpt]
} -result {{max 197.9187} {max 9.0134} {max 12497.376} {min 0.8479} {min 0.819}}

# sta_violated.rpt: sta_paths' slacks edited, max -0.3125 and 9.0134, min -0.0420 and 0.8190
test flow-negative {violated slacks stay negative and win} -body {
    set text [case sta_violated.rpt]
    list [flow_reports::worst_slack $text max] [flow_reports::worst_slack $text min] \
        [flow_reports::worst_slack [reversed $text] max] \
        [flow_reports::worst_slack [reversed $text] min]
} -result {-0.3125 -0.042 -0.3125 -0.042}

test flow-no-min {a report of max paths alone has no hold figure} -body {
    set text [case sta_paths.rpt]
    set cut [string last "Startpoint:" $text [string first "Path Type: min" $text]]
    flow_reports::worst_slack [string range $text 0 $cut-1] min
} -returnCodes error -match glob -result {timing report: no min paths}

test flow-empty {an empty report fails} -body {
    flow_reports::worst_slack "\n\n" max
} -returnCodes error -result {timing report: no paths}

test flow-no-paths {OpenSTA's 'No paths found.' fails} -body {
    flow_reports::worst_slack "No paths found.\n" max
} -returnCodes error -match glob -result {*unparsed line before the first path: No paths found.}

test flow-garbled-slack {a slack that is not a number fails} -body {
    flow_reports::worst_slack [string map {"9.0134   slack" "9.01x4   slack"} \
        [case sta_paths.rpt]] max
} -returnCodes error -match glob -result {*unparsed slack: 9.01x4 *slack (MET)}

test flow-sign {a negative slack marked MET fails} -body {
    flow_reports::worst_slack [string map {" 9.0134   slack" "-9.0134   slack"} \
        [case sta_paths.rpt]] max
} -returnCodes error -match glob -result {*slack -9.0134 marked MET}

test flow-cut {a path cut before its slack fails} -body {
    set text [case sta_paths.rpt]
    flow_reports::worst_slack [string range $text 0 [string first "9.0134" $text]-1] max
} -returnCodes error -match glob -result {*0 slack lines, need 1}

test flow-no-type {a path without its type fails} -body {
    flow_reports::worst_slack [regsub {Path Type: max} [case sta_paths.rpt] {}] max
} -returnCodes error -match glob -result {*path type '', not one of max, min}

test flow-bad-type {an unknown figure type fails} -body {
    flow_reports::worst_slack [case sta_paths.rpt] setup
} -returnCodes error -result {worst_slack: type 'setup', not max or min}

test flow-missing-file {a missing report fails} -body {
    case no_such.rpt
} -returnCodes error -match glob -result {*no_such.rpt: no such file}

test route-clean {the stock flow's clean log gives 0} -body {
    flow_reports::route_violations [case route_clean.txt]
} -result 0

test route-last {the last iteration's count, not the first or the largest} -body {
    flow_reports::route_violations [case route_violations.txt]
} -result 3

test route-unfinished {counts without a completed routing fail} -body {
    set text [case route_violations.txt]
    flow_reports::route_violations [string range $text 0 [string first "\[INFO DRT-0198\]" $text]-1]
} -returnCodes error -match glob -result {*did not complete*}

test route-rerun {a second detailed_route that stops after its count fails} -body {
    flow_reports::route_violations "[case route_clean.txt]\n\[INFO DRT-0199\]   Number of violations = 4.\n"
} -returnCodes error -match glob -result {*did not complete*}

test route-garbled {an unparsed count fails} -body {
    flow_reports::route_violations [string map {"Number of violations = 5." \
        "Number of violations = five."} [case route_violations.txt]]
} -returnCodes error -match glob -result {*unparsed count*}

test route-none {a log without a count fails} -body {
    flow_reports::route_violations "\[INFO DRT-0198\] Complete detail routing.\n"
} -returnCodes error -result {route log: no violation count (DRT-0199)}

test route-error {an error line fails} -body {
    flow_reports::route_violations "[case route_clean.txt]\n\[ERROR DRT-0073\] No access point.\n"
} -returnCodes error -match glob -result {route log line *: \[ERROR DRT-0073\]*}

test route-missing-file {a missing log fails} -body {
    case no_such.log
} -returnCodes error -match glob -result {*no_such.log: no such file}

cleanupTests
