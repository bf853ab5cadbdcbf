# ctrl_tb in Icarus: rtl/bielet_ctrl.sv around the real-number model. Works in $SIGNOFF_DIR
# (build/ctrl_tb without it); prints the bench's check lines, then checks and failures. A
# failed compile or run, or a log whose counts do not add up, exits 1 with no figure.

source [file join [file dirname [file normalize [info script]]] .. meas meas.tcl]

namespace eval ctrl_tb {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# "checks = N", "failures = N" once each, and as many "check NAME fail" lines as failures
proc ctrl_tb::counts {text} {
    set result [dict create]
    set failed 0
    set listed 0
    foreach line [split $text \n] {
        if {[regexp {^check \S+ (pass|fail)\M} $line -> verdict]} {
            incr listed
            if {$verdict eq "fail"} { incr failed }
        } elseif {[regexp {^(checks|failures) = (.*)$} $line -> name value]} {
            if {[dict exists $result $name]} { error "'$name' printed twice" }
            if {![string is integer -strict $value] || $value < 0} {
                error "'$name = $value' is not a count"
            }
            dict set result $name $value
        }
    }
    foreach name {checks failures} {
        if {![dict exists $result $name]} { error "no '$name' line: the bench did not finish" }
    }
    if {[dict get $result checks] != $listed || [dict get $result failures] != $failed} {
        error "the bench printed $listed checks with $failed failed, but counts\
            [dict get $result checks] and [dict get $result failures]"
    }
    if {$listed == 0} { error "the bench made no check" }
    return $result
}

proc ctrl_tb::run {dir} {
    variable root
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq {}} { error "$tool is not on the PATH" }
    }
    file mkdir $dir
    set vvp [file join $dir ctrl_tb.vvp]
    exec iverilog -g2012 -I [file join $root model] -o $vvp [file join $root benches ctrl_tb.sv] \
        [file join $root model bielet_model.sv] [file join $root rtl bielet_ctrl.sv] 2>@1
    exec vvp -n $vvp 2>@1
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    meas::main ctrl_tb {
        if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne {}} {
            set dir $::env(SIGNOFF_DIR)
        } else {
            set dir [file join $ctrl_tb::root build ctrl_tb]
        }
        set log [ctrl_tb::run $dir]
        set counts [ctrl_tb::counts $log]
        set out {}
        foreach line [split $log \n] {
            if {[string match "check *" $line]} { append out $line \n }
        }
        append out "checks = [dict get $counts checks]\nfailures = [dict get $counts failures]\n"
    }
}
