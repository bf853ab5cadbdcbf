# Synthetic wrdata files with known answers.

namespace eval synth {}

# header of names, then rows in ngspice's %e layout
proc synth::write {path names rows} {
    set f [open $path w]
    puts $f " [join [lmap name $names {format %-15s $name}] { }]"
    foreach row $rows {
        puts $f " [join [lmap v $row {format %.8e $v}] {  }] "
    }
    close $f
    return $path
}

proc synth::write_columns {path names columns} {
    set rows {}
    set n [llength [lindex $columns 0]]
    for {set i 0} {$i < $n} {incr i} {
        lappend rows [lmap column $columns {lindex $column $i}]
    }
    write $path $names $rows
}

# Sampled-data output: value k held around t1 + (k-1) period, ramps between holds.
# values is called as {k t} -> value; k runs from first to last.
proc synth::held {t1 period first last valuecmd} {
    set times {}
    set values {}
    for {set k $first} {$k <= $last} {incr k} {
        set tk [expr {$t1 + ($k - 1) * $period}]
        foreach offset {-0.45 -0.1 0.0 0.01 0.3} {
            set t [expr {$tk + $offset * $period}]
            lappend times $t
            lappend values [{*}$valuecmd $k $tk]
        }
    }
    return [list $times $values]
}

# time, y, twin columns for an output sequence h (k = 1..n) times gain, plus a baseline
# added to both y and twin; the baseline is called as {k t}
proc synth::response {path t1 period h gain {baseline {apply {{k t} {expr {0.0}}}}}} {
    set n [llength $h]
    set signal [list apply {{h gain baseline k t} {
        set v [expr {$k >= 1 && $k <= [llength $h] ? $gain * [lindex $h $k-1] : 0.0}]
        expr {$v + [{*}$baseline $k $t]}
    }} $h $gain $baseline]
    lassign [held $t1 $period -5 [expr {$n + 3}] $signal] times y
    lassign [held $t1 $period -5 [expr {$n + 3}] [list apply {{baseline k t} {
        {*}$baseline $k $t
    }} $baseline]] - twin
    write_columns $path {time v(y) v(twin) v(p2)} [list $times $y $twin [phase $times $t1 $period]]
}

# p2 as the logic drives it: high from just after each read instant for 3/8 of a period
# (slots 4 to 6), low elsewhere; shift moves the whole pattern, as a fraction of a period
proc synth::phase {times t1 period {shift 0.0} {vdd 1.8}} {
    lmap t $times {
        set position [expr {($t - $t1) / $period - $shift}]
        set position [expr {$position - floor($position)}]
        expr {$position > 0.005 && $position < 0.38 ? $vdd : 0.0}
    }
}
