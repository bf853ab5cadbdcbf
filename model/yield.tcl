# IR-error yield of the model over fixed-seed mismatch draws at the four pulse phases, and the
# idle output's offset, as a markdown record:
#   tclsh model/yield.tcl -params FILE -draws N -seed S -cell_sigma 0.0100 -loop_sigma 0.00063
#       -tap_sigma 0.030 -io_sigma 0.0100 -offset_sigma X -mismatch doc/mismatch.md -dir DIR
#       -run TEXT -out FILE
# -params: the nominal block (model.par of run_model.tcl at the corner); sigmas are relative.

source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval yield {
    variable phases {0 1 2 3}
    # wake_on_pulse reads k = 9 to 13, as ir10k
    variable peak_reads {9 13}
}

# a model.par block as a dict "name index" -> value
proc yield::read_block {text} {
    set result [dict create]
    set ended 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {$fields eq {}} continue
        if {$ended} { error "parameter file: a line after 'end'" }
        if {$fields eq "end"} { set ended 1; continue }
        if {[llength $fields] != 3 || ![string is integer -strict [lindex $fields 1]] \
                || ![meas::IsNumber [lindex $fields 2]]} {
            error "parameter file: '$line' is not 'name index number'"
        }
        dict set result "[lindex $fields 0] [lindex $fields 1]" [lindex $fields 2]
    }
    if {!$ended} { error "parameter file: no 'end' line" }
    return $result
}

# standard normal by Box-Muller on Tcl's seeded rand()
proc yield::normal {} {
    set u [expr {1.0 - rand()}]
    expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1) * rand())}
}

# one draw about the nominal block: relative errors compound with the nominal ones
proc yield::draw {nominal sigmas} {
    set result $nominal
    set value {apply {{block key} {expr {[dict exists $block $key] ? [dict get $block $key] : 0.0}}}}
    for {set i 1} {$i <= 5} {incr i} {
        foreach cell {mem1_error mem2_error} {
            set e [{*}$value $nominal "$cell $i"]
            dict set result "$cell $i" [expr {(1.0 + $e) * (1.0 + [dict get $sigmas cell] * [normal]) - 1.0}]
        }
        set loop [{*}$value $nominal "loop_gain $i"]
        if {$loop == 0.0} { set loop 1.0 }
        dict set result "loop_gain $i" [expr {$loop * (1.0 + [dict get $sigmas loop] * [normal])}]
        dict set result "offset $i" [expr {[{*}$value $nominal "offset $i"] + [dict get $sigmas offset] * [normal]}]
    }
    foreach {kind count} {up_error 5 dn_error 5 y_error 4} {
        for {set i 1} {$i <= $count} {incr i} {
            set e [{*}$value $nominal "$kind $i"]
            dict set result "$kind $i" [expr {(1.0 + $e) * (1.0 + [dict get $sigmas tap] * [normal]) - 1.0}]
        }
    }
    # one gain error a gain cell, the same in both chop states
    foreach cell {in_error out_error} {
        set e [expr {[dict get $sigmas io] * [normal]}]
        foreach state {0 1} {
            dict set result "$cell $state" [expr {(1.0 + [{*}$value $nominal "$cell $state"]) * (1.0 + $e) - 1.0}]
        }
    }
    return $result
}

# the transistors' record: "FIGURE: mean X, sigma X (n - 1), least X, greatest X over N draws."
proc yield::transistor_record {text figure} {
    set pattern "^$figure: mean (\\S+), sigma (\\S+) \\(n - 1\\), least (\\S+), greatest (\\S+) over (\\d+) draws\\.\$"
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] != 6} {
        error "mismatch record: no single line for $figure"
    }
    lassign $found -> mean sigma least greatest draws
    foreach value [list $mean $sigma $least $greatest] {
        if {![meas::IsNumber $value]} { error "mismatch record: '$value' in $figure is not a number" }
    }
    dict create mean $mean sigma $sigma least $least greatest $greatest draws $draws
}

proc yield::statistics {values} {
    set n [llength $values]
    if {$n < 2} { error "statistics: need at least 2 values" }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set square 0.0
    foreach v $values { set square [expr {$square + ($v - $mean) ** 2}] }
    dict create mean $mean sigma [expr {sqrt($square / ($n - 1))}] \
        least [tcl::mathfunc::min {*}$values] greatest [tcl::mathfunc::max {*}$values]
}

# share of values at most limit, in %
proc yield::under {values limit} {
    set count 0
    foreach v $values { if {$v <= $limit} { incr count } }
    expr {100.0 * $count / [llength $values]}
}

# per draw: IR error (%), idle twin figures (I_u), comparator high around the peak and on the
# idle twin, from one (twin, pulse) pair
proc yield::figures {pair} {
    variable peak_reads
    set threshold [expr {0.2 * $model::unit_na}]
    lassign $pair twin pulse
    set idle [model::idle $twin]
    lassign $peak_reads first last
    set peak_high 0
    foreach v [lrange $pulse $first-1 $last-1] { if {abs($v) > $threshold} { incr peak_high } }
    set twin_high 0
    foreach v $twin { if {abs($v) > $threshold} { incr twin_high } }
    dict create err [model::ir_error [model::impulse $pair $model::pulse_na]] \
        idle_peak [dict get $idle peak] idle_dc [dict get $idle dc] idle_nyq [dict get $idle nyquist] \
        cmp_peak $peak_high cmp_twin_high $twin_high
}

proc yield::column {rows name} {
    lmap row $rows {dict get $row $name}
}

