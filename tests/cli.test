package require tcltest 2.5
namespace import -force ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas meas.tcl]
source [file join $here cases synth.tcl]

set meas_dir [file join $here .. meas]

# runs a post; returns {exit-code stdout stderr-is-empty}
proc post {name args} {
    global meas_dir
    set out [file join [temporaryDirectory] post.out]
    set err [file join [temporaryDirectory] post.err]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $meas_dir $name.tcl] {*}$args >$out 2>$err} message options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    set f [open $out]; set stdout [read $f]; close $f
    set f [open $err]; set stderr [read $f]; close $f
    file delete $out $err
    list $code $stdout [expr {$stderr eq {}}]
}

set period 1e-4
set t1 1.1e-3
set unit 40e-9

# exact response with its twin and a constant -2 uA supply
proc run_file {name} {
    global period t1 unit
    set path [makeFile {} $name.txt]
    synth::response $path $t1 $period [abc::impulse 60] $unit
    set data [meas::read_wrdata $path]
    set times [dict get $data time]
    set supply [lmap t $times {expr {-2e-6}}]
    # comparator: high for reads 10 and 11 only; the twin's stays low
    set cmp [lmap t $times {expr {abs(($t - $t1) / $period - 9.5) < 1.1 ? 1.8 : 0.0}}]
    set quiet [lmap t $times {expr {0.0}}]
    synth::write_columns $path {time v(y) v(twin) i(vdd) v(p2) v(cmp) v(cmptwin)} \
        [list $times [dict get $data v(y)] [dict get $data v(twin)] $supply \
        [dict get $data v(p2)] $cmp $quiet]
}

proc ir10k_args {file} {
    global period t1 unit
    list -file $file -t1 $t1 -period $period -u $unit -iu $unit -gnom 1 -vdd 1.8 \
        -ycol v(y) -twincol v(twin) -icol i(vdd) -p0 6e-3 -np 5 -phasecol v(p2) \
        -cmpcol v(cmp) -cmptwincol v(cmptwin)
}

# the same instants from a deck's timing file, and the options left on the command line
proc ir10k_timed_args {file timing} {
    list -file $file -timing $timing -gnom 1 -vdd 1.8 \
        -ycol v(y) -twincol v(twin) -icol i(vdd) -phasecol v(p2) \
        -cmpcol v(cmp) -cmptwincol v(cmptwin)
}

set good [run_file good]
set garbled [makeFile " time v(y) v(twin) i(vdd) v(p2) v(cmp) v(cmptwin)\n 0 0 0 -2e-6 0 0 0\n 1e-4 0 0 -2e-6x 0 0 0\n 2e-4 0 0 -2e-6 0 0 0\n" garbled.txt]
set columns [makeFile " time v(y) v(twin) i(vdd) v(p2) v(cmp) v(cmptwin)\n 0 0 0 -2e-6 0 0 0\n 1e-4 0 0 0 0 0\n 2e-4 0 0 -2e-6 0 0 0\n" columns.txt]
set empty [makeFile {} empty.txt]
set missing [file join [temporaryDirectory] missing.txt]

test cli-ir10k {ir10k prints exactly err_pct and power_uw} -body {
    lassign [post ir10k {*}[ir10k_args $good]] code stdout quiet
    set error -1
    set power -1
    set shape [regexp {^err_pct = ([0-9.e+-]+)\npower_uw = ([0-9.e+-]+)\ncmp_peak = (\d+)\ncmp_twin_high = (\d+)\nidle_peak = (\S+)\nidle_dc = (\S+)\nidle_nyq = (\S+)\n$} \
        $stdout -> error power peak idle ipeak idc inyq]
    list $code $quiet $shape [expr {$error >= 0 && $error < 0.01}] $power $peak $idle $ipeak $idc $inyq
} -result {0 1 1 1 3.6 2 0 0 0 0}

set timing [makeFile "t1 $t1\nperiod $period\nu $unit\niu $unit\np0 6e-3\nnp 5\n" timing.txt]

test cli-ir10k-timing {instants from the timing file give the same figures} -body {
    lassign [post ir10k {*}[ir10k_args $good]] - plain
    lassign [post ir10k {*}[ir10k_timed_args $good $timing]] code timed quiet
    list $code $quiet [expr {$timed eq $plain}]
} -result {0 1 1}

