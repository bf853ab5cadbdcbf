package require tcltest 2.5
namespace import -force ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas taps.tcl]

set expected [taps::expected [abc::counts]]

proc ratios_file {name entries} {
    set text {}
    dict for {tap value} $entries { append text "$tap $value\n" }
    makeFile $text $name.txt
}

test taps-expected {fourteen taps: up1 is the a11 count over core 1, signs by strap} -body {
    list [dict size $expected] [format %.5f [dict get $expected up1]] \
        [format %.5f [dict get $expected dn5]] [format %.5f [dict get $expected y4]]
} -result {14 -0.52381 0.23810 -0.96875}

test taps-exact {the expected ratios measure 0% everywhere} -body {
    set errors [taps::errors [meas::read_timing [ratios_file exact $expected]] $expected]
    taps::worst $errors
} -result 0.0

test taps-half {one tap at half its gain is 50% off and is the worst} -body {
    set measured $expected
    dict set measured dn3 [expr {[dict get $expected dn3] / 2}]
    set errors [taps::errors [meas::read_timing [ratios_file half $measured]] $expected]
    list [format %.1f [dict get $errors dn3]] [format %.1f [taps::worst $errors]]
} -result {50.0 50.0}

test taps-sign {a tap read with the other strap is 200% off} -body {
    set measured $expected
    dict set measured up2 [expr {-[dict get $expected up2]}]
    format %.1f [taps::worst [taps::errors $measured $expected]]
} -result 200.0

test taps-worst-order {the worst is found whichever tap comes first} -body {
    set a $expected
    dict set a up1 [expr {1.01 * [dict get $expected up1]}]
    dict set a y4 [expr {1.03 * [dict get $expected y4]}]
    set b $expected
    dict set b up1 [expr {1.03 * [dict get $expected up1]}]
    dict set b y4 [expr {1.01 * [dict get $expected y4]}]
    list [format %.2f [taps::worst [taps::errors $a $expected]]] \
        [format %.2f [taps::worst [taps::errors $b $expected]]]
} -result {3.00 3.00}

test taps-missing {a tap left out fails} -body {
    taps::errors [dict remove $expected y2] $expected
} -returnCodes error -result {tap 'y2' not measured}

test taps-unknown {a tap that does not exist fails} -body {
    taps::errors [dict merge $expected {y5 0.1}] $expected
} -returnCodes error -result {unknown tap 'y5'}

test taps-garbled {a garbled ratios file fails} -body {
    meas::read_timing [makeFile "up1 -0.52\ndn1 0.3x\n" garbled.txt]
} -returnCodes error -match glob -result {*line 2: expected 'name number'*}

cleanupTests
