package require tcltest 2.5
namespace import -force ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas meas.tcl]

set driver [file join $here .. meas ctrl_reset.tcl]
set stub [file join $here cases ctrl_stub.sv]

# runs the driver; returns {exit-code stdout}
proc reset_run {args} {
    global driver
    set dir [file join [temporaryDirectory] ctrl_reset]
    file delete -force $dir
    set out [file join [temporaryDirectory] reset.out]
    set code 0
    if {[catch {exec [info nameofexecutable] $driver -dir $dir {*}$args >$out 2>/dev/null} \
            message options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    set f [open $out]; set stdout [read $f]; close $f
    file delete -force $out $dir
    list $code $stdout
}

proc lines {args} { join $args \n }

test reset-count-known {two of four outputs unknown, x and Z, either case} -body {
    meas::unknown_outputs [lines "check a reset p1 0" "check a reset p2 X" \
        "check a release p1 1" "check a release p2 z" "end 4"]
} -result {2 4 {{a reset p2 X} {a release p2 z}}}

test reset-count-clean {every output known} -body {
    lrange [meas::unknown_outputs [lines "check a reset p1 0" "check a reset p2 1" "end 2"]] 0 1
} -result {0 2}

test reset-count-garbled {a line that is not a check is an error} -body {
    meas::unknown_outputs [lines "check a reset p1 0" "check a reset p2" "end 2"]
} -returnCodes error -match glob -result {bench output line 2 is not a check*}

test reset-count-value {a value other than 0, 1, x, z is an error} -body {
    meas::unknown_outputs [lines "check a reset p1 2" "end 1"]
} -returnCodes error -match glob -result {*'2' of p1 is not 0, 1, x or z}

test reset-count-twice {a check repeated is an error} -body {
    meas::unknown_outputs [lines "check a reset p1 0" "check a reset p1 0" "end 2"]
} -returnCodes error -match glob -result {*a reset p1 checked twice}

test reset-count-no-end {output that stops before its end line is an error} -body {
    meas::unknown_outputs [lines "check a reset p1 0" "check a reset p2 0"]
} -returnCodes error -match glob -result {*no end line*}

test reset-count-end-count {an end count unlike the checks read is an error} -body {
    meas::unknown_outputs [lines "check a reset p1 0" "check a reset p2 0" "end 3"]
} -returnCodes error -result {bench output: end line says 3 checks, 2 were read}

test reset-count-after-end {a line after the end is an error} -body {
    meas::unknown_outputs [lines "check a reset p1 0" "end 1" "check a reset p2 0"]
} -returnCodes error -match glob -result {*follows its end line*}

test reset-count-empty {no checks at all is an error} -body {
    meas::unknown_outputs "end 0"
} -returnCodes error -result {bench output: no outputs checked}

# the bench on a stub whose p1 floats and whose wake is x: 2 of 13 outputs at 9 checks each
test reset-stub {the stub's two unknown outputs at every check: 18 of 117} -body {
    global stub
    lassign [reset_run -rtl $stub] code stdout
    list $code [regexp -all -inline {\S+ = \d+} $stdout] [regexp -all {unknown output: } $stdout]
} -result {0 {{unknown_outputs = 18} {outputs_checked = 117}} 18}

test reset-no-iverilog {a missing iverilog fails with no figure} -body {
    global stub
    reset_run -rtl $stub -iverilog /nonexistent/iverilog
} -result {1 {}}

test reset-no-vvp {a missing vvp fails with no figure} -body {
    global stub
    reset_run -rtl $stub -vvp /nonexistent/vvp
} -result {1 {}}

test reset-no-rtl {a missing source fails with no figure} -body {
    reset_run -rtl [file join [temporaryDirectory] nofile.sv]
} -result {1 {}}

test reset-compile-error {a source Icarus cannot compile fails with no figure} -body {
    set bad [makeFile "module bielet_ctrl (input logic clk;\nendmodule\n" bad_ctrl.sv]
    reset_run -rtl $bad
} -result {1 {}}

test reset-bench-stops {a bench that ends before its end line fails with no figure} -body {
    global stub
    set tb [makeFile "module short_tb;\ninitial begin\n\$display(\"check a reset p1 0\");\n\$finish(0);\nend\nendmodule\n" short_tb.sv]
    reset_run -rtl $stub -tb $tb
} -result {1 {}}

cleanupTests
