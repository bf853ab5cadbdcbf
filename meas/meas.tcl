# Measurements on ngspice wrdata files (set wr_singlescale, set wr_vecnames).

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] .. design abc.tcl]

namespace eval meas {}

# dict name -> list of values; the first column must be time, strictly increasing
proc meas::read_wrdata {path} {
    if {![file isfile $path]} {
        error "wrdata $path: no such file"
    }
    set f [open $path r]
    try {
        set text [read $f]
    } finally {
        close $f
    }
    set names {}
    set rows 0
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {$names eq {}} {
            if {[IsNumber [lindex $fields 0]]} {
                error "wrdata $path: no header of vector names (line $lineno starts with a number; set wr_vecnames)"
            }
            if {[string tolower [lindex $fields 0]] ne "time"} {
                error "wrdata $path: first vector is '[lindex $fields 0]', not time"
            }
            if {[llength [lsort -unique $fields]] != [llength $fields]} {
                error "wrdata $path: repeated vector name in header"
            }
            set names $fields
            foreach name $names { set columns($name) {} }
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "wrdata $path: line $lineno has [llength $fields] columns, header has [llength $names]"
        }
        foreach name $names value $fields {
            if {![IsNumber $value]} {
                error "wrdata $path: line $lineno: '$value' in $name is not a number"
            }
            lappend columns($name) [expr {double($value)}]
        }
        set time [lindex $columns(time) end]
        if {$rows > 0 && !($time > [lindex $columns(time) end-1])} {
            error "wrdata $path: line $lineno: time $time does not increase"
        }
        incr rows
    }
    if {$names eq {}} {
        error "wrdata $path: empty file"
    }
    if {$rows < 2} {
        error "wrdata $path: $rows data rows, need at least 2"
    }
    set data [dict create]
    foreach name $names { dict set data $name $columns($name) }
    return $data
}

# finite numbers only: ngspice can print nan or inf
proc meas::IsNumber {text} {
    expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}
}

proc meas::Column {data name} {
    if {![dict exists $data $name]} {
        error "no vector '$name' (have: [join [dict keys $data] {, }])"
    }
    return [dict get $data $name]
}

