# tclsh flow/ctrl_flow.tcl: bielet_ctrl through the stock OpenROAD flow from scratch into
# build/ctrl_flow, then OpenSTA on 6_final.odb, one corner a session; prints the figures as
# a command bench of signoff (name = number)

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas flow_reports.tcl]

proc fail {message} {
    puts stderr "ctrl_flow: $message"
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq {}} {
        fail "$name is not set"
    }
}
set work [file join $root build ctrl_flow]
set config [file join $root flow ctrl_flow config.mk]
set make [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config WORK_HOME=$work]

# the flow's own settings, so that nothing is named twice
proc flow_var {name} {
    global make
    if {[catch {exec {*}$make -s print-$name 2>@1} out]} {
        fail "make print-$name: $out"
    }
    if {![regexp -line "^$name: (.*)\$" $out -> value] || [string trim $value] eq {}} {
        fail "make print-$name: no value in '$out'"
    }
    string trim $value
}

file delete -force $work
file mkdir $work
set timer {}
if {[file executable /usr/bin/time]} {
    set timer [list /usr/bin/time -v -o [file join $work time.txt]]
}
if {[catch {exec {*}$timer {*}$make -C $work >& [file join $work make.log]} message]} {
    fail "the flow failed ($message); see [file join $work make.log]"
}
if {$timer ne {}} {
    set f [open [file join $work time.txt]]
    set usage [read $f]
    close $f
    if {![regexp {User time \(seconds\): (\S+)} $usage -> user]
            || ![regexp {System time \(seconds\): (\S+)} $usage -> system]
            || ![regexp {Elapsed \(wall clock\) time \([^)]*\): (\S+)} $usage -> wall]} {
        fail "[file join $work time.txt]: no user, system or wall time"
    }
    puts stderr "ctrl_flow: flow wall $wall, cpu [format %.1f [expr {$user + $system}]] s"
}

set results [flow_var RESULTS_DIR]
set logs [flow_var LOG_DIR]
set sdc [flow_var CTRL_SDC]
if {[flow_var CORNERS] ne "slow fast"} {
    fail "CORNERS is '[flow_var CORNERS]', not 'slow fast'"
}

set figures {}
if {[catch {
    set log [flow_reports::read_text [file join $logs 5_2_route.log]]
    lappend figures route_violations [flow_reports::route_violations $log]
} message]} {
    fail $message
}

foreach corner {slow fast} {
    set lib [flow_var [string toupper $corner]_LIB_FILES]
    if {[llength $lib] != 1} {
        fail "[string toupper $corner]_LIB_FILES holds [llength $lib] files, need 1"
    }
    set report [file join $work sta_$corner.rpt]
    set env(CTRL_LIB) $lib
    set env(CTRL_RESULTS) $results
    set env(CTRL_SDC) $sdc
    set env(CTRL_REPORT) $report
    set sta [list openroad -no_init -no_splash -threads 1 -exit \
        [file join $root flow ctrl_flow sta.tcl]]
    if {[catch {exec {*}$sta >& [file join $work sta_$corner.log]} message]} {
        fail "openroad at $corner failed ($message); see [file join $work sta_$corner.log]"
    }
    if {[catch {
        set text [flow_reports::read_text $report]
        lappend figures setup_slack_${corner}_ns [format %.4f [flow_reports::worst_slack $text max]]
        lappend figures hold_slack_${corner}_ns [format %.4f [flow_reports::worst_slack $text min]]
    } message]} {
        fail "$corner: $message"
    }
}

foreach name {route_violations setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns
        hold_slack_fast_ns} {
    puts "$name = [dict get $figures $name]"
}
