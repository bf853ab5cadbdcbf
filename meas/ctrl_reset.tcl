# tclsh meas/ctrl_reset.tcl ?-dir DIR? ?-rtl FILE? ?-tb FILE? ?-iverilog PROGRAM? ?-vvp PROGRAM?
# compiles the reset bench with the logic in Icarus, runs it and counts outputs read as x or z

source [file join [file dirname [file normalize [info script]]] meas.tcl]

namespace eval ctrl_reset {}

# runs a program; a non-zero exit, or one it could not start, is an error with its output
proc ctrl_reset::Run {what args} {
    if {[catch {exec {*}$args} output options]} {
        error "$what failed: $output"
    }
    return $output
}

meas::main ctrl_reset {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set dir [file join $root build ctrl_reset]
    if {[info exists env(SIGNOFF_DIR)]} { set dir $env(SIGNOFF_DIR) }
    set o [meas::options $argv [list \
        [list dir text $dir] \
        [list rtl text [file join $root rtl bielet_ctrl.sv]] \
        [list tb text [file join $root benches ctrl_reset ctrl_reset_tb.sv]] \
        {iverilog text iverilog} {vvp text vvp}]]
    foreach name {rtl tb} {
        if {![file isfile [dict get $o $name]]} {
            error "no such file: [dict get $o $name]"
        }
    }
    file mkdir [dict get $o dir]
    set image [file join [dict get $o dir] ctrl_reset.vvp]
    file delete $image
    # iverilog prints its warnings on stderr and exits 0: they are passed on
    set warnings [ctrl_reset::Run iverilog [dict get $o iverilog] -g2012 -o $image \
        [dict get $o tb] [dict get $o rtl] 2>@1]
    if {$warnings ne {}} { puts stderr $warnings }
    if {![file isfile $image]} {
        error "iverilog wrote no $image"
    }
    # vvp writes nothing on stderr when the bench runs: any text there is an error
    set errors [file join [dict get $o dir] vvp.err]
    set text [ctrl_reset::Run vvp [dict get $o vvp] -n $image 2>$errors]
    set channel [open $errors]
    set stderr [string trim [read $channel]]
    close $channel
    if {$stderr ne {}} {
        error "vvp wrote on stderr: $stderr"
    }
    lassign [meas::unknown_outputs $text] unknown checks listed
    set result {}
    foreach item $listed { append result "unknown output: $item\n" }
    append result "unknown_outputs = $unknown\n"
    append result "outputs_checked = $checks\n"
}
