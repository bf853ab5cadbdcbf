# The real-number model's parameters from block-bench logs, its Icarus runs, and its figures.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] .. meas meas.tcl]
source [file join [file dirname [file normalize [info script]]] .. meas taps.tcl]

namespace eval model {
    variable here [file dirname [file normalize [info script]]]
    # the droop bench holds for 250 us (benches/droop.sp, reads at 1439.5 and 1689.5 us)
    variable droop_hold 250e-6
    # loop4 runs at a 10 kHz clock
    variable loop4_period 100e-6
    variable unit_na 40.0
    # ir10k's pulse, 0.4 I_u
    variable pulse_na 16.0
    # benches the parameters come from
    variable blocks {pedestal droop gain loop4 taps}
}

# every "name = value" line of a log (ngspice's meas and echo lines) as name -> values in order
proc model::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict lappend result $name $value
        }
    }
    return $result
}

# the values printed under name, exactly count of them, every one a finite number
proc model::figure {figures name {count 1}} {
    if {![dict exists $figures $name]} {
        error "no figure '$name'"
    }
    set values [dict get $figures $name]
    if {[llength $values] != $count} {
        error "figure '$name' printed [llength $values] times, expected $count"
    }
    foreach value $values {
        if {![meas::IsNumber $value]} {
            error "figure '$name' = '$value' is not a number"
        }
    }
    if {$count == 1} { return [lindex $values 0] }
    return $values
}

