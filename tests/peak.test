package require tcltest 2.5
namespace import -force ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas meas.tcl]
source [file join $here cases synth.tcl]

set period 1e-4
set tpulse 1e-3
set t1 [expr {$tpulse + $period}]

proc sequence {n body} {
    set values {}
    for {set k 1} {$k <= $n} {incr k} { lappend values [apply [list k $body] $k] }
    return $values
}

proc peak_of {name values {twin {}}} {
    global t1 period
    set path [makeFile {} $name.txt]
    synth::response $path $t1 $period $values 1.0
    meas::peak_time [meas::read_wrdata $path] v(y) $t1 $period $twin
}

# peak time in periods after t1, as a sample index k (k = 1 at t1)
proc index_of {time} {
    global t1 period
    expr {($time - $t1) / $period + 1}
}

test peak-parabola {a sampled parabola's vertex between samples is exact (to the file's 9 digits)} -body {
    set k [index_of [peak_of parabola [sequence 60 {expr {1.0 - (($k - 11.37) / 9.0) ** 2}}]]]
    expr {abs($k - 11.37) < 1e-6}
} -result 1

test peak-gaussian {a sampled gaussian's vertex is found to 1% of a period} -body {
    set result {}
    foreach vertex {10.3 10.77 11.5} {
        set k [index_of [peak_of gauss [sequence 60 "expr {exp(-pow((\$k - $vertex) / 5.0, 2))}"]]]
        lappend result [expr {abs($k - $vertex) < 0.01}]
    }
    set result
} -result {1 1 1}

test peak-response {the filter's own peak lies between samples 10.5 and 11.5} -body {
    set k [index_of [peak_of response [abc::impulse 60]]]
    expr {$k > 10.5 && $k < 11.5}
} -result 1

test peak-negative-first {a negative first lobe is not taken as the peak} -body {
    # larger trough at 11 first, smaller peak at 25 after it
    set values [sequence 60 {expr {-exp(-pow(($k - 11.2) / 5.0, 2)) + 0.8 * exp(-pow(($k - 25.4) / 6.0, 2))}}]
    set k [index_of [peak_of swapped $values]]
    expr {abs($k - 25.4) < 0.05}
} -result 1

test peak-swapped-response {the sign-swapped filter response gives its second lobe, not the trough} -body {
    set k [index_of [peak_of swappedresponse [lmap v [abc::impulse 60] {expr {-$v}}]]]
    expr {$k > 24.5 && $k < 25.5}
} -result 1

test peak-none {no positive sample in the first half is an error} -body {
    peak_of negative [sequence 60 {expr {-exp(-pow(($k - 11.0) / 5.0, 2))}}]
} -returnCodes error -result {peak_time: no positive sample in k = 1..31}

test peak-constant-offset {a constant offset does not move the vertex} -body {
    set values [sequence 60 {expr {0.2 + exp(-pow(($k - 11.5) / 5.0, 2))}}]
    set k [index_of [peak_of offset $values]]
    expr {abs($k - 11.5) < 0.01}
} -result 1

test peak-twin {the twin is subtracted when given} -body {
    global t1 period
    set path [makeFile {} twin.txt]
    set values [sequence 60 {expr {exp(-pow(($k - 11.5) / 5.0, 2))}}]
    synth::response $path $t1 $period $values 1.0 {apply {{k t} {expr {0.5 * $k}}}}
    set data [meas::read_wrdata $path]
    # without the twin the ramp wins: the largest sample is the last one searched, an error
    set plain [catch {meas::peak_time $data v(y) $t1 $period} message]
    list [expr {abs([index_of [meas::peak_time $data v(y) $t1 $period v(twin)]] - 11.5) < 0.01}] \
        $plain [string match {peak_time: largest sample is the last of*} $message]
} -result {1 1 1}

test peak-truncated {the response cut off before its peak is an error, not a peak at the cut} -body {
    # synth adds 3 periods after the last value: 17 samples, so k = 1..8 are searched
    peak_of truncated [lrange [abc::impulse 60] 0 13]
} -returnCodes error -match glob -result {peak_time: largest sample is the last of*}

test peak-delay {peak_delay is the peak time less the pulse instant} -body {
    global t1 period tpulse
    set path [makeFile {} delay.txt]
    synth::response $path $t1 $period [sequence 60 {expr {1.0 - (($k - 11.25) / 9.0) ** 2}}] 1.0
    set delay [meas::peak_delay [meas::read_wrdata $path] v(y) $t1 $period $tpulse]
    # sample 11.25 is 11.25 periods after the pulse
    expr {abs($delay / $period - 11.25) < 1e-6}
} -result 1

proc peak_in {name values nsearch} {
    global t1 period
    set path [makeFile {} $name.txt]
    synth::response $path $t1 $period $values 1.0
    meas::peak_time [meas::read_wrdata $path] v(y) $t1 $period {} $nsearch
}

test peak-search-window {a window of 18 samples finds h's peak at k = 11, which a first half of 9 cuts off} -body {
    # synth adds 3 periods after the last value: 18 samples from 15 values of h
    set values [lrange [abc::impulse 60] 0 14]
    set k [index_of [peak_in window $values 18]]
    set half [catch {peak_in window_half $values {}} message]
    list [expr {abs($k - 11) < 0.5}] $half [string match {peak_time: largest sample is the last of k = 1..9*} $message]
} -result {1 1 1}

test peak-search-second-lobe {the window keeps a larger later lobe out} -body {
    set values [sequence 40 {expr {exp(-pow(($k - 8.4) / 3.0, 2)) + 2.0 * exp(-pow(($k - 30.0) / 3.0, 2))}}]
    list [expr {abs([index_of [peak_in lobes $values 18]] - 8.4) < 0.05}] \
        [expr {abs([index_of [peak_in lobes_all $values 40]] - 30.0) < 0.05}]
} -result {1 1}

test peak-search-past-data {a window past the data's end is an error} -body {
    peak_in short [sequence 12 {expr {exp(-pow(($k - 6.0) / 3.0, 2))}}] 18
} -returnCodes error -result {peak_time: the data ends at k = 15, before k = 18}

test peak-search-garbled {a window that is not a whole number is an error} -body {
    peak_in garbled [sequence 30 {expr {exp(-pow(($k - 6.0) / 3.0, 2))}}] 1.5e1
} -returnCodes error -result {peak_time: nsearch '1.5e1' is not a whole number of at least 3}

cleanupTests
