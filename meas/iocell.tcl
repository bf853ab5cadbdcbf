# Gains of the in-cell and out-cell from the iocell bench (iocell.txt: "name number" lines).
# CELL_cCODE_chCHOP_p and _m are the probe currents with +amp and -amp at the cell's input;
# a cell's gain is their difference over 2 amp, negated with the chop bit high (the crossed
# state sources -gain). Counts at code c: in-cell 1, out-cell 19/11, times 0.9 + 0.025 c.

source [file join [file dirname [file normalize [info script]]] meas.tcl]

namespace eval iocell {
    variable cells {in out}
    variable count [dict create in 1.0 out [expr {19.0 / 11.0}]]
    variable mid 4
}

proc iocell::expected {cell code} {
    variable count
    expr {[dict get $count $cell] * (0.9 + 0.025 * $code)}
}

# every name the bench writes, exactly once and nothing else; returns cell -> code -> chop -> gain
proc iocell::gains {values} {
    variable cells
    set known [dict create amp_in 1 amp_out 1 vcm 1]
    foreach cell $cells {
        for {set code 0} {$code < 8} {incr code} {
            foreach chop {0 1} {
                foreach sign {p m} { dict set known ${cell}_c${code}_ch${chop}_$sign 1 }
            }
        }
    }
    dict for {name value} $values {
        if {![dict exists $known $name]} { error "unknown entry '$name'" }
    }
    dict for {name -} $known {
        if {![dict exists $values $name]} { error "entry '$name' missing" }
    }
    set result [dict create]
    foreach cell $cells {
        set amp [dict get $values amp_$cell]
        if {!($amp > 0)} { error "amp_$cell must be positive, got $amp" }
        for {set code 0} {$code < 8} {incr code} {
            foreach chop {0 1} {
                set plus [dict get $values ${cell}_c${code}_ch${chop}_p]
                set minus [dict get $values ${cell}_c${code}_ch${chop}_m]
                set gain [expr {($plus - $minus) / (2.0 * $amp) * ($chop ? -1 : 1)}]
                dict set result $cell $code $chop $gain
            }
        }
    }
    return $result
}

# signed error of each chop state at mid-scale code, in %: cell -> {ch0 ch1}
proc iocell::errors {gains} {
    variable cells
    variable mid
    set result [dict create]
    foreach cell $cells {
        set want [expected $cell $mid]
        set list {}
        foreach chop {0 1} {
            lappend list [expr {100.0 * ([dict get $gains $cell $mid $chop] / $want - 1)}]
        }
        dict set result $cell $list
    }
    return $result
}

proc iocell::worst {errors} {
    set worst 0.0
    dict for {cell list} $errors {
        foreach value $list { set worst [expr {max($worst, abs($value))}] }
    }
    return $worst
}

# largest difference between a cell's chop states at mid-scale code, % of their mean
proc iocell::chop {gains} {
    variable cells
    variable mid
    set worst 0.0
    foreach cell $cells {
        set g0 [dict get $gains $cell $mid 0]
        set g1 [dict get $gains $cell $mid 1]
        set worst [expr {max($worst, 200.0 * abs($g0 - $g1) / ($g0 + $g1))}]
    }
    return $worst
}

# worst error of a step between adjacent codes against 0.025 of the mid-scale gain, in % of
# that gain, over both cells and both chop states
proc iocell::trim_step {gains} {
    variable cells
    variable mid
    set worst 0.0
    foreach cell $cells {
        foreach chop {0 1} {
            set reference [dict get $gains $cell $mid $chop]
            for {set code 0} {$code < 7} {incr code} {
                set step [expr {[dict get $gains $cell [expr {$code + 1}] $chop] \
                    - [dict get $gains $cell $code $chop]}]
                set worst [expr {max($worst, 100.0 * abs($step / $reference - 0.025))}]
            }
        }
    }
    return $worst
}

proc iocell::report {values} {
    set gains [gains $values]
    set errors [errors $gains]
    set out {}
    foreach cell {in out} {
        set list [dict get $errors $cell]
        append out [format "%s_gain = %.6g\n" $cell \
            [expr {([dict get $gains $cell 4 0] + [dict get $gains $cell 4 1]) / 2}]]
        append out [format "%s_err_pct = %.4g\n" $cell \
            [expr {([lindex $list 0] + [lindex $list 1]) / 2}]]
    }
    append out [format "worst_pct = %.4g\n" [worst $errors]]
    append out [format "chop_pct = %.4g\n" [chop $gains]]
    append out [format "trim_step_pct = %.4g\n" [trim_step $gains]]
    return $out
}

# for the datasheet: code, then each cell's error against count (0.9 + 0.025 code) in %, chop
# states averaged
proc iocell::table {values} {
    variable cells
    set gains [gains $values]
    set out {}
    for {set code 0} {$code < 8} {incr code} {
        set line $code
        foreach cell $cells {
            set mean [expr {([dict get $gains $cell $code 0] + [dict get $gains $cell $code 1]) / 2}]
            append line [format " %.4f" [expr {100.0 * ($mean / [expected $cell $code] - 1)}]]
        }
        append out $line\n
    }
    return $out
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    meas::main iocell {
        set o [meas::options $argv {{file text} {table text {}}}]
        set values [meas::read_timing [dict get $o file]]
        if {[dict get $o table] eq {}} {
            iocell::report $values
        } else {
            iocell::table $values
        }
    }
}
