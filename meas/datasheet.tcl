# The datasheet's curves from a run's wrdata files and logs: gnuplot data, then doc/datasheet_*.gp
#   tclsh meas/datasheet.tcl ?-run build/signoff/bielet? ?-ir10k DIR? ?-scale DIR? ?-pedestal DIR?
#       ?-data build/datasheet? ?-out doc? ?-gnuplot gnuplot?
# -run holds spec/BENCH/POINT as `signoff run` lays it out; -ir10k, -scale and -pedestal name one
# bench's folder of points instead (signoff sim: build/signoff/bielet.sim.BENCH/spec/BENCH).

source [file join [file dirname [file normalize [info script]]] meas.tcl]
source [file join [file dirname [file normalize [info script]]] .. model model.tcl]

namespace eval datasheet {
    variable scripts [file join [file dirname [file normalize [info script]]] .. doc]
}

proc datasheet::point_folder {bench point} {
    set dir [file join $bench $point]
    if {![file isdirectory $dir]} {
        error "no run folder $dir"
    }
    return $dir
}

# the logic's high level: p2 swings rail to rail, and the point's supply is not in its files
proc datasheet::Rail {data phasecol} {
    set high [tcl::mathfunc::max {*}[meas::Column $data $phasecol]]
    if {!($high > 0.5)} {
        error "$phasecol never rises above 0.5 V: no clock in the run"
    }
    return $high
}

# y[k]/u for k = 1..n, twin subtracted, from one point of ir10k; every read instant must end slot 3
proc datasheet::ir_response {dir {n 60} {ycol y} {twincol ytwin} {phasecol p2}} {
    set timing [meas::read_timing [file join $dir timing.txt]]
    foreach name {t1 period u} {
        if {![dict exists $timing $name]} {
            error "[file join $dir timing.txt]: no '$name'"
        }
    }
    set data [meas::read_wrdata [file join $dir ir10k.txt]]
    set t1 [dict get $timing t1]
    set period [dict get $timing period]
    set u [dict get $timing u]
    meas::CheckPositive period $period u $u
    meas::check_read_slot $data $phasecol $t1 $period $n [Rail $data $phasecol]
    set y [meas::Samples $data $ycol $t1 $period $n $twincol]
    set error [meas::ir_error $data $ycol $twincol $t1 $period $u 1 $n]
    dict create response [lmap v $y {expr {$v / $u}}] error $error
}

# The response's flat gain against h (least squares, y = g h) and the NRMS left once it is taken
# out, in percent: what a gain error alone explains and what the shape adds
proc datasheet::gain_split {response} {
    set h [abc::impulse [llength $response]]
    set yh 0.0
    set hh 0.0
    foreach y $response hk $h {
        set yh [expr {$yh + $y * $hk}]
        set hh [expr {$hh + $hk * $hk}]
    }
    set gain [expr {$yh / $hh}]
    if {!($gain > 0)} {
        error "gain_split: the response does not follow h (gain $gain)"
    }
    set e2 0.0
    foreach y $response hk $h {
        set e2 [expr {$e2 + ($y / $gain - $hk) ** 2}]
    }
    dict create gain $gain shape [expr {100.0 * sqrt($e2 / $hh)}]
}

# rows "k h y(point 1) y(point 2) ..."; responses: one list per point, each of n values
proc datasheet::ir_text {responses} {
    set n [llength [lindex $responses 0]]
    foreach response $responses {
        if {[llength $response] != $n} {
            error "ir_text: responses of [llength $response] and $n samples"
        }
    }
    set h [abc::impulse $n]
    set lines [list "# k h [join [lrepeat [llength $responses] y/u] { }]"]
    for {set k 1} {$k <= $n} {incr k} {
        set row [list $k [format %.6g [lindex $h $k-1]]]
        foreach response $responses { lappend row [format %.6g [lindex $response $k-1]] }
        lappend lines [join $row { }]
    }
    join $lines \n
}

# One clock of the scale bench: its samples in nA against the time since the pulse was sampled,
# in scale units (samples_per_unit periods), and the first lobe's peak in the same units.
# prefix: fast or slow, as the deck writes its timing file.
proc datasheet::scale_clock {file timing prefix {ycol y} {twincol ytwin} {phasecol p2}} {
    foreach name [list ${prefix}_t1 ${prefix}_period ${prefix}_tpulse search] {
        if {![dict exists $timing $name]} {
            error "scale timing: no '$name'"
        }
    }
    set t1 [dict get $timing ${prefix}_t1]
    set period [dict get $timing ${prefix}_period]
    set tpulse [dict get $timing ${prefix}_tpulse]
    set search [dict get $timing search]
    meas::CheckPositive period $period
    set data [meas::read_wrdata $file]
    set times [meas::Column $data time]
    set n [expr {int(floor(([lindex $times end] - $t1) / $period * (1 + 1e-12))) + 1}]
    if {$n < $search} {
        error "$file: $n samples after t1, fewer than the $search searched"
    }
    meas::check_read_slot $data $phasecol $t1 $period $search [Rail $data $phasecol]
    set unit [expr {$abc::samples_per_unit * $period}]
    set y [meas::Samples $data $ycol $t1 $period $n $twincol]
    set points {}
    set k 0
    foreach v $y {
        set t [expr {$t1 + $k * $period}]
        incr k
        lappend points [list [expr {($t - $tpulse) / $unit}] [expr {$v * 1e9}]]
    }
    set delay [meas::peak_delay $data $ycol $t1 $period $tpulse $twincol $search]
    if {!($delay > 0)} {
        error "$file: peak at or before the pulse"
    }
    dict create points $points peak [expr {$delay / $unit}] delay $delay
}

