# Writes model/bielet_counts.svh from design/abc.tcl's counted set:
#   tclsh model/abc_params.tcl ?OUT?

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] .. design abc.tcl]

namespace eval abc_params {}

proc abc_params::Fraction {tap} {
    lassign $tap value n k
    if {$k == 1} { return "$n.0" }
    return "$n.0 / $k.0"
}

# one function a tap kind: index -> n/k, with the ladder's meaning of each index
proc abc_params::Function {name comment taps} {
    set lines [list "// $comment" "function automatic real ${name}(input int i);" "  case (i)"]
    set i 0
    foreach tap $taps {
        incr i
        lappend lines "    $i: return [Fraction $tap];"
    }
    lappend lines "    default: return 0.0;" "  endcase" "endfunction" ""
    return $lines
}

proc abc_params::text {counts} {
    set m [dict get $counts m]
    set lines [list \
        "// written by model/abc_params.tcl from design/abc.tcl's counted set; do not edit" \
        "// (counted set [format %.3f [dict get $counts nrms]]% NRMS from h over k = 1 to 60)" ""]
    lappend lines "// core i runs at m_i units of I_u/8" "function automatic real units(input int i);" \
        "  case (i)"
    set i 0
    foreach units $m {
        incr i
        lappend lines "    $i: return $units.0;"
    }
    lappend lines "    default: return 0.0;" "  endcase" "endfunction" ""
    set up [list [dict get $counts a11] {*}[dict get $counts up]]
    set dn [list {*}[dict get $counts dn] [lindex [dict get $counts y] 4]]
    set y [lrange [dict get $counts y] 0 3]
    lappend lines {*}[Function up_count "core i's up tap: a11 back to core 1 (i = 1), else to state i-1" $up]
    lappend lines {*}[Function dn_count "core i's dn tap: to state i+1 (i < 5); core 5's is its y tap, c5" $dn]
    lappend lines {*}[Function y_count "y taps of cores 1 to 4" $y]
    lappend lines "// sign of c_i (a crossed tap)" "function automatic real y_sign(input int i);" \
        "  case (i)"
    set i 0
    foreach sign [dict get $counts sign] {
        incr i
        lappend lines "    $i: return [expr {$sign < 0 ? "-1.0" : "1.0"}];"
    }
    lappend lines "    default: return 0.0;" "  endcase" "endfunction" ""
    lassign [dict get $counts g] numerator denominator
    lappend lines "// out-cell gain" "localparam real OUT_COUNT = $numerator.0 / $denominator.0;"
    return [join $lines \n]\n
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set out [file join [file dirname [file normalize [info script]]] bielet_counts.svh]
    if {[llength $argv] == 1} {
        set out [lindex $argv 0]
    } elseif {[llength $argv] > 1} {
        puts stderr "usage: tclsh model/abc_params.tcl ?OUT?"
        exit 1
    }
    if {[catch {abc_params::text [abc::counts]} text]} {
        puts stderr "abc_params: $text"
        exit 1
    }
    set f [open $out w]
    puts -nonewline $f $text
    close $f
}
