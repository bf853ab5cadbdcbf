package require tcltest 2.5
namespace import -force ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. design abc.tcl]

set counts [abc::counts]
proc width {units} { expr {0.22 + 10.5 * $units} }
proc ratio {t} { expr {double([lindex $t 1]) / [lindex $t 2]} }

# instance name -> dict of its parameters, continuation lines joined
proc instances {path} {
    set channel [open $path r]
    set text [string map [list "\n+" " "] [read $channel]]
    close $channel
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(X\S+)\s} $line -> name]} continue
        set params [dict create]
        foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $line] { dict set params $key $value }
        dict set result $name $params
    }
    return $result
}

set ladder [instances [file join $here .. ip sgc_ladder.spice]]

# the five core sizes: sgc_coreN's one instance of sgc_core in ip/sgc_cores.spice
proc core_sizes {path} {
    set channel [open $path r]
    set text [string map [list "\n+" " "] [read $channel]]
    close $channel
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\.subckt (sgc_core\d)\s} $line -> cell]} continue
        if {![regexp {^Xc\s.*\ssgc_core\s} $line]} continue
        set params [dict create]
        foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $line] { dict set params $key $value }
        dict set result $cell $params
    }
    return $result
}
set cores [core_sizes [file join $here .. ip sgc_cores.spice]]

# the widths each core must have: its four exchanged transconductors, then up, dn and y taps
proc expected_core {i} {
    global counts
    set m [lindex [dict get $counts m] $i-1]
    set up [expr {$i == 1 ? [ratio [dict get $counts a11]] : [ratio [lindex [dict get $counts up] $i-2]]}]
    set dn [expr {$i == 5 ? [ratio [lindex [dict get $counts y] 4]] : [ratio [lindex [dict get $counts dn] $i-1]]}]
    set y [expr {$i == 5 ? 2.0 / 3 : [ratio [lindex [dict get $counts y] $i-1]]}]
    list [width $m] [width $up] [width $dn] [width $y]
}

foreach i {1 2 3 4 5} {
    test ladder-core$i "core $i's pair widths follow its tail counts" -body {
        set p [dict get $cores sgc_core$i]
        set got [lmap key {wa wup wdn wy} {dict get $p $key}]
        set bad {}
        foreach g $got e [expected_core $i] key {wa wup wdn wy} {
            if {abs($g - $e) > 0.001} { lappend bad "$key $g against [format %.3f $e]" }
        }
        set bad
    } -result {}
}

test ladder-cores {the ladder's cores are sgc_core1 to sgc_core5, in order} -body {
    set channel [open [file join $here .. ip sgc_ladder.spice] r]
    set text [string map [list "\n+" " "] [read $channel]]
    close $channel
    lmap i {1 2 3 4 5} {
        expr {[regexp "\nX$i \[^\n\]* sgc_core$i\\s*\n" $text] ? "ok" : "X$i"}
    }
} -result {ok ok ok ok ok}

test ladder-in-cell {the in-cell's halves are 8 units each, gain 1} -body {
    set p [dict get $ladder Xin]
    list [expr {abs([dict get $p wa] - [width 8]) < 0.001}] [expr {abs([dict get $p wb] - [width 8]) < 0.001}]
} -result {1 1}

test ladder-out-cell {the out-cell's halves carry g: 11/4 and 19/4 units} -body {
    lassign [dict get $counts g] b a
    set p [dict get $ladder Xout]
    list [expr {abs([dict get $p wa] - [width [expr {$a / 4.0}]]) < 0.001}] \
        [expr {abs([dict get $p wb] - [width [expr {$b / 4.0}]]) < 0.001}]
} -result {1 1}

test ladder-bin {every pair width is inside the 7 to 100 um bin} -body {
    set bad {}
    dict for {name p} [dict merge $ladder $cores] {
        dict for {key value} $p {
            if {[string match w* $key] && ($value < 7.01 || $value > 100)} { lappend bad $name.$key }
        }
    }
    set bad
} -result {}

cleanupTests