# linear interpolation; binary search for the segment
proc meas::sample {times values t} {
    set n [llength $times]
    if {$n != [llength $values] || $n < 2} {
        error "sample: need two equal lists of at least 2 points"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$t < $first || $t > $last} {
        error "sample: t = $t outside the data ($first to $last)"
    }
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $times $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    set t0 [lindex $times $lo]
    set t1 [lindex $times $hi]
    set v0 [lindex $values $lo]
    set v1 [lindex $values $hi]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# y[k] at t1 + (k-1) period, twin subtracted when twincol is given
proc meas::Samples {data ycol t1 period n {twincol {}}} {
    set times [Column $data time]
    set y [Column $data $ycol]
    if {$twincol ne {}} { set twin [Column $data $twincol] }
    set samples {}
    for {set k 1} {$k <= $n} {incr k} {
        set t [expr {$t1 + ($k - 1) * $period}]
        set v [sample $times $y $t]
        if {$twincol ne {}} {
            set v [expr {$v - [sample $times $twin $t]}]
        }
        lappend samples $v
    }
    return $samples
}

proc meas::CheckPositive {args} {
    foreach {name value} $args {
        if {![string is double -strict $value] || !($value > 0)} {
            error "$name must be a positive number, got '$value'"
        }
    }
}

# NRMS of y/(u gnom) against h in percent; no fitted gain or delay; twincol {} for none
proc meas::ir_error {data ycol twincol t1 period u gnom {n 60}} {
    CheckPositive period $period
    if {![string is integer -strict $n] || $n < 1} {
        error "ir_error: n must be a whole number of samples, got '$n'"
    }
    if {![string is double -strict $u] || $u == 0 || ![string is double -strict $gnom] || $gnom == 0} {
        error "ir_error: u and gnom must be non-zero numbers"
    }
    set y [Samples $data $ycol $t1 $period $n $twincol]
    set h [abc::impulse $n]
    set e2 0.0
    set h2 0.0
    foreach yk $y hk $h {
        set e [expr {$yk / ($u * $gnom) - $hk}]
        set e2 [expr {$e2 + $e * $e}]
        set h2 [expr {$h2 + $hk * $hk}]
    }
    return [expr {100.0 * sqrt($e2 / $h2)}]
}

# The idle twin at the read instants, in units: the largest magnitude over k = 1..n, and over
# k = first..n its mean (DC) and its mean with every other sample negated (the part at fs/2)
proc meas::idle {data twincol t1 period unit {n 60} {first 41}} {
    CheckPositive period $period unit $unit
    if {![string is integer -strict $first] || ![string is integer -strict $n] \
            || $first < 1 || $n <= $first} {
        error "idle: need 1 <= first < n, got $first and $n"
    }
    set y [Samples $data $twincol $t1 $period $n]
    set peak 0.0
    foreach v $y { set peak [expr {max($peak, abs($v) / $unit)}] }
    set dc 0.0
    set nyquist 0.0
    for {set k $first} {$k <= $n} {incr k} {
        set v [expr {[lindex $y $k-1] / $unit}]
        set dc [expr {$dc + $v}]
        set nyquist [expr {$nyquist + ($k % 2 ? -$v : $v)}]
    }
    set count [expr {$n - $first + 1}]
    return [dict create peak $peak dc [expr {abs($dc) / $count}] \
        nyquist [expr {abs($nyquist) / $count}]]
}

# Peak time: samples y[k] at t1 + (k-1) period for every whole period in the data (n of them);
# k* = the largest positive sample among k = 1..n/2, so a negative first lobe (swapped sign)
# is passed over, never taken as the peak; delta = vertex of the parabola through k*-1, k*, k*+1
# (within +-0.5); returns t1 + (k* - 1 + delta) period.
proc meas::peak_time {data ycol t1 period {twincol {}} {nsearch {}}} {
    CheckPositive period $period
    set times [Column $data time]
    set n [expr {int(floor(([lindex $times end] - $t1) / $period * (1 + 1e-12))) + 1}]
    if {$t1 < [lindex $times 0] || $n < 6} {
        error "peak_time: fewer than 6 samples from t1 = $t1 in the data"
    }
    set y [Samples $data $ycol $t1 $period $n $twincol]
    # the first lobe lies in k = 1..nsearch, the first half of the data unless given
    if {$nsearch eq {}} {
        set half [expr {$n / 2}]
    } elseif {![string is integer -strict $nsearch] || $nsearch < 3} {
        error "peak_time: nsearch '$nsearch' is not a whole number of at least 3"
    } elseif {$nsearch > $n} {
        error "peak_time: the data ends at k = $n, before k = $nsearch"
    } else {
        set half $nsearch
    }
    set best -1
    for {set i 0} {$i < $half} {incr i} {
        if {$best < 0 || [lindex $y $i] > [lindex $y $best]} { set best $i }
    }
    if {!([lindex $y $best] > 0)} {
        error "peak_time: no positive sample in k = 1..$half"
    }
    if {$best == 0} {
        error "peak_time: largest sample is the first one; no vertex"
    }
    # a lobe still rising at the window's end has no vertex there: the data is too short
    if {$best == $half - 1} {
        error "peak_time: largest sample is the last of k = 1..$half; the data ends too early"
    }
    set ym [lindex $y $best-1]
    set y0 [lindex $y $best]
    set yp [lindex $y $best+1]
    set curve [expr {$ym - 2.0 * $y0 + $yp}]
    set delta [expr {$curve < 0 ? 0.5 * ($ym - $yp) / $curve : 0.0}]
    return [expr {$t1 + ($best + $delta) * $period}]
}

proc meas::peak_delay {data ycol t1 period tpulse {twincol {}} {nsearch {}}} {
    expr {[peak_time $data $ycol $t1 $period $twincol $nsearch] - $tpulse}
}

# integral of |v| (absolute) or v over [ta, tb], trapezoids, segment ends interpolated
proc meas::Integral {times values ta tb {absolute 0}} {
    set va [sample $times $values $ta]
    set vb [sample $times $values $tb]
    set points [list [list $ta $va]]
    foreach t $times v $values {
        if {$t > $ta && $t < $tb} { lappend points [list $t $v] }
    }
    lappend points [list $tb $vb]
    set sum 0.0
    set previous {}
    foreach point $points {
        lassign $point t v
        if {$previous ne {}} {
            lassign $previous tp vp
            set dt [expr {$t - $tp}]
            if {!$absolute} {
                set sum [expr {$sum + 0.5 * ($v + $vp) * $dt}]
            } elseif {$v * $vp >= 0} {
                set sum [expr {$sum + 0.5 * abs($v + $vp) * $dt}]
            } else {
                # sign change inside: two triangles
                set sum [expr {$sum + 0.5 * ($v * $v + $vp * $vp) / (abs($v) + abs($vp)) * $dt}]
            }
        }
        set previous $point
    }
    return $sum
}

# Supply power in watts: |mean current| over nper whole periods from t0, times vdd.
# ngspice's i(vdd) is negative while the source delivers power; the magnitude of the mean is
# taken, so either sign convention gives a positive power.
proc meas::power {data icol vdd t0 period nper} {
    CheckPositive vdd $vdd period $period nper $nper
    set times [Column $data time]
    set t1 [expr {$t0 + $nper * $period}]
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "power: window $t0 to $t1 outside the data ([lindex $times 0] to [lindex $times end])"
    }
    set mean [expr {[Integral $times [Column $data $icol] $t0 $t1] / ($t1 - $t0)}]
    return [expr {abs($mean) * $vdd}]
}

