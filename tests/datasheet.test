package require tcltest 2.5
namespace import -force ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas datasheet.tcl]
source [file join $here cases synth.tcl]

set datasheet_root [file join [temporaryDirectory] datasheet]

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# y = gain * values[k] + baseline at each read instant, the twin the baseline alone, p2 as the
# logic drives it (shift in periods moves it off the read instants)
proc held_run {path t1 period values gain {shift 0.0}} {
    set n [llength $values]
    set signal [list apply {{values gain k t} {
        set v [expr {$k >= 1 && $k <= [llength $values] ? $gain * [lindex $values $k-1] : 0.0}]
        expr {$v + 3e-9 + 1e-10 * $k}
    }} $values $gain]
    lassign [synth::held $t1 $period -5 [expr {$n + 3}] $signal] times y
    lassign [synth::held $t1 $period -5 [expr {$n + 3}] {apply {{k t} {expr {3e-9 + 1e-10 * $k}}}}] \
        - twin
    synth::write_columns $path {time y ytwin p2} \
        [list $times $y $twin [synth::phase $times $t1 $period $shift]]
}

# an ir10k point: pulse u, response gain * u * h
proc ir_point {name gain args} {
    set dir [file join $::datasheet_root $name]
    file delete -force $dir
    file mkdir $dir
    set u 16e-9
    write_text [file join $dir timing.txt] "t1 0.0015\nperiod 0.0001\nu $u\n"
    held_run [file join $dir ir10k.txt] 0.0015 0.0001 \
        [lmap h [abc::impulse 60] {expr {$u * $h}}] $gain {*}$args
    return $dir
}

# a lobe of height 10 nA whose largest sample is k = peak, symmetric about it
proc lobe {n peak} {
    set values {}
    for {set k 1} {$k <= $n} {incr k} {
        lappend values [expr {10e-9 * exp(-((($k - $peak) / 3.0) ** 2))}]
    }
    return $values
}

# a scale point: 10 kHz and 2 kHz clocks, the pulse sampled one period before t1
proc scale_point {name fastpeak slowpeak {swap 0}} {
    set dir [file join $::datasheet_root $name]
    file delete -force $dir
    file mkdir $dir
    write_text [file join $dir timing.txt] [join {
        "fast_t1 0.0011" "fast_tpulse 0.001" "fast_period 0.0001" "search 18"
        "slow_t1 0.0035" "slow_tpulse 0.003" "slow_period 0.0005" ""} \n]
    set files {scale10k.txt scale2k.txt}
    if {$swap} { set files [lreverse $files] }
    held_run [file join $dir [lindex $files 0]] 0.0011 0.0001 [lobe 20 $fastpeak] 1.0
    held_run [file join $dir [lindex $files 1]] 0.0035 0.0005 [lobe 20 $slowpeak] 1.0
    return $dir
}

proc pedestal_log {im_pre im_post pcts} {
    set text "im_pre = $im_pre\nim_post = $im_post\niz_pre = 4e-10\niz_post = 5e-10\n"
    append text "ip_pre = -1.4e-08\nip_post = -1.5e-08\n"
    append text "level_m = -0.51\nlevel_z = -0.01\nlevel_p = 0.48\n"
    foreach pct $pcts { append text "pct = $pct\n" }
    return $text
}

proc close_to {list reference tolerance} {
    foreach a $list b $reference {
        if {abs($a - $b) > $tolerance} { return "$a against $b" }
    }
    return ok
}

test datasheet-ir-known {y[k]/u is h with the twin's baseline taken out, and its error is zero} -body {
    set result [datasheet::ir_response [ir_point unit 1.0]]
    list [close_to [dict get $result response] [abc::impulse 60] 1e-6] \
        [expr {[dict get $result error] < 1e-3}]
} -result {ok 1}

test datasheet-ir-half {a response at half its size reads h/2 and 50% error} -body {
    set result [datasheet::ir_response [ir_point half 0.5]]
    list [close_to [dict get $result response] [lmap h [abc::impulse 60] {expr {$h / 2}}] 1e-6] \
        [format %.2f [dict get $result error]]
} -result {ok 50.00}

test datasheet-ir-sign {a response of the wrong sign reads -h and 200% error} -body {
    set result [datasheet::ir_response [ir_point sign -1.0]]
    list [close_to [dict get $result response] [lmap h [abc::impulse 60] {expr {-$h}}] 1e-6] \
        [format %.1f [dict get $result error]]
} -result {ok 200.0}