# both clocks of one scale point (a folder with scale10k.txt, scale2k.txt, timing.txt)
proc datasheet::scale_point {dir} {
    set timing [meas::read_timing [file join $dir timing.txt]]
    set fast [scale_clock [file join $dir scale10k.txt] $timing fast]
    set slow [scale_clock [file join $dir scale2k.txt] $timing slow]
    dict create fast $fast slow $slow \
        ratio [expr {[dict get $slow delay] / [dict get $fast delay]}]
}

# gnuplot blocks, two blank lines apart: each clock's "x nA" rows
proc datasheet::blocks_text {blocks} {
    set parts {}
    foreach points $blocks {
        set lines {}
        foreach point $points {
            lappend lines [format "%.6g %.6g" {*}$point]
        }
        lappend parts [join $lines \n]
    }
    join $parts "\n\n\n"
}

# The pedestal bench's three holds as {level pct}: the held level before S1 opens, in cell bias,
# and the held current's change when it opens, in % of cell bias, signed as model::pedestal signs it
proc datasheet::pedestal_points {text} {
    set figures [model::figures $text]
    set points {}
    foreach side {m z p} pct [model::figure $figures pct 3] {
        set level [model::figure $figures level_$side]
        set change [expr {[model::figure $figures i${side}_post] - [model::figure $figures i${side}_pre]}]
        lappend points [list $level [expr {$change > 0 ? -$pct : $pct}]]
    }
    return $points
}

proc datasheet::Write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# doc/datasheet_NAME.gp on one data file into OUT/datasheet_NAME.png; gnuplot's warnings go to
# stderr, so only its exit status and a written picture count
proc datasheet::Plot {program folder name data titles} {
    variable scripts
    set script [file join $scripts datasheet_$name.gp]
    set out [file join $folder datasheet_$name.png]
    set settings [Settings $data $out $titles]
    file delete $out
    if {[catch {exec -ignorestderr $program -e $settings $script} message]} {
        error "gnuplot on $script: $message"
    }
    if {![file isfile $out] || [file size $out] == 0} {
        error "gnuplot on $script wrote no $out"
    }
}

# gnuplot settings: data, out, count and title1 .. titleN
proc datasheet::Settings {data out titles} {
    set settings [list "data='$data'" "out='$out'" "count=[llength $titles]"]
    set i 0
    foreach title $titles {
        if {[string first ' $title] >= 0} {
            error "title '$title' holds a quote"
        }
        lappend settings "title[incr i]='$title'"
    }
    join $settings {; }
}

# a scale point's folder name as words
proc datasheet::Label {point} {
    if {[regexp {^(.*)_temp_(-?[0-9.]+)$} $point -> corner temp]} {
        return "$corner, $temp C"
    }
    return $point
}

proc datasheet::plots {options} {
    set run [dict get $options run]
    foreach bench {ir10k scale pedestal} {
        set folder($bench) [dict get $options $bench]
        if {$folder($bench) eq {}} { set folder($bench) [file join $run spec $bench] }
    }
    set data [dict get $options data]
    set out [dict get $options out]
    set program [dict get $options gnuplot]
    set corners [dict get $options corners]
    file mkdir $data $out

    set responses {}
    set titles {}
    set report {}
    foreach corner $corners {
        set result [ir_response [point_folder $folder(ir10k) $corner]]
        lappend responses [dict get $result response]
        lappend titles [format "%s, IR error %.2f%%" $corner [dict get $result error]]
        set split [gain_split [dict get $result response]]
        append report [format "ir10k %s: err_pct = %.4g, gain = %.4f, shape_pct = %.4g\n" $corner \
            [dict get $result error] [dict get $split gain] [dict get $split shape]]
    }
    Write [file join $data ir.dat] [ir_text $responses]
    Plot $program $out ir [file join $data ir.dat] $titles

    set blocks {}
    set titles {}
    foreach point [dict get $options scale_points] {
        set result [scale_point [point_folder $folder(scale) $point]]
        foreach clock {fast slow} name {10 2} {
            lappend blocks [dict get $result $clock points]
            lappend titles [format "%s kHz, %s, peak %.3f" $name [Label $point] \
                [dict get $result $clock peak]]
        }
        lset titles end "[lindex $titles end], ratio [format %.3f [dict get $result ratio]]"
        append report [format "scale %s: peak_fast = %.4f, peak_slow = %.4f, peak_ratio = %.5g\n" \
            $point [dict get $result fast peak] [dict get $result slow peak] [dict get $result ratio]]
    }
    Write [file join $data scale.dat] [blocks_text $blocks]
    Plot $program $out scale [file join $data scale.dat] $titles

    set blocks {}
    foreach corner $corners {
        set log [file join [point_folder $folder(pedestal) $corner] run.log]
        set points [pedestal_points [model::read_file $log]]
        lappend blocks $points
        append report "pedestal $corner: [join [lmap point $points {format "%.3f %.3f%%" {*}$point}] {, }]\n"
    }
    Write [file join $data pedestal.dat] [blocks_text $blocks]
    Plot $program $out pedestal [file join $data pedestal.dat] $corners
    return $report
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    meas::main datasheet {
        datasheet::plots [meas::options $argv {
            {run text build/signoff/bielet} {ir10k text {}} {scale text {}} {pedestal text {}}
            {data text build/datasheet} {out text doc} {gnuplot text gnuplot}
            {corners text {tt ss_cold ff_hot}} {scale_points text {tt_temp_27 tt_temp_70}}}]
    }
}
