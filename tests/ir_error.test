package require tcltest 2.5
namespace import -force ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas meas.tcl]
source [file join $here cases synth.tcl]

# a 10 kHz run: pulse sampled at 1 ms, first output sample one period later
set t1 1.1e-3
set period 1e-4
set unit 40e-9
set gnom 1.0

# error of a response h (k = 1..60) written, read back and measured
proc measured {name h {gain 1.0} {baseline {apply {{k t} {expr {0.0}}}}} {twin v(twin)}} {
    global t1 period unit gnom
    set path [makeFile {} $name.txt]
    synth::response $path $t1 $period $h [expr {$unit * $gnom * $gain}] $baseline
    meas::ir_error [meas::read_wrdata $path] v(y) $twin $t1 $period $unit $gnom
}

proc varied {what index how} {
    set sys [abc::system]
    switch $what {
        c {
            set C [dict get $sys C]
            set v [lindex $C $index]
            lset C $index [expr {$how eq "flip" ? -$v : $v / 2.0}]
            dict set sys C $C
        }
        a11 {
            dict set sys A [abc::schwarz [expr {[dict get $sys a11] / 2.0}] [dict get $sys beta]]
        }
        beta {
            set beta [dict get $sys beta]
            lset beta $index [expr {[lindex $beta $index] / 2.0}]
            dict set sys A [abc::schwarz [dict get $sys a11] $beta]
        }
    }
    abc::impulse 60 $sys
}

set h [abc::impulse 60]

test ir-exact {the exact response gives about 0%} -body {
    expr {[measured exact $h] < 0.01}
} -result 1

foreach i {1 2 3 4 5} {
    test ir-flip-c$i "c$i sign-flipped is caught (> 4%)" -body {
        set e [measured flip$i [varied c [expr {$i - 1}] flip]]
        expr {$e > 4 ? 1 : $e}
    } -result 1
}

foreach i {1 2 3 4 5} {
    test ir-half-c$i "c$i halved is caught (> 4%)" -body {
        set e [measured halfc$i [varied c [expr {$i - 1}] half]]
        expr {$e > 4 ? 1 : $e}
    } -result 1
}

test ir-half-a11 {a11 halved is caught (> 4%)} -body {
    set e [measured halfa11 [varied a11 0 half]]
    expr {$e > 4 ? 1 : $e}
} -result 1

foreach i {1 2 3 4} {
    test ir-half-beta$i "beta$i halved is caught (> 4%)" -body {
        set e [measured halfbeta$i [varied beta [expr {$i - 1}] half]]
        expr {$e > 4 ? 1 : $e}
    } -result 1
}

test ir-half-c1-value {c1 halved gives 3.5%, as the plan's arithmetic says} -body {
    format %.1f [measured halfc1value [varied c 0 half]]
} -result 3.5

# drift of 5 I_u decaying over 3 ms plus an fs/2 ripple of 0.5 I_u, the same in y and twin
set drift [list apply {{unit k t} {
    expr {5.0 * $unit * exp(-$t / 3e-3) + 0.5 * $unit * ($k % 2 ? 1 : -1)}
}} $unit]

test ir-drift-twin {a drifting baseline with fs/2 ripple is removed by the twin (< 0.1%)} -body {
    set e [measured drift $h 1.0 $drift]
    expr {$e < 0.1 ? 1 : $e}
} -result 1

test ir-drift-no-twin {the same drift without the twin is far off (guards the case above)} -body {
    expr {[measured driftalone $h 1.0 $drift {}] > 100}
} -result 1

test ir-gain-2 {a factor of 2 in amplitude is caught} -body {
    format %.1f [measured double $h 2.0]
} -result 100.0

test ir-sign {a swapped sign is caught} -body {
    format %.1f [measured sign $h -1.0]
} -result 200.0

test ir-shift {a one-period delay is caught (> 4%)} -body {
    set e [measured shift [linsert [lrange $h 0 end-1] 0 0.0]]
    expr {$e > 4 ? 1 : $e}
} -result 1

test ir-short {a record that ends before k = 60 is an error} -body {
    set path [makeFile {} short.txt]
    synth::response $path $t1 $period [lrange $h 0 29] $unit
    set data [meas::read_wrdata $path]
    # keep 40 periods of data after t1
    set keep [lsearch -real -sorted -bisect [dict get $data time] [expr {$t1 + 40 * $period}]]
    dict for {name values} $data { dict set data $name [lrange $values 0 $keep] }
    meas::ir_error $data v(y) v(twin) $t1 $period $unit $gnom
} -returnCodes error -match glob -result {sample: t = * outside the data*}

cleanupTests