proc model::read_file {path} {
    if {![file readable $path]} {
        error "cannot read '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Pedestal bench: held value before S1 opens (level, cell-bias units) against its change when
# S1 opens. Its pct lines are magnitudes in the order m, z, p; the sign is that of the held
# current's change, the negative of the fb tap current's. Returns {level slope}, the
# least-squares line through the three points.
proc model::pedestal {figures} {
    set pcts [figure $figures pct 3]
    set points {}
    foreach side {m z p} pct $pcts {
        set level [figure $figures level_$side]
        set change [expr {[figure $figures i${side}_post] - [figure $figures i${side}_pre]}]
        set sign [expr {$change > 0 ? -1.0 : ($change < 0 ? 1.0 : 0.0)}]
        lappend points [list $level [expr {$sign * $pct / 100.0}]]
    }
    set mean_level 0.0
    set mean_shift 0.0
    foreach point $points {
        lassign $point level shift
        set mean_level [expr {$mean_level + $level / 3.0}]
        set mean_shift [expr {$mean_shift + $shift / 3.0}]
    }
    set covariance 0.0
    set variance 0.0
    foreach point $points {
        lassign $point level shift
        set covariance [expr {$covariance + ($level - $mean_level) * ($shift - $mean_shift)}]
        set variance [expr {$variance + ($level - $mean_level) ** 2}]
    }
    if {!($variance > 1e-6)} {
        error "pedestal: the three held levels do not differ"
    }
    set slope [expr {$covariance / $variance}]
    return [list [expr {$mean_shift - $slope * $mean_level}] $slope]
}

# equivalent input current of the pedestal bench's zero-input core, nA: what its 1 GOhm source
# draws at vcm, as the sensor's does at the in-cell's input
proc model::input_offset {figures} {
    expr {-1e9 * [figure $figures iz_pre]}
}

# droop bench: relative change of the held current per second of hold
proc model::droop {figures} {
    variable droop_hold
    set start [figure $figures i_start]
    set end [figure $figures i_end]
    if {$start == 0} {
        error "droop: the held current is zero"
    }
    expr {($end - $start) / $start / $droop_hold}
}

# gain bench (one period, roles fixed) over loop4 (four periods, roles exchanged): what the
# exchange cancels, split evenly between mem1 and mem2
proc model::cell_error {ratio loop_gain} {
    meas::CheckPositive ratio $ratio loop_gain $loop_gain
    expr {sqrt($ratio / $loop_gain) - 1.0}
}

# taps bench ratios (TAPCORE ratio lines) against their counts: signed relative errors
proc model::tap_errors {ratios counts} {
    set expected [taps::expected $counts]
    dict for {name value} $ratios {
        if {![dict exists $expected $name]} { error "unknown tap '$name'" }
    }
    set result [dict create]
    dict for {name want} $expected {
        if {![dict exists $ratios $name]} { error "tap '$name' not measured" }
        dict set result $name [expr {[dict get $ratios $name] / $want - 1.0}]
    }
    return $result
}

# loop4's gain over a period with the pedestal slope and droop of both cells taken out, since
# the model applies those at each hold
proc model::loop_rest {loop slope droop} {
    variable loop4_period
    meas::CheckPositive loop $loop
    expr {$loop / ((1.0 + $slope) * (1.0 + $droop * $loop4_period / 2.0)) ** 2}
}

# parameter block for the model, as a dict "name index" -> value
proc model::parameters {pedestal droop gain loop4 taps counts} {
    lassign [pedestal $pedestal] level slope
    set rate [droop $droop]
    set loop4_gain [figure $loop4 gain]
    set error [cell_error [figure $gain ratio] $loop4_gain]
    set loop [loop_rest $loop4_gain $slope $rate]
    set result [dict create]
    for {set i 1} {$i <= 5} {incr i} {
        dict set result "loop_gain $i" $loop
        dict set result "mem1_error $i" $error
        dict set result "mem2_error $i" $error
    }
    dict for {name value} [tap_errors $taps $counts] {
        regexp {^([a-z]+)([0-9])$} $name -> kind index
        dict set result "${kind}_error $index" $value
    }
    dict set result "pedestal_level 0" $level
    dict set result "pedestal_slope 0" $slope
    dict set result "droop 0" $rate
    dict set result "input_offset 0" [input_offset $pedestal]
    return $result
}

proc model::block_text {parameters} {
    set lines {}
    dict for {key value} $parameters {
        lappend lines [format "%s %.9g" $key $value]
    }
    lappend lines end
    return [join $lines \n]\n
}

proc model::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Icarus: compile the sample-level driver at one pulse phase, then run it over a parameter file
proc model::compile {dir phase samples {period 100e-6}} {
    variable here
    variable pulse_na
    if {[auto_execok iverilog] eq {}} {
        error "iverilog is not on the PATH"
    }
    set vvp [file join $dir ir_phase$phase.vvp]
    exec iverilog -g2012 -I $here -o $vvp \
        -Pbielet_ir_tb.PHASE=$phase -Pbielet_ir_tb.SAMPLES=$samples \
        -Pbielet_ir_tb.PERIOD_S=$period -Pbielet_ir_tb.PULSE_NA=$pulse_na \
        [file join $here ir_tb.sv] [file join $here bielet_model.sv] 2>@1
    return $vvp
}

proc model::simulate {vvp params} {
    if {[auto_execok vvp] eq {}} {
        error "vvp is not on the PATH"
    }
    exec vvp -n $vvp +params=$params 2>@1
}

# Icarus output -> list of {twin pulse} pairs by draw, each a list of samples in nA
proc model::responses {text samples} {
    set result {}
    set expected twin
    set draw 1
    foreach line [split $text \n] {
        if {![regexp {^(twin|pulse) } $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields label number
        if {$label ne $expected || $number != $draw} {
            error "model output: '$label $number' where '$expected $draw' was due"
        }
        set values [lrange $fields 2 end]
        if {[llength $values] != $samples} {
            error "model output: $label $draw has [llength $values] samples, expected $samples"
        }
        foreach value $values {
            if {![meas::IsNumber $value]} {
                error "model output: $label $draw: '$value' is not a number"
            }
        }
        if {$label eq "twin"} {
            set twin $values
            set expected pulse
        } else {
            lappend result [list $twin $values]
            set expected twin
            incr draw
        }
    }
    if {$expected ne "twin"} {
        error "model output: draw $draw has a twin and no pulse run"
    }
    if {$result eq {}} {
        error "model output: no response"
    }
    return $result
}

# (pulse - twin) / u, sample by sample
proc model::impulse {pair u} {
    lassign $pair twin pulse
    lmap a $pulse b $twin {expr {($a - $b) / $u}}
}

# largest sample and its k (1-based)
proc model::peak {values} {
    if {$values eq {}} { error "peak: no samples" }
    set best 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] > [lindex $values $best]} { set best $i }
    }
    list [lindex $values $best] [expr {$best + 1}]
}

proc model::peak_error_pct {model transistors} {
    set reference [lindex [peak $transistors] 0]
    if {!($reference > 0)} {
        error "peak_error: the transistors' response has no positive peak"
    }
    expr {100.0 * abs([lindex [peak $model] 0] / $reference - 1.0)}
}

# NRMS against h over the samples given, % (no fitted gain or delay)
proc model::ir_error {values} {
    set h [abc::impulse [llength $values]]
    set e2 0.0
    set h2 0.0
    foreach v $values hk $h {
        set e2 [expr {$e2 + ($v - $hk) ** 2}]
        set h2 [expr {$h2 + $hk ** 2}]
    }
    expr {100.0 * sqrt($e2 / $h2)}
}

# the idle twin in I_u as meas::idle reads it: largest magnitude, DC and fs/2 parts
proc model::idle {twin {first 41}} {
    variable unit_na
    set n [llength $twin]
    set times {}
    for {set k 1} {$k <= $n} {incr k} { lappend times [expr {double($k)}] }
    meas::idle [dict create time $times y $twin] y 1.0 1.0 $unit_na $n $first
}

# transistors: samples k = 1..n of a wrdata file with its twin, over u; every read instant
# must end slot 3 (phasecol)
proc model::transistor_response {path timing n ycol twincol phasecol vdd} {
    set data [meas::read_wrdata $path]
    set t [meas::read_timing $timing]
    foreach name {t1 period u} {
        if {![dict exists $t $name]} { error "timing file '$timing' has no '$name'" }
    }
    set u [dict get $t u]
    meas::check_read_slot $data $phasecol [dict get $t t1] [dict get $t period] $n $vdd
    lmap v [meas::Samples $data $ycol [dict get $t t1] [dict get $t period] $n $twincol] {
        expr {$v / $u}
    }
}

# A bench deck as signoff builds one: its title, then the run's header and netlist, then the
# deck, its includes made absolute. The netlist's cells come first, so the deck's own copies of
# them are ignored (ngspice keeps the first definition of a subcircuit).
proc model::deck {bench header netlist root} {
    set lines [split [read_file $bench] \n]
    set out [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path]} {
            set path [string trim $path {"'}]
            if {[file pathtype $path] ne "absolute"} {
                set path [file join $root $path]
            }
            if {![file readable $path]} {
                error "$bench: cannot read its include '$path'"
            }
            set line ".include $path"
        }
        lappend out $line
    }
    join $out \n
}

# runs a deck in its own folder; fails on ngspice's exit code or an error line in its log
proc model::ngspice {dir text} {
    if {[auto_execok ngspice] eq {}} {
        error "ngspice is not on the PATH"
    }
    file mkdir $dir
    write [file join $dir run.sp] $text\n
    set here [pwd]
    cd $dir
    try {
        set failed [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    } finally {
        cd $here
    }
    set log [read_file [file join $dir run.log]]
    if {$failed} {
        error "ngspice failed in $dir: $message"
    }
    check_log $log $dir
    return $log
}

# an ngspice log with an error line voids the run (a failed let or meas leaves no figure, or
# an old one)
proc model::check_log {log where} {
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\y|\yfatal\y|\yaborted\y|simulation interrupted} $line]} {
            error "ngspice in $where: $line"
        }
    }
}