test datasheet-ir-lost-slot {a run whose read instants do not end slot 3 fails} -body {
    datasheet::ir_response [ir_point slot 1.0 0.5]
} -returnCodes error -match glob -result {read instant 1 *not at the end of slot 3*}

test datasheet-ir-missing {a point without its wrdata file fails} -body {
    set dir [ir_point missing 1.0]
    file delete [file join $dir ir10k.txt]
    datasheet::ir_response $dir
} -returnCodes error -match glob -result {wrdata *: no such file}

test datasheet-ir-no-pulse {a timing file without the pulse height fails} -body {
    set dir [ir_point nou 1.0]
    write_text [file join $dir timing.txt] "t1 0.0015\nperiod 0.0001\n"
    datasheet::ir_response $dir
} -returnCodes error -match glob -result {*timing.txt: no 'u'}

test datasheet-ir-garbled {a wrdata file with nan in it fails} -body {
    set dir [ir_point garbled 1.0]
    set path [file join $dir ir10k.txt]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 40 [regsub {\S+\s*$} [lindex $lines 40] nan]
    write_text $path [join $lines \n]
    datasheet::ir_response $dir
} -returnCodes error -match glob -result {*'nan'*not a number}

test datasheet-gain-split {a response at 0.9 of h is a gain of 0.9 and no shape error} -body {
    set split [datasheet::gain_split [lmap h [abc::impulse 60] {expr {0.9 * $h}}]]
    list [format %.6f [dict get $split gain]] [expr {[dict get $split shape] < 1e-9}]
} -result {0.900000 1}

test datasheet-gain-split-shape {a response one sample late keeps most of its error as shape} -body {
    set h [abc::impulse 61]
    set split [datasheet::gain_split [lrange [linsert $h 0 0.0] 0 59]]
    list [expr {[dict get $split gain] > 0.8 && [dict get $split gain] < 1.0}] \
        [expr {[dict get $split shape] > 15}]
} -result {1 1}

test datasheet-gain-split-sign {a response of the wrong sign fails} -body {
    datasheet::gain_split [lmap h [abc::impulse 60] {expr {-$h}}]
} -returnCodes error -match glob -result {gain_split: the response does not follow h*}

test datasheet-ir-text {one row a sample: k, h, then each point's y/u} -body {
    set lines [split [datasheet::ir_text {{0.1 0.2 0.3} {1 2 3}}] \n]
    list [llength $lines] [lindex $lines 2]
} -result [list 4 "2 [format %.6g [lindex [abc::impulse 3] 1]] 0.2 2"]

test datasheet-ir-text-unequal {responses of unequal length fail} -body {
    datasheet::ir_text {{0.1 0.2 0.3} {1 2}}
} -returnCodes error -match glob -result {ir_text: responses of 2 and 3 samples}

test datasheet-scale-known {both clocks peak at k = 11, 1.1 scale units after the pulse; ratio 5} -body {
    set result [datasheet::scale_point [scale_point known 11 11]]
    list [format %.4f [dict get $result fast peak]] [format %.4f [dict get $result slow peak]] \
        [format %.4f [dict get $result ratio]] \
        [lmap v [lindex [dict get $result fast points] 10] {format %.4f $v}]
} -result {1.1000 1.1000 5.0000 {1.1000 10.0000}}

test datasheet-scale-order {a later slow peak raises the ratio, a later fast one lowers it} -body {
    set a [datasheet::scale_point [scale_point slow_late 11 12]]
    set b [datasheet::scale_point [scale_point fast_late 12 11]]
    list [format %.4f [dict get $a ratio]] [format %.4f [dict get $b ratio]] \
        [format %.2f [dict get $a slow peak]]
} -result {5.4545 4.5833 1.20}

test datasheet-scale-swapped {files swapped between the clocks fail their read-slot check} -body {
    datasheet::scale_point [scale_point swapped 11 11 1]
} -returnCodes error -match glob -result {read instant 1 *not at the end of slot 3*}

test datasheet-scale-missing {a point without its 2 kHz file fails} -body {
    set dir [scale_point missing 11 11]
    file delete [file join $dir scale2k.txt]
    datasheet::scale_point $dir
} -returnCodes error -match glob -result {wrdata *scale2k.txt: no such file}

