package require tcltest 2.5
namespace import -force ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas meas.tcl]
source [file join $here cases synth.tcl]

set t1 1.1e-3
set period 1e-4
set unit 40e-9

# an idle twin made of a DC part, a part at fs/2 and one spike, in units
proc twin_file {name dc nyquist spike_k spike} {
    global t1 period unit
    set path [makeFile {} $name.txt]
    set baseline [list apply {{dc nyquist spike_k spike unit k t} {
        set v [expr {$dc + ($k % 2 ? -$nyquist : $nyquist)}]
        if {$k == $spike_k} { set v [expr {$v + $spike}] }
        expr {$v * $unit}
    }} $dc $nyquist $spike_k $spike $unit]
    synth::response $path $t1 $period [lrepeat 60 0.0] 0.0 $baseline
    meas::read_wrdata $path
}

proc idle_of {data} {
    global t1 period unit
    set d [meas::idle $data v(twin) $t1 $period $unit]
    lmap key {peak dc nyquist} {format %.4f [dict get $d $key]}
}

test idle-parts {DC, fs/2 and peak of a known twin} -body {
    # k = 5 is odd: 0.02 - 0.03 + 0.2
    idle_of [twin_file parts 0.02 0.03 5 0.2]
} -result {0.1900 0.0200 0.0300}

test idle-signs {a negative DC and the other phase of fs/2 give the same magnitudes} -body {
    idle_of [twin_file signs -0.02 -0.03 5 -0.2]
} -result {0.1900 0.0200 0.0300}

test idle-spike-window {a spike before k = 41 sets the peak but leaves DC and fs/2 alone} -body {
    idle_of [twin_file window 0.0 0.0 12 0.09]
} -result {0.0900 0.0000 0.0000}

test idle-spike-inside {a spike inside k = 41..60 moves DC and fs/2 by a twentieth of it} -body {
    idle_of [twin_file inside 0.0 0.0 50 0.4]
} -result {0.4000 0.0200 0.0200}

test idle-larger-later {the largest magnitude is found whichever of two spikes comes first} -body {
    set a [twin_file first 0.0 0.0 3 -0.15]
    set data [twin_file second 0.0 0.0 30 0.07]
    list [idle_of $a] [idle_of $data]
} -result {{0.1500 0.0000 0.0000} {0.0700 0.0000 0.0000}}

test idle-unit {a unit off by a factor of 2 halves every figure} -body {
    set d [meas::idle [twin_file unit 0.02 0.03 5 0.2] v(twin) $t1 $period [expr {2 * $unit}]]
    lmap key {peak dc nyquist} {format %.4f [dict get $d $key]}
} -result {0.0950 0.0100 0.0150}

test idle-bad-window {a window with first past n fails} -body {
    meas::idle [twin_file window2 0.0 0.0 3 0.1] v(twin) $t1 $period $unit 40 41
} -returnCodes error -match glob -result {idle: need 1 <= first < n*}

test idle-missing-column {an absent twin column fails} -body {
    meas::idle [twin_file column 0.0 0.0 3 0.1] v(none) $t1 $period $unit
} -returnCodes error -match glob -result *

cleanupTests