test cli-ir10k-timing-twice {an instant on the command line and in the timing file fails} -body {
    lassign [post ir10k {*}[ir10k_timed_args $good $timing] -t1 $t1] code stdout quiet
    list [expr {$code != 0}] $stdout $quiet
} -result {1 {} 0}

foreach {case text} {
    empty {}
    garbled "t1 1.1e-3\nperiod 1e-4s\n"
    words "t1 1.1e-3 extra\n"
    twice "t1 1.1e-3\nt1 1.2e-3\n"
} {
    test cli-ir10k-timing-$case "ir10k with a timing file that is $case fails without a figure" -body {
        set path [makeFile $text timing_$case.txt]
        lassign [post ir10k {*}[ir10k_timed_args $good $path]] code stdout quiet
        list [expr {$code != 0}] $stdout $quiet
    } -result {1 {} 0}
}

test cli-ir10k-timing-missing {ir10k with an absent timing file fails without a figure} -body {
    lassign [post ir10k {*}[ir10k_timed_args $good [file join [temporaryDirectory] none.txt]]] \
        code stdout quiet
    list [expr {$code != 0}] $stdout $quiet
} -result {1 {} 0}

foreach {case file} [list missing $missing empty $empty garbled $garbled columns $columns] {
    test cli-ir10k-$case "ir10k on a $case file: non-zero exit, message, no figure" -body {
        lassign [post ir10k {*}[ir10k_args [set $case]]] code stdout quiet
        list [expr {$code != 0}] $stdout $quiet
    } -result {1 {} 0}
}

test cli-ir10k-option {ir10k with a missing option fails without a figure} -body {
    lassign [post ir10k {*}[lrange [ir10k_args $good] 0 end-2]] code stdout quiet
    list [expr {$code != 0}] $stdout $quiet
} -result {1 {} 0}

test cli-ir10k-number {ir10k with a non-numeric option fails without a figure} -body {
    set arguments [ir10k_args $good]
    lset arguments [expr {[lsearch $arguments -period] + 1}] 1e-4s
    lassign [post ir10k {*}$arguments] code stdout quiet
    list [expr {$code != 0}] $stdout $quiet
} -result {1 {} 0}

test cli-ir10k-column {ir10k naming an absent vector fails without a figure} -body {
    set arguments [ir10k_args $good]
    lset arguments [expr {[lsearch $arguments -twincol] + 1}] v(none)
    lassign [post ir10k {*}$arguments] code stdout quiet
    list [expr {$code != 0}] $stdout $quiet
} -result {1 {} 0}

# the same sequence at 10 kHz and 2 kHz; pulse sampled one period before t1
proc scale_file {name clock_period} {
    set path [makeFile {} $name.txt]
    set t1 [expr {10 * $clock_period}]
    synth::response $path $t1 $clock_period [abc::impulse 60] 1.0
    list $path $t1 $clock_period [expr {$t1 - $clock_period}]
}

set fast [scale_file fast 1e-4]
set slow [scale_file slow 5e-4]

proc scale_args {fast slow} {
    lassign $fast ffile ft1 fperiod fpulse
    lassign $slow sfile st1 speriod spulse
    list -fast $ffile -fast_t1 $ft1 -fast_period $fperiod -fast_tpulse $fpulse \
        -slow $sfile -slow_t1 $st1 -slow_period $speriod -slow_tpulse $spulse -ycol v(y) \
        -phasecol v(p2) -vdd 1.8 -search 18 -u 1.0 -gnom 1
}

# the 2 kHz IR error over the read window k = 1..18: a response at half its height reads 50% at
# 2 kHz and 0 at 10 kHz (and the other way round with the files swapped),
# one a sample late 18.8% (far over the 4% row), a drifting baseline nothing once the twin is
# taken off and 9.2% without it
proc scale_figures {stdout} {
    regexp {err2k_pct = (\S+)\nerr10k_pct = (\S+)} $stdout -> slow fast
    list [format %.3f $slow] [format %.3f $fast]
}
proc scale_variant {name clock_period h gain {baseline {apply {{k t} {expr {0.0}}}}}} {
    set path [makeFile {} $name.txt]
    set t1 [expr {10 * $clock_period}]
    synth::response $path $t1 $clock_period $h $gain $baseline
    list $path $t1 $clock_period [expr {$t1 - $clock_period}]
}
test cli-scale {scale prints peak_ratio = 5 and no IR error for the same response at 2 and 10 kHz} -body {
    lassign [post scale {*}[scale_args $fast $slow]] code stdout quiet
    list $code [lindex [split $stdout \n] 0] [scale_figures $stdout] $quiet
} -result {0 {peak_ratio = 5} {0.000 0.000} 1}

