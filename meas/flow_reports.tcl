# Figures from the stock OpenROAD flow's reports: the detailed router's log and OpenSTA's
# report_checks (full paths, one corner a report).

package require Tcl 8.6

namespace eval flow_reports {}

proc flow_reports::read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set f [open $path r]
    try {
        return [read $f]
    } finally {
        close $f
    }
}

# violations left by the last detailed_route run of the log
proc flow_reports::route_violations {text} {
    set count {}
    set done 0
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        if {[string match {\[ERROR*} $line]} {
            error "route log line $lineno: $line"
        }
        if {[string first "Number of violations" $line] >= 0} {
            if {![regexp {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$} $line -> n]} {
                error "route log line $lineno: unparsed count: $line"
            }
            set count [scan $n %d]
            set done 0
        } elseif {[regexp {^\[INFO DRT-0198\] Complete detail routing\.} $line]} {
            set done 1
        }
    }
    if {$count eq {}} {
        error "route log: no violation count (DRT-0199)"
    }
    if {!$done} {
        error "route log: the last detailed routing did not complete (no DRT-0198 after its count)"
    }
    return $count
}

# {type slack} of every path in a report_checks text; type is max or min
proc flow_reports::path_slacks {text} {
    set blocks {}
    set block {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        if {[string match {Startpoint:*} $line]} {
            if {$block ne {}} { lappend blocks $block }
            set block [list $lineno]
        } elseif {$block eq {}} {
            if {[string trim $line] ne {}} {
                error "timing report line $lineno: unparsed line before the first path: $line"
            }
            continue
        }
        lappend block $line
    }
    if {$block ne {}} { lappend blocks $block }
    if {$blocks eq {}} {
        error "timing report: no paths"
    }
    set result {}
    foreach block $blocks {
        set start [lindex $block 0]
        set types {}
        set slacks {}
        foreach line [lrange $block 1 end] {
            if {[regexp {^Path Type:\s*(\S+)\s*$} $line -> type]} {
                lappend types $type
            }
            if {[string first "slack" $line] >= 0} {
                if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value verdict] \
                        || ![string is double -strict $value]} {
                    error "timing report, path at line $start: unparsed slack: [string trim $line]"
                }
                set value [expr {double($value)}]
                if {($verdict eq "MET" && $value < 0) || ($verdict eq "VIOLATED" && $value > 0)} {
                    error "timing report, path at line $start: slack $value marked $verdict"
                }
                lappend slacks $value
            }
        }
        if {[llength $types] != 1 || [lindex $types 0] ni {max min}} {
            error "timing report, path at line $start: path type '$types', not one of max, min"
        }
        if {[llength $slacks] != 1} {
            error "timing report, path at line $start: [llength $slacks] slack lines, need 1"
        }
        lappend result [list [lindex $types 0] [lindex $slacks 0]]
    }
    return $result
}

# worst slack of the max (setup, recovery, max delay) or min (hold, removal) paths
proc flow_reports::worst_slack {text type} {
    if {$type ni {max min}} {
        error "worst_slack: type '$type', not max or min"
    }
    set worst {}
    foreach path [path_slacks $text] {
        lassign $path t slack
        if {$t eq $type && ($worst eq {} || $slack < $worst)} {
            set worst $slack
        }
    }
    if {$worst eq {}} {
        error "timing report: no $type paths"
    }
    return $worst
}
