package require tcltest 2.5
namespace import -force ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas meas.tcl]
source [file join $here cases synth.tcl]

# a dense p2 record: the read instants end slot 3 when shift is 0
proc slot_data {shift} {
    set period 1e-4
    set t1 5e-4
    set times {}
    for {set i 0} {$i <= 1600} {incr i} { lappend times [expr {$i * 1e-6}] }
    dict create time $times p2 [synth::phase $times $t1 $period $shift]
}

test slot-good {read instants at the end of slot 3 pass} -body {
    meas::check_read_slot [slot_data 0.0] p2 5e-4 1e-4 10 1.8
} -result {}

test slot-seven {read instants at the end of slot 7 (half a period off) fail} -body {
    meas::check_read_slot [slot_data 0.5] p2 5e-4 1e-4 10 1.8
} -returnCodes error -match glob -result {read instant 1 *not at the end of slot 3*}

test slot-inside-p2 {read instants inside p2 fail} -body {
    meas::check_read_slot [slot_data -0.1] p2 5e-4 1e-4 10 1.8
} -returnCodes error -match glob -result {read instant 1 *}

test slot-late {a pattern one slot late fails} -body {
    meas::check_read_slot [slot_data 0.125] p2 5e-4 1e-4 10 1.8
} -returnCodes error -match glob -result {read instant 1 *}

test slot-missing {a missing phase column fails} -body {
    meas::check_read_slot [dict create time {0 1} y {0 0}] p2 0 1e-4 1 1.8
} -returnCodes error -match glob -result {no vector 'p2'*}

test slot-short {instants beyond the record fail} -body {
    meas::check_read_slot [slot_data 0.0] p2 5e-4 1e-4 20 1.8
} -returnCodes error -match glob -result {sample: t = * outside the data*}

# comparator readout: high at reads 3 and 4 of ten
proc cmp_data {} {
    set times {}
    for {set i 0} {$i <= 1600} {incr i} { lappend times [expr {$i * 1e-6}] }
    set cmp [lmap t $times {expr {$t > 6.5e-4 && $t < 8.5e-4 ? 1.8 : 0.0}}]
    dict create time $times cmp $cmp
}

test count-high {reads 3 and 4 find the comparator high} -body {
    list [meas::count_high [cmp_data] cmp 5e-4 1e-4 1 10 1.8] \
        [meas::count_high [cmp_data] cmp 5e-4 1e-4 4 10 1.8] \
        [meas::count_high [cmp_data] cmp 5e-4 1e-4 5 10 1.8]
} -result {2 1 0}

test count-high-range {an empty or inverted range fails} -body {
    meas::count_high [cmp_data] cmp 5e-4 1e-4 5 4 1.8
} -returnCodes error -match glob -result {count_high: need 1 <= first <= last*}

test count-high-missing {a missing column fails} -body {
    meas::count_high [cmp_data] wake 5e-4 1e-4 1 2 1.8
} -returnCodes error -match glob -result {no vector 'wake'*}

cleanupTests
