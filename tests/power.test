package require tcltest 2.5
namespace import -force ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas meas.tcl]
source [file join $here cases synth.tcl]

set period 1e-4

# supply current i(t) on a grid of step seconds from 0 to stop
proc current_file {name stop step body} {
    set times {}
    set values {}
    set count [expr {int(round($stop / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend values [apply [list t $body] $t]
    }
    synth::write_columns [makeFile {} $name.txt] {time i(vdd)} [list $times $values]
}

proc relative {a b} { expr {abs($a - $b) / abs($b)} }

test power-constant {a constant -2 uA at 1.8 V is 3.6 uW} -body {
    set data [meas::read_wrdata [current_file constant 1e-3 1e-6 {expr {-2e-6}}]]
    expr {[relative [meas::power $data i(vdd) 1.8 2e-4 $period 5] 3.6e-6] < 1e-9}
} -result 1

test power-square {a square wave of -1 and -3 uA, half a period each, averages 2 uA} -body {
    global period
    # edges of 1 us, levels held between them
    set times {}
    set values {}
    for {set p 0} {$p < 10} {incr p} {
        set t0 [expr {$p * $period}]
        foreach {offset value} {0.5e-6 -1e-6 49.5e-6 -1e-6 50.5e-6 -3e-6 99.5e-6 -3e-6} {
            lappend times [expr {$t0 + $offset}]
            lappend values $value
        }
    }
    set path [synth::write_columns [makeFile {} square.txt] {time i(vdd)} [list $times $values]]
    set data [meas::read_wrdata $path]
    # window from mid-edge to mid-edge: whole periods
    format %.6f [expr {[meas::power $data i(vdd) 1.8 $period $period 8] * 1e6}]
} -result 3.600000

test power-sign {a current of either sign gives a positive power} -body {
    set data [meas::read_wrdata [current_file positive 1e-3 1e-6 {expr {2e-6}}]]
    format %.4f [expr {[meas::power $data i(vdd) 1.8 2e-4 $period 5] * 1e6}]
} -result 3.6000

test power-window-late {a window that runs past the data is an error} -body {
    set data [meas::read_wrdata [current_file late 1e-3 1e-6 {expr {-2e-6}}]]
    meas::power $data i(vdd) 1.8 5e-4 $period 6
} -returnCodes error -match glob -result {power: window * outside the data*}

test power-window-early {a window that starts before the data is an error} -body {
    set data [meas::read_wrdata [current_file early 1e-3 1e-6 {expr {-2e-6}}]]
    meas::power $data i(vdd) 1.8 -1e-4 $period 2
} -returnCodes error -match glob -result {power: window * outside the data*}

# settling: i = -1 uA (1 + a exp(-t/tau)); instantaneous 2% crossing at tau ln(|a| / 0.02)
proc settling {name a tau} {
    current_file $name 2.5e-3 1e-6 "expr {-1e-6 * (1.0 + $a * exp(-\$t / $tau))}"
}

test settle-falling {a falling exponential settles where it crosses 2%, within one period} -body {
    global period
    set data [meas::read_wrdata [settling falling 1.0 150e-6]]
    set time [meas::settle $data i(vdd) 0.0 $period]
    set expected [expr {150e-6 * log(1.0 / 0.02)}]
    list [expr {abs($time - $expected) <= $period}] [format %.0f [expr {$time * 1e6}]]
} -result {1 600}

test settle-rising {a rising exponential settles where it crosses 2%, within one period} -body {
    global period
    set data [meas::read_wrdata [settling rising -0.5 150e-6]]
    set time [meas::settle $data i(vdd) 0.0 $period]
    set expected [expr {150e-6 * log(0.5 / 0.02)}]
    list [expr {abs($time - $expected) <= $period}] [format %.0f [expr {$time * 1e6}]]
} -result {1 500}

test settle-flat {a current already settled gives 0} -body {
    set data [meas::read_wrdata [settling flat 0.0 150e-6]]
    meas::settle $data i(vdd) 0.0 1e-4
} -result 0.0

test settle-ripple {a ripple inside each period does not count as unsettled} -body {
    # 30% ripple at 3 cycles a period averages out
    set data [meas::read_wrdata [current_file ripple 2e-3 1e-6 {expr {-1e-6 * (1.0 + 0.3 * sin(2 * acos(-1) * $t / (1e-4 / 3)))}}]]
    meas::settle $data i(vdd) 0.0 1e-4
} -result 0.0

test settle-spikes {spikes of both signs count by their charge, not by their magnitude} -body {
    # -1 uA with a +-20 uA pair of 1 us spikes each period: the charge per period is unchanged,
    # a mean of |i| would call every period 40% high against a final period without spikes
    set path [current_file spikes 1e-3 1e-6 {expr {$t < 9e-4 ? (fmod($t, 1e-4) < 1.5e-6 && fmod($t, 1e-4) > 0.5e-6 ? -21e-6 : (fmod($t, 1e-4) > 2.5e-6 && fmod($t, 1e-4) < 3.5e-6 ? 19e-6 : -1e-6)) : -1e-6}}]
    meas::settle [meas::read_wrdata $path] i(vdd) 0.0 1e-4
} -result 0.0

test settle-short {fewer than 3 whole periods is an error} -body {
    set data [meas::read_wrdata [settling short 1.0 150e-6]]
    meas::settle $data i(vdd) 2.3e-3 1e-4
} -returnCodes error -result {settle: 2 whole periods after tstart, need at least 3}

cleanupTests
