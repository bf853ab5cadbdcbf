# t1: first output sample after the pulse (end of slot 3); p0, np: idle window, whole periods;
# u: pulse height; these come from the deck's timing file (-timing). phasecol: p2, to check
# that every read instant ends slot 3; cmpcol, cmptwincol: comparator outputs

source [file join [file dirname [file normalize [info script]]] meas.tcl]

meas::main ir10k {
    set o [meas::options $argv {
        {file text} {ycol text} {twincol text} {icol text}
        {t1 number} {period number} {u number} {iu number} {gnom number}
        {vdd number} {p0 number} {np number} {n number 60} {phasecol text}
        {cmpcol text} {cmptwincol text}}]
    set data [meas::read_wrdata [dict get $o file]]
    set t1 [dict get $o t1]
    set period [dict get $o period]
    set vdd [dict get $o vdd]
    meas::check_read_slot $data [dict get $o phasecol] $t1 $period [dict get $o n] $vdd
    set error [meas::ir_error $data [dict get $o ycol] [dict get $o twincol] $t1 $period \
        [dict get $o u] [dict get $o gnom] [dict get $o n]]
    set power [meas::power $data [dict get $o icol] $vdd [dict get $o p0] $period [dict get $o np]]
    # the comparator around the positive lobe's peak (k = 9..13), and on the idle twin
    set peak [meas::count_high $data [dict get $o cmpcol] $t1 $period 9 13 $vdd]
    set quiet [meas::count_high $data [dict get $o cmptwincol] $t1 $period 1 [dict get $o n] $vdd]
    set idle [meas::idle $data [dict get $o twincol] $t1 $period [dict get $o iu] [dict get $o n]]
    format "err_pct = %.4g\npower_uw = %.4g\ncmp_peak = %d\ncmp_twin_high = %d\nidle_peak = %.4g\nidle_dc = %.4g\nidle_nyq = %.4g\n" \
        $error [expr {$power * 1e6}] $peak $quiet [dict get $idle peak] [dict get $idle dc] \
        [dict get $idle nyquist]
}
