# tstart: end of the supply ramp

source [file join [file dirname [file normalize [info script]]] meas.tcl]

meas::main powerup {
    set o [meas::options $argv {
        {file text} {icol text} {tstart number} {period number} {tol number 0.02}}]
    set data [meas::read_wrdata [dict get $o file]]
    set settle [meas::settle $data [dict get $o icol] [dict get $o tstart] [dict get $o period] \
        [dict get $o tol]]
    format "settle_us = %.4g\n" [expr {$settle * 1e6}]
}
