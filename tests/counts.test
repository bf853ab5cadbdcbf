package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. design abc.tcl]

set counts [abc::counts]
set h [abc::impulse 60]

proc ratio {t} { expr {double([lindex $t 1]) / [lindex $t 2]} }

test counts-whole {every tail is n unit devices of k unit lengths, k at most 5} -body {
    set bad {}
    foreach t [list [dict get $counts a11] {*}[dict get $counts up] {*}[dict get $counts dn] \
            {*}[dict get $counts y]] {
        lassign $t value n k
        if {$n != int($n) || $k < 1 || $k > 5 || abs($value - double($n) / $k) > 1e-12} {
            lappend bad $t
        }
    }
    set bad
} -result {}

test counts-pairs {each tap pair keeps beta_i^2 within 1% for its cores} -body {
    set m [dict get $counts m]
    set bad {}
    foreach beta [dict get [abc::system] beta] u [dict get $counts up] d [dict get $counts dn] \
            i {0 1 2 3} {
        set product [expr {[ratio $u] * [ratio $d] / ([lindex $m $i] * [lindex $m $i+1])}]
        if {abs($product / ($beta * $beta) - 1) > 0.01} { lappend bad $i }
    }
    set bad
} -result {}

test counts-width-range {no tail below the largest core over 14.6, so every pair fits 7 to 100 um} -body {
    set values [lmap t [list [dict get $counts a11] {*}[dict get $counts up] \
        {*}[dict get $counts dn] {*}[dict get $counts y]] {ratio $t}]
    expr {[tcl::mathfunc::max {*}$values {*}[dict get $counts m]] / [tcl::mathfunc::min {*}$values] <= 14.6}
} -result 1

test counts-nrms {the counted set is within 0.3% NRMS of h} -body {
    expr {[dict get $counts nrms] <= 0.3}
} -result 1

test counts-nrms-recomputed {the printed NRMS is the counted system's own response against h} -body {
    set e [abc::Nrms [abc::impulse 60 [dict get $counts system]] $h]
    expr {abs($e - [dict get $counts nrms]) < 1e-9 && $e > 0}
} -result 1

test counts-halved-tap {halving one counted tap moves the response far past 0.3%} -body {
    set sys [dict get $counts system]
    set A [dict get $sys A]
    lset A 3 4 [expr {[lindex $A 3 4] / 2.0}]
    dict set sys A $A
    expr {[abc::Nrms [abc::impulse 60 $sys] $h] > 5}
} -result 1

test counts-unit-state {with every count exact the state scaling returns h itself} -body {
    # taps set to the exact products, split evenly: the counted system must be A, B, C again
    set sys [abc::system]
    set m {8 8 8 8 8}
    set up {}
    set dn {}
    foreach beta [dict get $sys beta] {
        lappend up [list [expr {$beta * 8}] 0 1]
        lappend dn [list [expr {$beta * 8}] 0 1]
    }
    set a11 [list [expr {-[dict get $sys a11] * 8}] 0 1]
    set sign [lmap c [dict get $sys C] {expr {$c < 0 ? -1 : 1}}]
    set y [lmap c [dict get $sys C] {list [expr {abs($c) * 8}] 0 1}]
    set back [abc::CountedSystem $m 1.0 $a11 $up $dn $y $sign]
    expr {[abc::Nrms [abc::impulse 60 $back] $h] < 1e-9}
} -result 1

cleanupTests
