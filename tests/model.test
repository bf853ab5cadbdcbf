package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. model model.tcl]

set h [abc::impulse 60]
set counts [abc::counts]

# a pedestal log for a held line shift = level0 + slope * level at levels -0.5, 0, +0.5 of a
# 40 nA cell: the fb tap current is the negative of the held one
proc pedestal_log {level0 slope} {
    set text ""
    foreach side {m z p} level {-0.5 0.01 0.5} {
        set bias 40e-9
        set shift [expr {$level0 + $slope * $level}]
        set pre [expr {-$level * $bias}]
        set post [expr {$pre - $shift * $bias}]
        append text "i${side}_pre              =  $pre\ni${side}_post             =  $post\n"
        append text "level_$side = $level\n"
    }
    foreach side {m z p} level {-0.5 0.01 0.5} {
        append text "pct = [expr {100.0 * abs($level0 + $slope * $level)}]\n"
    }
    return $text
}

# model responses with one parameter block, at one phase
proc model_response {block phase {samples 60}} {
    set dir [makeDirectory model-$phase-[clock clicks]]
    set params [file join $dir model.par]
    model::write $params $block
    set vvp [model::compile $dir $phase $samples]
    model::responses [model::simulate $vvp $params] $samples
}

test model-figures {meas and echo lines by name, repeated names in order} -body {
    set f [model::figures "im_pre              =  1.788067e-08\nNo. of Data Rows : 3737\npct = 0.03\npct = 0.02\n"]
    list [model::figure $f im_pre] [model::figure $f pct 2]
} -result {1.788067e-08 {0.03 0.02}}

test model-figure-missing {a missing figure fails} -body {
    model::figure [model::figures "ratio = 1.0\n"] gain
} -returnCodes error -match glob -result {no figure 'gain'}

test model-figure-garbled {a figure that is not a number fails} -body {
    model::figure [model::figures "gain = nan\n"] gain
} -returnCodes error -match glob -result {*not a number}

test model-figure-count {a figure printed once too often fails} -body {
    model::figure [model::figures "pct = 1\npct = 2\npct = 3\npct = 4\n"] pct 3
} -returnCodes error -match glob -result {*printed 4 times*}

test model-pedestal-line {pedestal level and slope from the three holds, signs kept} -body {
    lassign [model::pedestal [model::figures [pedestal_log -0.0003 0.0004]]] level slope
    list [expr {abs($level + 0.0003) < 1e-9}] [expr {abs($slope - 0.0004) < 1e-9}]
} -result {1 1}

test model-pedestal-sign {a pedestal of the other sign reads negated} -body {
    lassign [model::pedestal [model::figures [pedestal_log 0.0003 -0.0004]]] level slope
    list [expr {abs($level - 0.0003) < 1e-9}] [expr {abs($slope + 0.0004) < 1e-9}]
} -result {1 1}

test model-pedestal-missing {a pedestal log without its third pct fails} -body {
    set text [pedestal_log 0.0003 0.0004]
    model::pedestal [model::figures [join [lrange [split $text \n] 0 end-2] \n]]
} -returnCodes error -match glob -result {*pct*}

test model-droop {droop per second from the droop bench's 250 us hold} -body {
    format %.4f [model::droop [model::figures "i_start = -2e-08\ni_end = -1.99e-08\n"]]
} -result -20.0000

test model-droop-garbled {a droop log with a garbled current fails} -body {
    model::droop [model::figures "i_start = -2e-08\ni_end = 1..9e-08\n"]
} -returnCodes error -match glob -result {*not a number}

test model-cell-error {what the exchange cancels, split between the two cells} -body {
    format %.6f [model::cell_error 1.0201 1.0]
} -result 0.010000

test model-cell-error-bad {a loop gain of zero fails} -body {
    model::cell_error 1.0 0
} -returnCodes error -match glob -result {*positive*}

test model-loop-rest {loop4 with a pedestal slope and droop taken out} -body {
    format %.6f [model::loop_rest 1.0 0.001 0.0]
} -result 0.998003

test model-taps {signed tap errors against the counts} -body {
    set ratios [dict create]
    dict for {name want} [taps::expected $counts] {
        dict set ratios $name [expr {$want * ($name eq "dn3" ? 1.02 : 0.99)}]
    }
    set errors [model::tap_errors $ratios $counts]
    list [format %.4f [dict get $errors dn3]] [format %.4f [dict get $errors up1]] [dict size $errors]
} -result {0.0200 -0.0100 14}

test model-taps-missing {a tap missing from the ratios fails} -body {
    set ratios [taps::expected $counts]
    dict unset ratios y4
    model::tap_errors $ratios $counts
} -returnCodes error -match glob -result {tap 'y4' not measured}

test model-peak-orders {the largest sample wins in either order} -body {
    list [model::peak {0.2 0.9 0.5}] [model::peak {0.5 0.2 0.9}] [model::peak {0.9 0.5 0.2}]
} -result {{0.9 2} {0.9 3} {0.9 1}}