# Settling: mean |i| over each whole period from tstart; final = the last period's mean;
# returns the time from tstart to the end of the last period whose mean is off final by more
# than tol * final (0 if none).
proc meas::settle {data icol tstart period {tol 0.02}} {
    CheckPositive period $period tol $tol
    set times [Column $data time]
    set current [Column $data $icol]
    if {$tstart < [lindex $times 0]} {
        error "settle: tstart = $tstart before the data"
    }
    set count [expr {int(floor(([lindex $times end] - $tstart) / $period * (1 + 1e-12)))}]
    if {$count < 3} {
        error "settle: $count whole periods after tstart, need at least 3"
    }
    set means {}
    for {set p 0} {$p < $count} {incr p} {
        set ta [expr {$tstart + $p * $period}]
        set tb [expr {min($ta + $period, [lindex $times end])}]
        # the charge over the period, not |i|: clock edges push short spikes of either sign
        lappend means [expr {abs([Integral $times $current $ta $tb] / ($tb - $ta))}]
    }
    set final [lindex $means end]
    if {!($final > 0)} {
        error "settle: final current is zero"
    }
    set settled 0.0
    for {set p 0} {$p < $count} {incr p} {
        if {abs([lindex $means $p] - $final) > $tol * $final} {
            set settled [expr {($p + 1) * $period}]
        }
    }
    return $settled
}

# "name value" lines that a deck echoes from its own parameters (.csparam), so read instants
# are set in one place; every value a number, every name once
proc meas::read_timing {path} {
    if {![file readable $path]} {
        error "cannot read timing file '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq {}} continue
        if {[llength $line] != 2 || ![IsNumber [lindex $line 1]]} {
            error "$path line $number: expected 'name number', got '$line'"
        }
        lassign $line name value
        if {[dict exists $result $name]} {
            error "$path line $number: '$name' given twice"
        }
        dict set result $name $value
    }
    if {[dict size $result] == 0} {
        error "timing file '$path' is empty"
    }
    return $result
}