test cli-scale-twin {scale takes an optional twin} -body {
    lassign [post scale {*}[scale_args $fast $slow] -twincol v(twin)] code stdout quiet
    list $code [lindex [split $stdout \n] 0] [scale_figures $stdout] $quiet
} -result {0 {peak_ratio = 5} {0.000 0.000} 1}

test cli-scale-half {a 2 kHz response at half height: 50% there, 0 at 10 kHz; swapped clocks swap them} -body {
    set half [scale_variant slow_half 5e-4 [abc::impulse 60] 0.5]
    lassign [post scale {*}[scale_args $fast $half]] code stdout
    set slow_low [scale_figures $stdout]
    set half_fast [scale_variant fast_half 1e-4 [abc::impulse 60] 0.5]
    lassign [post scale {*}[scale_args $half_fast $slow]] code2 stdout2
    list $code $slow_low $code2 [scale_figures $stdout2]
} -result {0 {50.000 0.000} 0 {0.000 50.000}}
test cli-scale-late {a 2 kHz response one sample late reads 18.8%, far over the 4% row} -body {
    set late [scale_variant slow_late 5e-4 [linsert [abc::impulse 59] 0 0.0] 1.0]
    lassign [post scale {*}[scale_args $fast $late]] code stdout
    list $code [scale_figures $stdout]
} -result {0 {18.840 0.000}}
test cli-scale-baseline {a drifting baseline on both runs at 2 kHz is taken off by the twin} -body {
    set drift [scale_variant slow_drift 5e-4 [abc::impulse 60] 1.0 {apply {{k t} {expr {0.005 * $k}}}}]
    lassign [post scale {*}[scale_args $fast $drift] -twincol v(twin)] code stdout
    lassign [post scale {*}[scale_args $fast $drift]] code2 stdout2
    list $code [scale_figures $stdout] $code2 [lindex [scale_figures $stdout2] 0]
} -result {0 {0.000 0.000} 0 9.180}
test cli-scale-no-window {the IR error without its read window fails without a figure} -body {
    set arguments [scale_args $fast $slow]
    set at [lsearch $arguments -search]
    lassign [post scale {*}[lreplace $arguments $at [expr {$at + 1}]]] code stdout quiet
    list [expr {$code != 0}] $stdout $quiet
} -result {1 {} 0}
test cli-scale-zero-height {a pulse height of zero fails without a figure} -body {
    set arguments [scale_args $fast $slow]
    lset arguments [expr {[lsearch $arguments -u] + 1}] 0
    lassign [post scale {*}$arguments] code stdout quiet
    list [expr {$code != 0}] $stdout $quiet
} -result {1 {} 0}

foreach case {missing empty garbled columns} {
    test cli-scale-$case "scale on a $case file: non-zero exit, message, no figure" -body {
        lassign [post scale {*}[scale_args $fast [lreplace $slow 0 0 [set $case]]]] code stdout quiet
        list [expr {$code != 0}] $stdout $quiet
    } -result {1 {} 0}
}

set powerup [makeFile {} powerup.txt]
apply {{path} {
    set times {}
    set values {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 1e-6}]
        lappend times $t
        lappend values [expr {-1e-6 * (1.0 + exp(-$t / 150e-6))}]
    }
    synth::write_columns $path {time i(vdd)} [list $times $values]
}} $powerup

test cli-powerup {powerup prints settle_us} -body {
    lassign [post powerup -file $powerup -icol i(vdd) -tstart 0 -period 1e-4] code stdout quiet
    list $code $stdout $quiet
} -result [list 0 "settle_us = 600\n" 1]

foreach case {missing empty garbled columns} {
    test cli-powerup-$case "powerup on a $case file: non-zero exit, message, no figure" -body {
        lassign [post powerup -file [set $case] -icol i(vdd) -tstart 0 -period 1e-4] code stdout quiet
        list [expr {$code != 0}] $stdout $quiet
    } -result {1 {} 0}
}

test cli-powerup-short {powerup with too short a record fails without a figure} -body {
    lassign [post powerup -file $powerup -icol i(vdd) -tstart 1.8e-3 -period 1e-4] code stdout quiet
    list [expr {$code != 0}] $stdout $quiet
} -result {1 {} 0}

cleanupTests