# signoff variables, in order; unset or empty fails
proc model::environment {names} {
    lmap name $names {
        if {![info exists ::env($name)] || $::env($name) eq {}} {
            error "$name is not set"
        }
        set ::env($name)
    }
}

# decks benches/NAME.sp, taps among them: {figures by bench, taps' ratios}
proc model::run_blocks {benches work header netlist root} {
    set logs {}
    foreach bench $benches {
        set dir [file join $work $bench]
        file delete -force $dir
        set text [deck [file join $root benches $bench.sp] $header $netlist $root]
        dict set logs $bench [figures [ngspice $dir $text]]
    }
    list $logs [meas::read_timing [file join $work taps ratios.txt]]
}

# the model at one pulse phase: parameters, first twin and pulse pair, impulse response
proc model::run {logs ratios dir phase samples} {
    variable pulse_na
    set parameters [parameters [dict get $logs pedestal] [dict get $logs droop] \
        [dict get $logs gain] [dict get $logs loop4] $ratios [abc::counts]]
    file mkdir $dir
    set params [file join $dir model.par]
    write $params [block_text $parameters]
    set pair [lindex [responses [simulate [compile $dir $phase $samples] $params] $samples] 0]
    dict create parameters $parameters pair $pair response [impulse $pair $pulse_na]
}

# model_blocks' figure, no fitted gain
proc model::blocks_report {logs ratios dir phase samples} {
    format "ir_pct = %.4g\n" [ir_error [dict get [run $logs $ratios $dir $phase $samples] response]]
}

