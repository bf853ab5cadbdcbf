# tpulse: the instant the pulse is sampled; twin optional; search: the first lobe's window in
# samples (default: the first half of the data). With -u (the pulse's height) and -gnom, it also
# prints each clock's IR error against h over the read window k = 1..search (ir_error: NRMS, no
# fitted gain or delay), so the shape at 2 kHz is held as well as its peak time (R31)

source [file join [file dirname [file normalize [info script]]] meas.tcl]

meas::main scale {
    set o [meas::options $argv {
        {fast text} {fast_t1 number} {fast_period number} {fast_tpulse number}
        {slow text} {slow_t1 number} {slow_period number} {slow_tpulse number}
        {ycol text} {twincol text {}} {phasecol text} {vdd number} {search text {}}
        {u text {}} {gnom number 1}}]
    set twin [dict get $o twincol]
    set u [dict get $o u]
    set window [dict get $o search]
    if {$u ne {} && $window eq {}} {
        error "the IR error (-u) needs the read window (-search)"
    }
    set result {}
    foreach clock {fast slow} {
        set data [meas::read_wrdata [dict get $o $clock]]
        meas::check_read_slot $data [dict get $o phasecol] [dict get $o ${clock}_t1] \
            [dict get $o ${clock}_period] 12 [dict get $o vdd]
        set delay($clock) [meas::peak_delay $data [dict get $o ycol] [dict get $o ${clock}_t1] \
            [dict get $o ${clock}_period] [dict get $o ${clock}_tpulse] $twin $window]
        if {!($delay($clock) > 0)} {
            error "$clock: peak at or before the pulse (delay $delay($clock) s)"
        }
        if {$u ne {}} {
            set error($clock) [meas::ir_error $data [dict get $o ycol] $twin \
                [dict get $o ${clock}_t1] [dict get $o ${clock}_period] $u [dict get $o gnom] $window]
        }
    }
    append result [format "peak_ratio = %.5g\n" [expr {$delay(slow) / $delay(fast)}]]
    if {$u ne {}} {
        append result [format "err2k_pct = %.4g\nerr10k_pct = %.4g\n" $error(slow) $error(fast)]
    }
    set result
}
