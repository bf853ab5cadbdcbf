# Model parameters from block-bench logs, the model's impulse response in Icarus, its figures:
#   tclsh model/run_model.tcl -pedestal LOG -droop LOG -gain LOG -loop4 LOG -ratios FILE -dir DIR
#       ?-phase 0? ?-samples 60? ?-ipdata FILE -iptiming FILE? ?-compare 15?
# -ipdata and -iptiming: a full-IP run with its twin (wrdata columns y, ytwin; the deck's timing
# file), whose peak over k = 1..compare the model's is held against.

source [file join [file dirname [file normalize [info script]]] model.tcl]

meas::main run_model {
    set o [meas::options $argv {{pedestal text} {droop text} {gain text} {loop4 text}
        {ratios text} {dir text} {phase number 0} {samples number 60} {ipdata text {}}
        {iptiming text {}} {compare number 15}}]
    set logs {}
    foreach bench {pedestal droop gain loop4} {
        dict set logs $bench [model::figures [model::read_file [dict get $o $bench]]]
    }
    set ratios [meas::read_timing [dict get $o ratios]]
    set parameters [model::parameters [dict get $logs pedestal] [dict get $logs droop] \
        [dict get $logs gain] [dict get $logs loop4] $ratios [abc::counts]]

    set dir [dict get $o dir]
    file mkdir $dir
    set params [file join $dir model.par]
    model::write $params [model::block_text $parameters]
    set samples [dict get $o samples]
    set vvp [model::compile $dir [dict get $o phase] $samples]
    set pairs [model::responses [model::simulate $vvp $params] $samples]
    set response [model::impulse [lindex $pairs 0] $model::pulse_na]
    set compare [dict get $o compare]
    lassign [model::peak [lrange $response 0 $compare-1]] peak k
    set idle [model::idle [lindex $pairs 0 0]]

    set out {}
    foreach key {"pedestal_level 0" "pedestal_slope 0" "droop 0" "input_offset 0" "mem1_error 1" "loop_gain 1"} {
        append out [format "%s = %.5g\n" [lindex $key 0] [dict get $parameters $key]]
    }
    append out [format "ir_err_pct = %.4g\npeak = %.5g\npeak_k = %d\n" [model::ir_error $response] $peak $k]
    append out [format "idle_peak = %.4g\nidle_dc = %.4g\nidle_nyq = %.4g\n" \
        [dict get $idle peak] [dict get $idle dc] [dict get $idle nyquist]]
    if {[dict get $o ipdata] ne {}} {
        set transistors [model::transistor_response [dict get $o ipdata] [dict get $o iptiming] \
            $compare y ytwin]
        lassign [model::peak $transistors] ip_peak ip_k
        append out [format "ip_peak = %.5g\nip_peak_k = %d\npeak_err_pct = %.4g\n" $ip_peak $ip_k \
            [model::peak_error_pct [lrange $response 0 $compare-1] $transistors]]
    }
    set out
}