test model-peak-error {peak error is relative to the transistors} -body {
    list [format %.3f [model::peak_error_pct {0.1 0.9 0.2} {0.1 1.0 0.2}]] \
        [format %.3f [model::peak_error_pct {0.1 1.0 0.2} {0.1 0.9 0.2}]]
} -result {10.000 11.111}

test model-peak-error-negative {a transistor response with no positive peak fails} -body {
    model::peak_error_pct {0.1 0.9} {-0.1 -0.9}
} -returnCodes error -match glob -result {*no positive peak*}

test model-ir-error {h itself reads 0, twice h 100%} -body {
    list [format %.6f [model::ir_error $h]] [format %.3f [model::ir_error [lmap v $h {expr {2 * $v}}]]]
} -result {0.000000 100.000}

test model-responses-short {a run with a sample missing fails} -body {
    model::responses "twin 1 0 0 0\npulse 1 1 2\n" 3
} -returnCodes error -match glob -result {*has 2 samples*}

test model-responses-unpaired {a twin without its pulse run fails} -body {
    model::responses "twin 1 0 0\n" 2
} -returnCodes error -match glob -result {*no pulse run*}

test model-responses-garbled {a sample that is not a number fails} -body {
    model::responses "twin 1 0 0\npulse 1 1 x\n" 2
} -returnCodes error -match glob -result {*not a number*}

test model-log-error {an ngspice log with an error line fails} -body {
    model::check_log "No. of Data Rows : 1\nError: RHS \"vn/z\" invalid\nheld = 1\n" noise
} -returnCodes error -match glob -result {*Error: RHS*}

test model-log-clean {a log with warnings only passes} -body {
    model::check_log "Warning: redefinition of .subckt sgc_gm, ignored\nheld = 1\n" noise
} -result {}

test model-deck {title first, then header, netlist, and the deck with its includes made absolute} -body {
    set dir [makeDirectory deck]
    makeFile "* fixture\n" fixture.inc $dir
    set bench [makeFile "Title line\n.include fixture.inc\nr1 a 0 1k\n.end" bench.sp $dir]
    set lines [split [model::deck $bench /h/header.spice /h/cells.spice $dir] \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] \
        [expr {[lindex $lines 3] eq ".include [file join $dir fixture.inc]"}] [lindex $lines 4]
} -result {{Title line} {.include /h/header.spice} {.include /h/cells.spice} 1 {r1 a 0 1k}}

test model-deck-missing-include {a deck whose include is missing fails} -body {
    set dir [makeDirectory deck2]
    set bench [makeFile "Title\n.include nothere.inc\n.end" bench.sp $dir]
    model::deck $bench /h/header.spice /h/cells.spice $dir
} -returnCodes error -match glob -result {*cannot read its include*}

test model-ideal {the ideal model is the counted set: 0.180% from h} -body {
    set pair [lindex [model_response "end\n" 0] 0]
    format %.3f [model::ir_error [model::impulse $pair $model::pulse_na]]
} -result 0.180

test model-ideal-phases {the ideal model's response is the same at every pulse phase} -body {
    set first [model::impulse [lindex [model_response "end\n" 0 20] 0] 1.0]
    set worst 0.0
    foreach phase {1 2 3} {
        set other [model::impulse [lindex [model_response "end\n" $phase 20] 0] 1.0]
        foreach a $first b $other { set worst [expr {max($worst, abs($a - $b))}] }
    }
    expr {$worst < 1e-9}
} -result 1

# the counted system as abc.tcl's exchanged recurrence
set counted [dict get $counts system]

test model-mem2-exchange {mem2 at +1% on state 2 is abc's exchanged recurrence, phase + 1} -body {
    set worst {}
    foreach phase {0 1 2 3} {
        set y [model::impulse [lindex [model_response "mem2_error 2 0.01\nend\n" $phase] 0] $model::pulse_na]
        set ref [abc::exchanged_impulse 60 -system $counted -error {0 0.01 0 0 0} \
            -phase [expr {($phase + 1) % 4}]]
        set e 0.0
        foreach a $y b $ref { set e [expr {max($e, abs($a - $b))}] }
        lappend worst [expr {$e < 1e-6}]
    }
    set worst
} -result {1 1 1 1}

test model-mem1-exchange {mem1 at +1% on state 1 is abc's exchanged recurrence at the phase} -body {
    set worst {}
    foreach phase {0 1 2 3} {
        set y [model::impulse [lindex [model_response "mem1_error 1 0.01\nend\n" $phase] 0] $model::pulse_na]
        set ref [abc::exchanged_impulse 60 -system $counted -error {0.01 0 0 0 0} -phase $phase]
        set e 0.0
        foreach a $y b $ref { set e [expr {max($e, abs($a - $b))}] }
        lappend worst [expr {$e < 1e-6}]
    }
    set worst
} -result {1 1 1 1}

