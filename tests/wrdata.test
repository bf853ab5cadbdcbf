package require tcltest 2.5
namespace import -force ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas meas.tcl]

test wrdata-ngspice {reads ngspice's own wrdata layout} -body {
    set data [meas::read_wrdata [file join $here cases rc_ngspice.txt]]
    set times [dict get $data time]
    list [dict keys $data] [llength $times] \
        [format %.4f [meas::sample $times [dict get $data v(out)] 4e-6]] \
        [expr {[lindex [dict get $data i(v1)] end] < 0}]
} -result {{time v(in) v(out) i(v1)} 74 0.9503 1}

test wrdata-missing {a missing file is an error naming it} -body {
    meas::read_wrdata [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {wrdata */none.txt: no such file}

test wrdata-empty {an empty file is an error} -body {
    meas::read_wrdata [makeFile {} empty.txt]
} -returnCodes error -match glob -result {wrdata */empty.txt: empty file}

test wrdata-no-header {numbers on the first line: no header} -body {
    meas::read_wrdata [makeFile "0 1\n1e-6 2\n" noheader.txt]
} -returnCodes error -match glob -result {*noheader.txt: no header*}

test wrdata-not-time {the first vector must be time} -body {
    meas::read_wrdata [makeFile "v(a) v(b)\n0 1\n1 2\n" nottime.txt]
} -returnCodes error -match glob -result {*nottime.txt: first vector is 'v(a)', not time}

test wrdata-garbled {text inside a number is an error naming the line} -body {
    meas::read_wrdata [makeFile " time v(y)\n 0.0 1.0\n 1e-6 1.2e-3x\n 2e-6 1.0\n" garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt: line 3: '1.2e-3x' in v(y) is not a number}

test wrdata-nan {nan from a failed run is not a number} -body {
    meas::read_wrdata [makeFile " time v(y)\n 0.0 1.0\n 1e-6 nan\n" nan.txt]
} -returnCodes error -match glob -result {*nan.txt: line 3: 'nan' in v(y) is not a number}

test wrdata-columns {a row with a missing column is an error} -body {
    meas::read_wrdata [makeFile " time v(y) v(z)\n 0 1 2\n 1e-6 1\n 2e-6 1 2\n" columns.txt]
} -returnCodes error -match glob -result {*columns.txt: line 3 has 2 columns, header has 3}

test wrdata-one-row {one data row is too few} -body {
    meas::read_wrdata [makeFile " time v(y)\n 0 1\n" onerow.txt]
} -returnCodes error -match glob -result {*onerow.txt: 1 data rows, need at least 2}

test wrdata-header-only {a header alone is too few rows} -body {
    meas::read_wrdata [makeFile " time v(y)\n" headeronly.txt]
} -returnCodes error -match glob -result {*headeronly.txt: 0 data rows, need at least 2}

test wrdata-time-order {time must increase} -body {
    meas::read_wrdata [makeFile " time v(y)\n 0 1\n 2e-6 1\n 2e-6 3\n" order.txt]
} -returnCodes error -match glob -result {*order.txt: line 4: time 2e-6 does not increase}

test wrdata-repeated {a repeated vector name is an error} -body {
    meas::read_wrdata [makeFile " time v(y) v(y)\n 0 1 1\n 1 2 2\n" repeated.txt]
} -returnCodes error -match glob -result {*repeated.txt: repeated vector name in header}

test wrdata-column-name {an absent vector is an error listing those present} -body {
    set data [meas::read_wrdata [makeFile " time v(y)\n 0 1\n 1 2\n" present.txt]]
    meas::power $data i(vdd) 1.8 0 0.5 1
} -returnCodes error -result {no vector 'i(vdd)' (have: time, v(y))}

test sample-linear {linear interpolation between points and at the ends} -body {
    set times {0.0 1.0 3.0}
    set values {1.0 3.0 -1.0}
    list [meas::sample $times $values 0.5] [meas::sample $times $values 2.0] \
        [meas::sample $times $values 0.0] [meas::sample $times $values 3.0]
} -result {2.0 1.0 1.0 -1.0}

test sample-outside {a time outside the data is an error} -body {
    meas::sample {0.0 1.0} {0.0 1.0} 1.5
} -returnCodes error -result {sample: t = 1.5 outside the data (0.0 to 1.0)}

cleanupTests
