# t1: first output sample after the pulse (end of slot 3); p0, np: idle window, whole periods;
# phasecol: p2, to check that every read instant ends slot 3; cmpcol, cmptwincol: comparator outputs

source [file join [file dirname [file normalize [info script]]] meas.tcl]

meas::main ir10k {
    set o [meas::options $argv {
        {file text} {ycol text} {twincol text} {icol text}
        {t1 number} {period number} {u number} {gnom number}
        {vdd number} {p0 number} {np number} {n number 60} {phasecol text}
        {cmpcol text} {cmptwincol text}}]
    set data [meas::read_wrdata [dict get $o file]]
    meas::check_read_slot $data [dict get $o phasecol] [dict get $o t1] [dict get $o period] \
        [dict get $o n] [dict get $o vdd]
    set error [meas::ir_error $data [dict get $o ycol] [dict get $o twincol] [dict get $o t1] \
        [dict get $o period] [dict get $o u] [dict get $o gnom] [dict get $o n]]
    set power [meas::power $data [dict get $o icol] [dict get $o vdd] [dict get $o p0] \
        [dict get $o period] [dict get $o np]]
    # the comparator around the positive lobe's peak (k = 9..13), and on the idle twin
    set t1 [dict get $o t1]
    set period [dict get $o period]
    set vdd [dict get $o vdd]
    set peak [meas::count_high $data [dict get $o cmpcol] $t1 $period 9 13 $vdd]
    set idle [meas::count_high $data [dict get $o cmptwincol] $t1 $period 1 [dict get $o n] $vdd]
    format "err_pct = %.4g\npower_uw = %.4g\ncmp_peak = %d\ncmp_twin_high = %d\n" \
        $error [expr {$power * 1e6}] $peak $idle
}
