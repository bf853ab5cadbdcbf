# writes k, measured y[k]/u and the reference h[k] for the impulse-response plot

source [file join [file dirname [file normalize [info script]]] meas.tcl]

meas::main plot_ir {
    set o [meas::options $argv {
        {file text} {t1 number} {period number} {u number} {out text}
        {ycol text y} {twincol text ytwin} {n number 60}}]
    set data [meas::read_wrdata [dict get $o file]]
    set n [dict get $o n]
    set y [meas::Samples $data [dict get $o ycol] [dict get $o t1] [dict get $o period] $n \
        [dict get $o twincol]]
    set h [abc::impulse $n]
    set f [open [dict get $o out] w]
    puts $f "# k measured reference"
    set k 0
    foreach yk $y hk $h {
        puts $f [format "%d %.6g %.6g" [incr k] [expr {$yk / [dict get $o u]}] $hk]
    }
    close $f
    format ""
}
