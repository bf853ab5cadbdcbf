package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. design abc.tcl]

set h [abc::impulse 60]
proc mean {values} { expr {[tcl::mathop::+ {*}$values] / [llength $values]} }
set offsets {0.01 0.01 0.01 0.01 0.01}

test exchange-identity {with identical transconductors the exchanged recurrence is the plain one} -body {
    expr {[abc::Nrms [abc::exchanged_impulse 60] $h] < 1e-12}
} -result 1

test exchange-offset-every-second {roles turned every second period: offsets leave no DC at the output} -body {
    set y [abc::exchanged_impulse 600 -offset $offsets -every 2 -pulse 0]
    expr {abs([mean [lrange $y 200 end]]) < 1e-9}
} -result 1

test exchange-offset-every-period {roles turned every period undo the chopping: the offsets reach DC} -body {
    set y [abc::exchanged_impulse 600 -offset $offsets -every 1 -pulse 0]
    expr {abs([mean [lrange $y 200 end]]) > 0.1}
} -result 1

test exchange-offset-none {no exchange: chopping alone leaves no DC either} -body {
    set y [abc::exchanged_impulse 600 -offset $offsets -every 0 -pulse 0]
    expr {abs([mean [lrange $y 200 end]]) < 1e-9}
} -result 1

test exchange-gain-cancels {one cell at +1%: the exchange cuts its IR error at least twofold} -body {
    set plain [abc::Nrms [abc::exchanged_impulse 60 -error {0 0.01 0 0 0} -every 0] $h]
    set swapped [abc::Nrms [abc::exchanged_impulse 60 -error {0 0.01 0 0 0} -every 2] $h]
    expr {$swapped < $plain / 2 && $swapped > 0.05}
} -result 1

test exchange-pulse-phase {one cell at +1%: the IR error depends on the pulse's phase (R17)} -body {
    set error {0.01 0 0 0 0}
    set first [abc::Nrms [abc::exchanged_impulse 60 -error $error -phase 0] $h]
    set second [abc::Nrms [abc::exchanged_impulse 60 -error $error -phase 1] $h]
    list [expr {$first > 1.0 && $first < 1.5}] [expr {$second > 0.2 && $second < 0.5}]
} -result {1 1}

test exchange-sign-of-error {a -1% cell mirrors a +1% cell to first order} -body {
    set plus [abc::Nrms [abc::exchanged_impulse 60 -error {0 0 0.01 0 0}] $h]
    set minus [abc::Nrms [abc::exchanged_impulse 60 -error {0 0 -0.01 0 0}] $h]
    expr {abs($plus - $minus) < 0.1 * $plus}
} -result 1

cleanupTests
