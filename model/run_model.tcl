# Model parameters from block-bench logs, the model's impulse response in Icarus, its figures:
#   tclsh model/run_model.tcl -pedestal LOG -droop LOG -gain LOG -loop4 LOG -ratios FILE -dir DIR
#       ?-phase 0? ?-samples 60? ?-ipdata FILE -iptiming FILE -vdd 1.8? ?-compare 15? ?-noise LOG?
# -ipdata and -iptiming: a full-IP run with its twin (wrdata columns y, ytwin, p2; the deck's
# timing file), whose peak over k = 1..compare the model's is held against.

source [file join [file dirname [file normalize [info script]]] model.tcl]

meas::main run_model {
    set o [meas::options $argv {{pedestal text} {droop text} {gain text} {loop4 text}
        {ratios text} {dir text} {phase number 0} {samples number 60} {ipdata text {}}
        {iptiming text {}} {compare number 15} {vdd number 1.8} {noise text {}}}]
    set logs {}
    foreach bench {pedestal droop gain loop4} {
        dict set logs $bench [model::figures [model::read_file [dict get $o $bench]]]
    }
    if {[dict get $o noise] ne {}} {
        dict set logs cell_noise [model::figures [model::read_file [dict get $o noise]]]
    }
    set compare [dict get $o compare]
    set transistors {}
    if {[dict get $o ipdata] ne {}} {
        set transistors [model::transistor_response [dict get $o ipdata] [dict get $o iptiming] \
            $compare y ytwin p2 [dict get $o vdd]]
    }
    model::report $logs [meas::read_timing [dict get $o ratios]] [dict get $o dir] \
        [dict get $o phase] [dict get $o samples] $compare $transistors
}
