package require tcltest 2.5
namespace import -force ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas iocell.tcl]

# bench entries for gains {cell code chop} -> gain (the count where not given), with an
# offset on every probe current that the +amp and -amp pair must cancel
proc iocell_values {{changes {}} {offset 3e-10}} {
    set values [dict create amp_in 1.6e-8 amp_out 8e-9 vcm 0.45]
    foreach cell {in out} {
        set amp [dict get $values amp_$cell]
        for {set code 0} {$code < 8} {incr code} {
            foreach chop {0 1} {
                set gain [iocell::expected $cell $code]
                if {[dict exists $changes "$cell $code $chop"]} {
                    set gain [dict get $changes "$cell $code $chop"]
                }
                set sign [expr {$chop ? -1 : 1}]
                dict set values ${cell}_c${code}_ch${chop}_p [expr {$sign * $gain * $amp + $offset}]
                dict set values ${cell}_c${code}_ch${chop}_m [expr {-$sign * $gain * $amp + $offset}]
            }
        }
    }
    return $values
}

proc figures {values} {
    set result {}
    foreach line [split [string trim [iocell::report $values]] \n] {
        lassign $line name - value
        dict set result $name [format %.3f $value]
    }
    return $result
}

test iocell-exact {the counts measure zero on every figure} -body {
    figures [iocell_values]
} -result {in_gain 1.000 in_err_pct 0.000 out_gain 1.727 out_err_pct 0.000 worst_pct 0.000 chop_pct 0.000 trim_step_pct 0.000}

test iocell-file {the same through a file as the bench writes it} -body {
    set text {}
    dict for {name value} [iocell_values] { append text "$name $value\n" }
    dict get [figures [meas::read_timing [makeFile $text iocell.txt]]] worst_pct
} -result 0.000

test iocell-half {an out-cell at half its count is 50% low and the worst} -body {
    set f [figures [iocell_values [dict create "out 4 0" [expr {19.0 / 22}] "out 4 1" [expr {19.0 / 22}]]]]
    list [dict get $f out_err_pct] [dict get $f worst_pct] [dict get $f in_err_pct]
} -result {-50.000 50.000 0.000}

test iocell-signed {a gain 0.4% high reads +0.4, one 0.4% low reads -0.4} -body {
    set f [figures [iocell_values {"in 4 0" 1.004 "in 4 1" 1.004 "out 4 0" 1.72036 "out 4 1" 1.72036}]]
    list [dict get $f in_err_pct] [dict get $f out_err_pct]
} -result {0.400 -0.400}

test iocell-swapped {a crossed state that does not invert reads 200% off} -body {
    dict get [figures [iocell_values {"in 4 1" -1.0}]] worst_pct
} -result 200.000

test iocell-worst-order {the worst of the four is found in either cell and state} -body {
    set a [iocell_values [dict create "in 4 0" 1.003 "out 4 1" [expr {0.994 * 19 / 11}]]]
    set b [iocell_values [dict create "in 4 0" 0.994 "out 4 1" [expr {1.003 * 19 / 11}]]]
    list [dict get [figures $a] worst_pct] [dict get [figures $b] worst_pct]
} -result {0.600 0.600}

test iocell-chop-order {the chop difference is the larger cell's, either way round} -body {
    set a [iocell_values [dict create "in 4 0" 1.002 "in 4 1" 0.998 \
        "out 4 0" [expr {1.0005 * 19 / 11}] "out 4 1" [expr {0.9995 * 19 / 11}]]]
    set b [iocell_values [dict create "in 4 0" 0.9995 "in 4 1" 1.0005 \
        "out 4 0" [expr {0.998 * 19 / 11}] "out 4 1" [expr {1.002 * 19 / 11}]]]
    list [dict get [figures $a] chop_pct] [dict get [figures $b] chop_pct]
} -result {0.400 0.400}

test iocell-trim-step {one code 0.5% of gain off makes its steps 0.5% off, in either cell} -body {
    set a [iocell_values {"in 2 0" 0.955 "out 6 1" 1.80846}]
    set b [iocell_values {"in 2 0" 0.947 "out 6 1" 1.82227}]
    list [dict get [figures $a] trim_step_pct] [dict get [figures $b] trim_step_pct]
} -result {0.500 0.500}

test iocell-trim-short {legs at 90% of their count are 0.25% of gain short a step} -body {
    set changes {}
    for {set code 0} {$code < 8} {incr code} {
        foreach chop {0 1} {
            dict set changes "in $code $chop" [expr {1 + 0.9 * 0.025 * ($code - 4)}]
        }
    }
    dict get [figures [iocell_values $changes]] trim_step_pct
} -result 0.250

test iocell-table {the table gives each code's error, chop states averaged} -body {
    set high [expr {1.002 * 19 / 11 * 0.95}]
    set table [iocell::table [iocell_values [dict create "out 2 0" $high "out 2 1" $high "in 7 1" 1.0]]]
    set lines [split [string trim $table] \n]
    set result [llength $lines]
    foreach {code column} {0 1 2 2 2 1 7 1 7 2} {
        lappend result [format %.3f [expr {abs([lindex $lines $code $column]) < 1e-9 ? 0 : [lindex $lines $code $column]}]]
    }
    set result
} -result {8 0.000 0.200 0.000 -3.488 0.000}

test iocell-missing {an entry left out fails} -body {
    iocell::report [dict remove [iocell_values] out_c7_ch1_m]
} -returnCodes error -result {entry 'out_c7_ch1_m' missing}

test iocell-unknown {an entry the bench does not write fails} -body {
    iocell::report [dict merge [iocell_values] {in_c8_ch0_p 1e-8}]
} -returnCodes error -result {unknown entry 'in_c8_ch0_p'}

test iocell-amplitude {a zero input amplitude fails} -body {
    iocell::report [dict merge [iocell_values] {amp_out 0}]
} -returnCodes error -result {amp_out must be positive, got 0}

test iocell-garbled {a garbled line fails} -body {
    meas::read_timing [makeFile "amp_in 1.6e-8\nin_c0_ch0_p 1.4e-08x\n" garbled.txt]
} -returnCodes error -match glob -result {*line 2: expected 'name number'*}

test iocell-empty {an empty file fails} -body {
    meas::read_timing [makeFile "" empty.txt]
} -returnCodes error -match glob -result {*is empty*}

test iocell-no-file {a file the bench did not write fails} -body {
    exec tclsh [file join $here .. meas iocell.tcl] -file [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