# the model's figures as "name = number" lines; transistors: the full IP's response
# over k = 1..compare, or {} for none; with a cell_noise log, the dynamic range estimate
proc model::report {logs ratios dir phase samples compare transistors} {
    set counts [abc::counts]
    set model [run $logs $ratios $dir $phase $samples]
    set parameters [dict get $model parameters]
    set response [dict get $model response]
    lassign [peak [lrange $response 0 $compare-1]] value k
    set idle [idle [lindex [dict get $model pair] 0]]

    # k, h, model, transistors (? past compare) for doc/model_plot.gp
    set h [abc::impulse [llength $response]]
    set rows {}
    for {set j 1} {$j <= [llength $response]} {incr j} {
        set ip [expr {$j <= [llength $transistors] ? [lindex $transistors $j-1] : "?"}]
        lappend rows [format "%d %.6g %.6g %s" $j [lindex $h $j-1] [lindex $response $j-1] $ip]
    }
    write [file join $dir response.txt] [join $rows \n]\n

    set out {}
    foreach key {"pedestal_level 0" "pedestal_slope 0" "droop 0" "input_offset 0" "mem1_error 1"
            "loop_gain 1"} {
        append out [format "%s = %.5g\n" [lindex $key 0] [dict get $parameters $key]]
    }
    append out [format "ir_err_pct = %.4g\npeak = %.5g\npeak_k = %d\n" [ir_error $response] $value $k]
    append out [format "idle_peak = %.4g\nidle_dc = %.4g\nidle_nyq = %.4g\n" \
        [dict get $idle peak] [dict get $idle dc] [dict get $idle nyquist]]
    if {$transistors ne {}} {
        lassign [peak $transistors] ip_peak ip_k
        append out [format "ip_peak = %.5g\nip_peak_k = %d\npeak_err_pct = %.4g\n" $ip_peak $ip_k \
            [peak_error_pct [lrange $response 0 $compare-1] $transistors]]
    }
    if {[dict exists $logs cell_noise]} {
        set held [figure [dict get $logs cell_noise] held_noise]
        set range [dynamic_range $counts $held]
        append out [format "held_noise = %.4g\nnoise_na = %.4g\nfull_scale_na = %.4g\ndr_db = %.4g\n" \
            $held [dict get $range noise_na] [dict get $range full_scale_na] [dict get $range dr_db]]
        append out "dr_db: an estimate, each memory cell's held noise from .noise with S1 closed\
            (benches/cell_noise.sp), not a periodic noise analysis\n"
    }
    return $out
}

# The counted ladder in state currents (the circuit's z, before chopping): every tap a count over
# its core's units. Returns {A C}, with B = e_1; the chopping does not change what follows.
proc model::ladder {counts} {
    set m [dict get $counts m]
    lassign [dict get $counts g] numerator denominator
    set g [expr {double($numerator) / $denominator}]
    set ratio {apply {{t} {expr {double([lindex $t 1]) / [lindex $t 2]}}}}
    set A [lrepeat 5 [lrepeat 5 0.0]]
    lset A 0 0 [expr {-[{*}$ratio [dict get $counts a11]] / [lindex $m 0]}]
    for {set i 0} {$i < 4} {incr i} {
        lset A $i $i+1 [expr {-[{*}$ratio [lindex [dict get $counts up] $i]] / [lindex $m $i+1]}]
        lset A $i+1 $i [expr {[{*}$ratio [lindex [dict get $counts dn] $i]] / [lindex $m $i]}]
    }
    set C {}
    foreach t [dict get $counts y] sign [dict get $counts sign] units $m {
        lappend C [expr {$sign * [{*}$ratio $t] * $g / $units}]
    }
    list $A $C
}

# Dynamic range estimate, dB: the output peak for a pulse that takes the largest state to half
# its cell's bias, over the output noise when every memory cell (two a state) adds an
# independent held noise of noise_rel times its bias at each hold, summed over k = 0..n-1
proc model::dynamic_range {counts noise_rel {n 600}} {
    variable unit_na
    lassign [ladder $counts] A C
    set Ad [math::linearalgebra::add $A [math::linearalgebra::mkIdentity 5]]
    set bias [lmap units [dict get $counts m] {expr {$units * $unit_na / 8.0}}]
    set x [math::linearalgebra::mkVector 5 0.0]
    lset x 0 1.0
    set largest 0.0
    set peak 0.0
    for {set k 0} {$k < $n} {incr k} {
        foreach v $x b $bias { set largest [expr {max($largest, abs($v) / $b)}] }
        set peak [expr {max($peak, [math::linearalgebra::dotproduct $C $x])}]
        set x [math::linearalgebra::matmul $Ad $x]
    }
    set full_scale [expr {0.5 / $largest}]
    set variance 0.0
    for {set i 0} {$i < 5} {incr i} {
        set x [math::linearalgebra::mkVector 5 0.0]
        lset x $i 1.0
        set gain 0.0
        for {set k 0} {$k < $n} {incr k} {
            set gain [expr {$gain + [math::linearalgebra::dotproduct $C $x] ** 2}]
            set x [math::linearalgebra::matmul $Ad $x]
        }
        set variance [expr {$variance + 2.0 * ($noise_rel * [lindex $bias $i]) ** 2 * $gain}]
    }
    set noise [expr {sqrt($variance)}]
    dict create full_scale_na $full_scale peak_na [expr {$peak * $full_scale}] noise_na $noise \
        dr_db [expr {20.0 * log10($peak * $full_scale / $noise)}]
}