test datasheet-scale-no-search {a timing file without the search window fails} -body {
    set dir [scale_point nosearch 11 11]
    write_text [file join $dir timing.txt] "fast_t1 0.0011\nfast_tpulse 0.001\nfast_period 0.0001\n"
    datasheet::scale_point $dir
} -returnCodes error -match glob -result {scale timing: no 'search'}

test datasheet-pedestal-known {levels in order m, z, p; a rising fb current is a falling held level} -body {
    datasheet::pedestal_points [pedestal_log 1.79e-08 1.78e-08 {0.21 0.19 0.26}]
} -result {{-0.51 0.21} {-0.01 -0.19} {0.48 0.26}}

test datasheet-pedestal-sign {the sign follows each hold's own change} -body {
    datasheet::pedestal_points [pedestal_log 1.78e-08 1.79e-08 {0.21 0.19 0.26}]
} -result {{-0.51 -0.21} {-0.01 -0.19} {0.48 0.26}}

test datasheet-pedestal-missing {a log with two pct lines fails} -body {
    datasheet::pedestal_points [pedestal_log 1.79e-08 1.78e-08 {0.21 0.19}]
} -returnCodes error -result {figure 'pct' printed 2 times, expected 3}

test datasheet-pedestal-garbled {a pct that is not a number fails} -body {
    datasheet::pedestal_points [pedestal_log 1.79e-08 1.78e-08 {0.21 nan 0.26}]
} -returnCodes error -result {figure 'pct' = 'nan' is not a number}

# a run folder in the `signoff run` layout: spec/ir10k, spec/scale, spec/pedestal
proc run_folder {name} {
    set run [file join $::datasheet_root $name]
    file delete -force $run
    foreach corner {tt ss_cold ff_hot} gain {1.0 0.95 1.02} {
        file mkdir [file join $run spec ir10k]
        file rename [ir_point ir_$corner $gain] [file join $run spec ir10k $corner]
        write_text [file join $run spec pedestal $corner run.log] \
            [pedestal_log 1.79e-08 1.78e-08 {0.21 0.19 0.26}]
    }
    file mkdir [file join $run spec scale]
    foreach point {tt_temp_27 tt_temp_70} {
        file rename [scale_point scale_$point 11 11] [file join $run spec scale $point]
    }
    return $run
}

test datasheet-plots {three pictures from a run folder, the data beside them} -body {
    set run [run_folder run]
    set out [file join $::datasheet_root pictures]
    set report [datasheet::plots [dict create run $run ir10k {} scale {} pedestal {} \
        data [file join $out data] out $out gnuplot gnuplot corners {tt ss_cold ff_hot} \
        scale_points {tt_temp_27 tt_temp_70}]]
    set sizes [list [regexp {ir10k ss_cold: err_pct = 5, gain = 0.9500, shape_pct = } $report] \
        [regexp {scale tt_temp_70: peak_fast = 1.1000, peak_slow = 1.1000, peak_ratio = 5\M} $report]]
    foreach name {ir scale pedestal} {
        lappend sizes [expr {[file size [file join $out datasheet_$name.png]] > 1000}]
    }
    lappend sizes [file exists [file join $out data ir.dat]]
} -result {1 1 1 1 1 1}

test datasheet-plots-corner {a corner missing from the run fails} -body {
    set run [run_folder short]
    file delete -force [file join $run spec ir10k ss_cold]
    datasheet::plots [dict create run $run ir10k {} scale {} pedestal {} \
        data [file join $::datasheet_root short_out] out [file join $::datasheet_root short_out] \
        gnuplot gnuplot corners {tt ss_cold ff_hot} scale_points {tt_temp_27 tt_temp_70}]
} -returnCodes error -match glob -result {no run folder *spec/ir10k/ss_cold}

test datasheet-plots-gnuplot {without gnuplot no picture is claimed} -body {
    set run [run_folder nognuplot]
    datasheet::plots [dict create run $run ir10k {} scale {} pedestal {} \
        data [file join $::datasheet_root nognuplot_out] out [file join $::datasheet_root nognuplot_out] \
        gnuplot [file join $::datasheet_root no_such_gnuplot] corners {tt ss_cold ff_hot} \
        scale_points {tt_temp_27 tt_temp_70}]
} -returnCodes error -match glob -result {gnuplot on *datasheet_ir.gp: *}

file delete -force $datasheet_root
cleanupTests
