package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. model yield.tcl]

set record {# IR error over mismatch

err_pct: mean 8.529, sigma 2.967 (n - 1), least 5.109, greatest 12.16 over 8 draws.
idle_dc: mean 0.01732, sigma 0.01257 (n - 1), least 0.0003508, greatest 0.03395 over 8 draws.
}

test yield-block {a parameter block read back by name and index} -body {
    yield::read_block "loop_gain 1 0.999\npedestal_slope 0 1e-4\nend\n"
} -result {{loop_gain 1} 0.999 {pedestal_slope 0} 1e-4}

test yield-block-no-end {a block without its end line fails} -body {
    yield::read_block "loop_gain 1 0.999\n"
} -returnCodes error -match glob -result {*no 'end'*}

test yield-block-garbled {a block line without its index fails} -body {
    yield::read_block "loop_gain 0.999\nend\n"
} -returnCodes error -match glob -result {*not 'name index number'*}

test yield-record {the transistors' mean from the mismatch record} -body {
    dict get [yield::transistor_record $record idle_dc] mean
} -result 0.01732

test yield-record-missing {a figure the record lacks fails} -body {
    yield::transistor_record $record idle_peak
} -returnCodes error -match glob -result {*no single line for idle_peak*}

test yield-record-garbled {a record line with a garbled mean fails} -body {
    yield::transistor_record [string map {8.529 8..529} $record] err_pct
} -returnCodes error -match glob -result {*not a number*}

test yield-under {share at or under a limit, in either order} -body {
    list [yield::under {3.0 5.0 9.0 4.0} 4] [yield::under {9.0 4.0 5.0 3.0} 8]
} -result {50.0 75.0}

test yield-statistics {mean, sigma (n - 1), least and greatest} -body {
    set s [yield::statistics {1.0 3.0 2.0}]
    list [dict get $s mean] [dict get $s sigma] [dict get $s least] [dict get $s greatest]
} -result {2.0 1.0 1.0 3.0}

test yield-draw-zero {draws at zero sigma keep the nominal block} -body {
    set nominal [dict create "mem1_error 2" 0.01 "up_error 3" -0.02 "loop_gain 1" 0.999]
    set d [yield::draw $nominal {cell 0 loop 0 tap 0 io 0 offset 0}]
    list [format %.6g [dict get $d "mem1_error 2"]] [format %.6g [dict get $d "up_error 3"]] \
        [dict get $d "loop_gain 1"] [dict get $d "loop_gain 2"] [dict size $d]
} -result {0.01 -0.02 0.999 1.0 38}

test yield-draw-spread {tap draws at 3% spread by 3%, not 6% or 1.5%} -body {
    expr {srand(7)}
    set values {}
    for {set i 0} {$i < 400} {incr i} {
        dict for {key value} [yield::draw {} {cell 0.01 loop 0 tap 0.03 io 0 offset 0}] {
            if {[string match {[udy]*_error *} $key]} { lappend values $value }
        }
    }
    set sigma [dict get [yield::statistics $values] sigma]
    expr {$sigma > 0.028 && $sigma < 0.032}
} -result 1

test yield-draw-seeded {the same seed gives the same draw} -body {
    expr {srand(3)}
    set first [yield::draw {} {cell 0.01 loop 0.001 tap 0.03 io 0.01 offset 0.005}]
    expr {srand(3)}
    expr {$first eq [yield::draw {} {cell 0.01 loop 0.001 tap 0.03 io 0.01 offset 0.005}]}
} -result 1

test yield-figures {h itself: no IR error, the comparator high at all five reads around the peak} -body {
    set h [abc::impulse 60]
    set twin [lrepeat 60 0.0]
    set pulse [lmap v $h {expr {$v * $model::pulse_na}}]
    set f [yield::figures [list $twin $pulse]]
    list [format %.6f [dict get $f err]] [dict get $f cmp_peak] [dict get $f cmp_twin_high]
} -result {0.000000 5 0}

test yield-figures-idle {a twin at 0.3 I_u trips the idle count at every read} -body {
    set twin [lrepeat 60 12.0]
    dict get [yield::figures [list $twin $twin]] cmp_twin_high
} -result 60

cleanupTests