# -name value pairs; spec: {name kind ?default?} with kind text or number, no default = required.
# -timing FILE adds the file's entries (read_timing) for options of the spec; an option given
# both ways is an error, so no instant is typed twice.
proc meas::options {argv spec} {
    if {[llength $argv] % 2} {
        error "options come in -name value pairs"
    }
    set known {}
    foreach entry $spec { dict set known [lindex $entry 0] $entry }
    set result [dict create]
    set timing {}
    foreach {key value} $argv {
        set name [string range $key 1 end]
        if {$key eq "-timing"} {
            set timing [read_timing $value]
            continue
        }
        if {[string index $key 0] ne "-" || ![dict exists $known $name]} {
            error "unknown option '$key' (known: -[join [dict keys $known] { -}])"
        }
        dict set result $name $value
    }
    dict for {name value} $timing {
        if {![dict exists $known $name]} continue
        if {[dict exists $result $name]} {
            error "-$name is given on the command line and in the timing file"
        }
        dict set result $name $value
    }
    dict for {name entry} $known {
        if {![dict exists $result $name]} {
            if {[llength $entry] < 3} {
                error "missing option -$name"
            }
            dict set result $name [lindex $entry 2]
        }
        set value [dict get $result $name]
        if {[lindex $entry 1] eq "number" && ![IsNumber $value]} {
            error "-$name must be a number, got '$value'"
        }
    }
    return $result
}

# runs body; on any error prints it on stderr and exits 1, so no figure is printed
proc meas::main {program body} {
    if {[catch {uplevel 1 $body} result]} {
        puts stderr "$program: $result"
        exit 1
    }
    puts -nonewline $result
    exit 0
}

# every read instant t1 + (k-1) period must end slot 3: the phase column (p2) is low at the
# instant and high a sixteenth of a period later, when slot 4 has begun
proc meas::check_read_slot {data phasecol t1 period n vdd} {
    CheckPositive period $period vdd $vdd
    set times [Column $data time]
    set phase [Column $data $phasecol]
    set half [expr {$vdd / 2.0}]
    for {set k 1} {$k <= $n} {incr k} {
        set t [expr {$t1 + ($k - 1) * $period}]
        set now [sample $times $phase $t]
        set later [sample $times $phase [expr {$t + $period / 16.0}]]
        if {!($now < $half && $later > $half)} {
            error "read instant $k (t = $t) is not at the end of slot 3: $phasecol is\
                [format %.3g $now] V there and [format %.3g $later] V a sixteenth of a period later"
        }
    }
}

# how many read instants k = first..last find the logic column above vdd/2
proc meas::count_high {data column t1 period first last vdd} {
    CheckPositive period $period vdd $vdd
    if {![string is integer -strict $first] || ![string is integer -strict $last] \
            || $first < 1 || $last < $first} {
        error "count_high: need 1 <= first <= last, got $first and $last"
    }
    set times [Column $data time]
    set values [Column $data $column]
    set count 0
    for {set k $first} {$k <= $last} {incr k} {
        set t [expr {$t1 + ($k - 1) * $period}]
        if {[sample $times $values $t] > $vdd / 2.0} { incr count }
    }
    return $count
}

# stdout of the Icarus reset bench (benches/ctrl_reset): "check COPY STAGE OUTPUT VALUE" lines,
# then "end N"; returns {unknown checks listed}. Anything else, a repeated check, a missing end
# or a count that disagrees with it is an error
proc meas::unknown_outputs {text} {
    set checks 0
    set unknown 0
    set listed {}
    set seen [dict create]
    set end {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq {}} continue
        if {$end ne {}} {
            error "bench output line $number follows its end line: '$line'"
        }
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "end" && [llength $words] == 2 \
                && [string is integer -strict [lindex $words 1]]} {
            set end [lindex $words 1]
            continue
        }
        if {[lindex $words 0] ne "check" || [llength $words] != 5} {
            error "bench output line $number is not a check: '$line'"
        }
        lassign $words - copy stage output value
        if {[dict exists $seen "$copy $stage $output"]} {
            error "bench output line $number: $copy $stage $output checked twice"
        }
        dict set seen "$copy $stage $output" 1
        switch -- [string tolower $value] {
            0 - 1 {}
            x - z {
                incr unknown
                lappend listed "$copy $stage $output $value"
            }
            default {
                error "bench output line $number: '$value' of $output is not 0, 1, x or z"
            }
        }
        incr checks
    }
    if {$end eq {}} {
        error "bench output has no end line (the simulation stopped early)"
    }
    if {$end != $checks} {
        error "bench output: end line says $end checks, $checks were read"
    }
    if {$checks == 0} {
        error "bench output: no outputs checked"
    }
    return [list $unknown $checks $listed]
}