test model-offset-no-dc {offsets turned with mem2's roles leave no DC on the idle output} -body {
    set pair [lindex [model_response "offset 1 0.01\noffset 3 0.01\noffset 5 0.01\nend\n" 0 400] 0]
    set idle [model::idle [lrange [lindex $pair 0] 200 end] 1]
    list [expr {[dict get $idle dc] < 1e-6}] [expr {[dict get $idle peak] > 1e-4}]
} -result {1 1}

test model-input-offset {0.45 nA into the input: the step response's bump, 9.5 times, on the idle output} -body {
    set idle [model::idle [lindex [model_response "input_offset 0 0.45\nend\n" 0] 0 0]]
    expr {abs([dict get $idle peak] * 40.0 / 0.45 - 9.5) < 0.3}
} -result 1

test model-pedestal-slope-loop {a pedestal slope with its loop taken out leaves the response} -body {
    set slope 0.002
    set loop [model::loop_rest 1.0 $slope 0.0]
    set block "pedestal_slope 0 $slope\n"
    for {set i 1} {$i <= 5} {incr i} { append block "loop_gain $i $loop\n" }
    set pair [lindex [model_response "${block}end\n" 0] 0]
    format %.3f [model::ir_error [model::impulse $pair $model::pulse_na]]
} -result 0.180

test model-tap-error {c1's tap 10% high moves the first sample 10%} -body {
    set y [model::impulse [lindex [model_response "y_error 1 0.1\nend\n" 0 3] 0] $model::pulse_na]
    format %.4f [expr {[lindex $y 0] / [lindex [dict get $counted C] 0]}]
} -result 1.1000

test model-params-bad-line {a parameter block with an unknown name fails in Icarus} -body {
    model_response "mem3_error 1 0.01\nend\n" 0
} -returnCodes error -match glob -result {*not understood*}

test model-params-bad-index {a state index out of range fails in Icarus} -body {
    model_response "mem1_error 6 0.01\nend\n" 0
} -returnCodes error -match glob -result {*not understood*}

# block logs of an ideal cell: no pedestal, no droop, unit gains, taps on their counts
proc ideal_logs {} {
    dict create pedestal [model::figures [pedestal_log 0.0 0.0]] \
        droop [model::figures "i_start = -2e-08\ni_end = -2e-08\n"] \
        gain [model::figures "ratio = 1.0\n"] loop4 [model::figures "gain = 1.0\n"]
}

test model-report-ideal {ideal blocks: the counted set's peak at k = 11, 0.180% from h} -body {
    set f [model::figures [model::report [ideal_logs] [taps::expected $counts] \
        [makeDirectory report] 0 60 15 {}]]
    list [model::figure $f peak_k] [format %.4f [model::figure $f peak]] \
        [format %.3f [model::figure $f ir_err_pct]]
} -result {11 0.8735 0.180}

test model-report-transistors {transistors 2% under h: the counted model reads 2.02% above them} -body {
    set h15 [lrange [abc::impulse 15] 0 14]
    set low [lmap v $h15 {expr {$v * 0.98}}]
    set f [model::figures [model::report [ideal_logs] [taps::expected $counts] \
        [makeDirectory report2] 0 60 15 $low]]
    list [model::figure $f ip_peak_k] [format %.2f [model::figure $f peak_err_pct]]
} -result {11 2.02}

test model-ladder {the state-current ladder is the counted system moved by its state scaling} -body {
    lassign [model::ladder $counts] A C
    set s [dict get $counted s]
    set Ax [dict get $counted A]
    set Cx [dict get $counted C]
    set worst 0.0
    for {set i 0} {$i < 5} {incr i} {
        for {set j 0} {$j < 5} {incr j} {
            set want [expr {[lindex $s $i] * [lindex $Ax $i $j] / [lindex $s $j]}]
            set worst [expr {max($worst, abs([lindex $A $i $j] - $want))}]
        }
        set worst [expr {max($worst, abs([lindex $C $i] - [lindex $Cx $i] / [lindex $s $i]))}]
    }
    expr {$worst < 1e-12}
} -result 1

test model-dynamic-range {noise twice as large costs 6 dB} -body {
    set a [dict get [model::dynamic_range $counts 0.001] dr_db]
    set b [dict get [model::dynamic_range $counts 0.002] dr_db]
    format %.2f [expr {$a - $b}]
} -result 6.02

test model-dynamic-range-scale {a pulse at full scale takes the largest state to half its bias} -body {
    set range [model::dynamic_range $counts 0.001]
    lassign [model::ladder $counts] A C
    set Ad [math::linearalgebra::add $A [math::linearalgebra::mkIdentity 5]]
    set x [list [dict get $range full_scale_na] 0.0 0.0 0.0 0.0]
    set largest 0.0
    for {set k 0} {$k < 200} {incr k} {
        foreach v $x units [dict get $counts m] { set largest [expr {max($largest, abs($v) / ($units * 5.0))}] }
        set x [math::linearalgebra::matmul $Ad $x]
    }
    format %.4f $largest
} -result 0.5000

cleanupTests
