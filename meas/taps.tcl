# Tap gains of the taps bench (ratios.txt: "TAPCORE ratio" lines, each tap's output change over
# the fb tap's) held against design/abc.tcl's counts. The fb tap reads the hold pair crossed,
# so a straight tap (up, y) reads -count/m and a crossed one (dn) +count/m; core 5's dn tap is
# its y tap. Prints each tap's error and the worst, in %.

source [file join [file dirname [file normalize [info script]]] meas.tcl]
source [file join [file dirname [file normalize [info script]]] .. design abc.tcl]

namespace eval taps {}

# tap name -> expected signed ratio, from the counts
proc taps::expected {counts} {
    set m [dict get $counts m]
    set ratio {apply {{t} {expr {double([lindex $t 1]) / [lindex $t 2]}}}}
    set result [dict create]
    for {set i 1} {$i <= 5} {incr i} {
        set mi [lindex $m $i-1]
        set up [expr {$i == 1 ? [dict get $counts a11] : [lindex [dict get $counts up] $i-2]}]
        dict set result up$i [expr {-[{*}$ratio $up] / $mi}]
        set dn [expr {$i == 5 ? [lindex [dict get $counts y] 4] : [lindex [dict get $counts dn] $i-1]}]
        dict set result dn$i [expr {[{*}$ratio $dn] / $mi}]
        if {$i < 5} {
            dict set result y$i [expr {-[{*}$ratio [lindex [dict get $counts y] $i-1]] / $mi}]
        }
    }
    return $result
}

# every expected tap measured exactly once, no other name; errors in % by tap, in that order
proc taps::errors {measured expected} {
    dict for {name value} $measured {
        if {![dict exists $expected $name]} { error "unknown tap '$name'" }
    }
    set result [dict create]
    dict for {name want} $expected {
        if {![dict exists $measured $name]} { error "tap '$name' not measured" }
        dict set result $name [expr {100.0 * abs([dict get $measured $name] / $want - 1)}]
    }
    return $result
}

proc taps::worst {errors} {
    tcl::mathfunc::max {*}[dict values $errors]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    meas::main taps {
        set o [meas::options $argv {{file text}}]
        set errors [taps::errors [meas::read_timing [dict get $o file]] [taps::expected [abc::counts]]]
        set out {}
        dict for {name value} $errors { append out [format "%s_pct = %.4g\n" $name $value] }
        append out [format "worst_pct = %.4g\n" [taps::worst $errors]]
    }
}
