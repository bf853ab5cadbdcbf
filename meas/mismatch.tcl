# Collects one figure from every sample folder of a signoff sim run (DIR/CORNER_sample_N/run.log,
# and post.log where the bench has a post)
# and writes a markdown table of the draws with their mean, sigma and range.

source [file join [file dirname [file normalize [info script]]] meas.tcl]

namespace eval mismatch {}

# figure values by sample number; every one of 1..samples must be there exactly once
proc mismatch::collect {dir corner figure samples} {
    if {![string is integer -strict $samples] || $samples < 2} {
        error "samples must be a whole number of at least 2, got '$samples'"
    }
    set values {}
    for {set i 1} {$i <= $samples} {incr i} {
        set log [file join $dir ${corner}_sample_$i run.log]
        if {![file readable $log]} {
            error "no run log for sample $i ($log)"
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
        # a bench's post prints its figures into post.log beside run.log
        set post [file join $dir ${corner}_sample_$i post.log]
        if {[file exists $post]} {
            set channel [open $post r]
            append text \n [read $channel]
            close $channel
        }
        set found [regexp -all -inline -line "^$figure = (\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "sample $i: expected one line '$figure = number' in $log or its post.log, found [expr {[llength $found] / 2}]"
        }
        set value [lindex $found 1]
        if {![meas::IsNumber $value]} {
            error "sample $i: '$figure = $value' is not a number"
        }
        lappend values $value
    }
    return $values
}

proc mismatch::statistics {values} {
    set n [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set square 0.0
    foreach v $values { set square [expr {$square + ($v - $mean) ** 2}] }
    dict create mean $mean sigma [expr {sqrt($square / ($n - 1))}] \
        least [tcl::mathfunc::min {*}$values] greatest [tcl::mathfunc::max {*}$values]
}

# columns: a dict figure -> list of values by sample, every list of the same length
proc mismatch::table {columns run} {
    set figures [dict keys $columns]
    set n [llength [dict get $columns [lindex $figures 0]]]
    dict for {figure values} $columns {
        if {[llength $values] != $n} {
            error "table: $figure has [llength $values] draws, [lindex $figures 0] has $n"
        }
    }
    set lines [list "| sample | [join $figures { | }] |" "|---[string repeat {|---} [llength $figures]]|"]
    for {set i 0} {$i < $n} {incr i} {
        set row [list [expr {$i + 1}]]
        foreach figure $figures { lappend row [format %.4g [lindex [dict get $columns $figure] $i]] }
        lappend lines "| [join $row { | }] |"
    }
    lappend lines ""
    foreach figure $figures {
        set s [statistics [dict get $columns $figure]]
        lappend lines [format "%s: mean %.4g, sigma %.4g (n - 1), least %.4g, greatest %.4g over %d draws." \
            $figure [dict get $s mean] [dict get $s sigma] [dict get $s least] [dict get $s greatest] $n]
    }
    lappend lines "" "Run: $run"
    join $lines \n
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    meas::main mismatch {
        set o [meas::options $argv {{dir text} {corner text tt} {figure text} {samples number}
            {title text} {run text} {out text}}]
        # -figure: one name or several, with commas between them
        set columns [dict create]
        foreach figure [split [dict get $o figure] ,] {
            dict set columns $figure [mismatch::collect [dict get $o dir] [dict get $o corner] \
                $figure [dict get $o samples]]
        }
        set channel [open [dict get $o out] w]
        puts $channel "# [dict get $o title]\n"
        puts $channel [mismatch::table $columns [dict get $o run]]
        close $channel
        format ""
    }
}