proc yield::markdown {nominal results offsets transistors draws sigmas run} {
    set lines [list "# IR error over mismatch, model" ""]
    lappend lines "The real-number model (model/bielet_model.sv) at the nominal parameters of the block\
        benches at tt, over $draws fixed-seed draws, each run at the four phases of the pulse against\
        the exchange (the pulse in period 8 to 11 after reset). Every draw takes each memory cell's\
        gain at [Percent [dict get $sigmas cell]] sigma, each state's loop gain at\
        [Percent [dict get $sigmas loop]], each of the 14 taps at [Percent [dict get $sigmas tap]],\
        the in-cell and out-cell gains at [Percent [dict get $sigmas io]] and each state's offset at\
        [Percent [dict get $sigmas offset]] of its cell bias, all sigmas. The pedestal, droop and\
        input offset stay nominal." ""
    lappend lines "| pulse phase | nominal, % | mean, % | sigma, % | greatest, % | under 4% | under 8% | wake on pulse | idle quiet |" \
        "|---|---|---|---|---|---|---|---|---|"
    foreach phase [dict keys $results] {
        set rows [dict get $results $phase]
        set errors [column $rows err]
        set s [statistics $errors]
        set woke 0
        set quiet 0
        foreach row $rows {
            if {[dict get $row cmp_peak] > 0} { incr woke }
            if {[dict get $row cmp_twin_high] == 0} { incr quiet }
        }
        set n [llength $rows]
        lappend lines [format "| %d | %.2f | %.2f | %.2f | %.2f | %.1f%% | %.1f%% | %.1f%% | %.1f%% |" \
            $phase [dict get $nominal $phase] [dict get $s mean] [dict get $s sigma] \
            [dict get $s greatest] [under $errors 4] [under $errors 8] \
            [expr {100.0 * $woke / $n}] [expr {100.0 * $quiet / $n}]]
    }
    lappend lines "" "Wake on pulse: the comparator high at one read or more of k = 9 to 13 of the\
        pulse run; idle quiet: at no read of k = 1 to 60 of the twin (|y| against 0.2 I_u)." ""
    lappend lines "The idle output (the twin at the read instants, phase 0), in I_u:" "" \
        "| figure | mean | sigma | greatest | transistors, mean of [dict get $transistors idle_dc draws] draws |" \
        "|---|---|---|---|---|"
    foreach figure {idle_peak idle_dc idle_nyq} {
        set s [statistics [column $offsets $figure]]
        set reference n/a
        if {[dict exists $transistors $figure]} {
            set reference [format %.4g [dict get $transistors $figure mean]]
        }
        lappend lines [format "| %s | %.4g | %.4g | %.4g | %s |" $figure [dict get $s mean] \
            [dict get $s sigma] [dict get $s greatest] $reference]
    }
    set model_mean [dict get [statistics [column [dict get $results 0] err]] mean]
    lappend lines "" [format "IR error at phase 0 (ir10k's): model mean %.2f%%, transistors mean %.2f%%\
        over [dict get $transistors err_pct draws] draws (doc/mismatch.md)." $model_mean \
        [dict get $transistors err_pct mean]]
    lappend lines "" "Run: $run"
    join $lines \n
}

proc yield::Percent {value} {
    format %.3g%% [expr {100.0 * $value}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    meas::main yield {
        set o [meas::options $argv {{params text} {draws number} {seed number} {cell_sigma number}
            {loop_sigma number} {tap_sigma number} {io_sigma number} {offset_sigma number}
            {mismatch text} {dir text} {run text} {out text}}]
        set draws [dict get $o draws]
        if {![string is integer -strict $draws] || $draws < 2} {
            error "-draws must be a whole number of at least 2"
        }
        set sigmas [dict create cell [dict get $o cell_sigma] loop [dict get $o loop_sigma] \
            tap [dict get $o tap_sigma] io [dict get $o io_sigma] offset [dict get $o offset_sigma]]
        set mismatch [model::read_file [dict get $o mismatch]]
        set transistors [dict create]
        foreach figure {err_pct idle_peak idle_dc} {
            dict set transistors $figure [yield::transistor_record $mismatch $figure]
        }
        set nominal [yield::read_block [model::read_file [dict get $o params]]]

        set dir [dict get $o dir]
        file mkdir $dir
        expr {srand(int([dict get $o seed]))}
        set text {}
        for {set d 0} {$d < $draws} {incr d} {
            append text [model::block_text [yield::draw $nominal $sigmas]]
        }
        set draws_file [file join $dir draws.par]
        model::write $draws_file $text
        set nominal_file [file join $dir nominal.par]
        model::write $nominal_file [model::block_text $nominal]

        set results [dict create]
        set nominal_errors [dict create]
        foreach phase $yield::phases {
            set vvp [model::compile $dir $phase 60]
            set pair [lindex [model::responses [model::simulate $vvp $nominal_file] 60] 0]
            dict set nominal_errors $phase [dict get [yield::figures $pair] err]
            set pairs [model::responses [model::simulate $vvp $draws_file] 60]
            if {[llength $pairs] != $draws} {
                error "phase $phase: [llength $pairs] responses for $draws draws"
            }
            dict set results $phase [lmap pair $pairs {yield::figures $pair}]
        }
        model::write [dict get $o out] [yield::markdown $nominal_errors $results [dict get $results 0] \
            $transistors $draws $sigmas [dict get $o run]]\n
        set out {}
        foreach phase $yield::phases {
            set errors [yield::column [dict get $results $phase] err]
            append out [format "phase%d_err_mean = %.4g\nphase%d_under4_pct = %.4g\nphase%d_under8_pct = %.4g\n" \
                $phase [dict get [yield::statistics $errors] mean] $phase [yield::under $errors 4] \
                $phase [yield::under $errors 8]]
        }
        set out
    }
}
