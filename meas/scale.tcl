# tpulse: the instant the pulse is sampled; twin optional; search: the first lobe's window in
# samples (default: the first half of the data)

source [file join [file dirname [file normalize [info script]]] meas.tcl]

meas::main scale {
    set o [meas::options $argv {
        {fast text} {fast_t1 number} {fast_period number} {fast_tpulse number}
        {slow text} {slow_t1 number} {slow_period number} {slow_tpulse number}
        {ycol text} {twincol text {}} {phasecol text} {vdd number} {search text {}}}]
    set twin [dict get $o twincol]
    foreach clock {fast slow} {
        set data [meas::read_wrdata [dict get $o $clock]]
        meas::check_read_slot $data [dict get $o phasecol] [dict get $o ${clock}_t1] \
            [dict get $o ${clock}_period] 12 [dict get $o vdd]
        set delay($clock) [meas::peak_delay $data [dict get $o ycol] [dict get $o ${clock}_t1] \
            [dict get $o ${clock}_period] [dict get $o ${clock}_tpulse] $twin \
            [dict get $o search]]
        if {!($delay($clock) > 0)} {
            error "$clock: peak at or before the pulse (delay $delay($clock) s)"
        }
    }
    format "peak_ratio = %.5g\n" [expr {$delay(slow) / $delay(fast)}]
}
