package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. design abc.tcl]

set sys [abc::system]

proc round4 {values} { lmap v $values {format %.4f $v} }

test abc-schwarz-a11 {a11 holds eq. 6 to four digits} -body {
    format %.4f [dict get $sys a11]
} -result -0.5229

test abc-schwarz-beta {beta holds eq. 6 to four digits} -body {
    round4 [dict get $sys beta]
} -result {0.3571 0.1998 0.1478 0.0974}

test abc-schwarz-shape {A is a11 alone on the diagonal, +beta below, -beta above} -body {
    set A [dict get $sys A]
    set beta [dict get $sys beta]
    set bad {}
    for {set i 0} {$i < 5} {incr i} {
        for {set j 0} {$j < 5} {incr j} {
            set want 0.0
            if {$i == 0 && $j == 0} { set want [dict get $sys a11] }
            if {$i == $j + 1} { set want [lindex $beta $j] }
            if {$j == $i + 1} { set want [expr {-[lindex $beta $i]}] }
            if {[lindex $A $i $j] != $want} { lappend bad $i,$j }
        }
    }
    set bad
} -result {}

test abc-b {B is the first unit vector} -body {
    dict get $sys B
} -result {1.0 0.0 0.0 0.0 0.0}

test abc-c {C as planned (0.169 0.523 0.602 2.740 -0.583)} -body {
    lmap v [dict get $sys C] {format %.3f $v}
} -result {0.169 0.523 0.602 2.740 -0.583}

test abc-moduli-known {eigenvalue moduli of a known matrix} -body {
    # eigenvalues 0.5 +- 0.5j, 0.3, -0.9
    set M {{0.5 -0.5 0 0} {0.5 0.5 0 0} {0 0 0.3 0} {0 0 0 -0.9}}
    round4 [abc::eigen_moduli $M]
} -result {0.3000 0.7071 0.7071 0.9000}

test abc-stable {every |eig(I+A)| < 1, 0.911 to 0.919 as planned} -body {
    set moduli [abc::eigen_moduli [math::linearalgebra::add [dict get $sys A] [math::linearalgebra::mkIdentity 5]]]
    list [expr {[lindex $moduli end] < 1}] [round4 [list [lindex $moduli 0] [lindex $moduli end]]]
} -result {1 {0.9110 0.9186}}

test abc-radius-power {largest modulus agrees with |(I+A)^k|^(1/k)} -body {
    set Ad [math::linearalgebra::add [dict get $sys A] [math::linearalgebra::mkIdentity 5]]
    set M $Ad
    # (I+A)^256 by squaring
    for {set i 0} {$i < 8} {incr i} { set M [math::linearalgebra::matmul $M $M] }
    set radius [expr {[math::linearalgebra::normMatrix $M] ** (1.0 / 256)}]
    set largest [lindex [abc::eigen_moduli $Ad] end]
    expr {abs($radius - $largest) < 0.01 * $largest}
} -result 1

test abc-peak {peak at k = 11, trough at k = 25} -body {
    set h [abc::impulse 60]
    list [expr {[lindex [lsort -real -decreasing -indices $h] 0] + 1}] \
        [expr {[lindex [lsort -real -increasing -indices $h] 0] + 1}] \
        [format %.3f [tcl::mathfunc::max {*}$h]] [format %.3f [tcl::mathfunc::min {*}$h]]
} -result {11 25 0.874 -0.845}

test abc-fit {the response fits the sampled wavelet within 3% NRMS} -body {
    set e 0.0; set s 0.0
    foreach hk [abc::impulse 60] gk [abc::wavelet 60] {
        set e [expr {$e + ($hk - $gk) ** 2}]
        set s [expr {$s + $gk ** 2}]
    }
    expr {sqrt($e / $s) < 0.03}
} -result 1

test abc-chopped {the chopped recurrence equals the plain one to 1e-12} -body {
    set worst 0.0
    foreach a [abc::impulse 200] b [abc::chopped_impulse 200] {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    expr {$worst < 1e-12}
} -result 1

cleanupTests
