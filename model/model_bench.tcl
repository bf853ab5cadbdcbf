# The model bench (signoff command): the block benches and the full IP to k = 15 with its twin
# through the run's header and netlist, then the model from the blocks' figures, held against
# the full IP's peak, and the dynamic range estimate from cell_noise's .noise. Works in
# $SIGNOFF_DIR; any failed run exits 1 with no figure.

source [file join [file dirname [file normalize [info script]]] model.tcl]

meas::main model_bench {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq {}} {
            error "$name is not set"
        }
    }
    set root [file dirname $model::here]
    set work $::env(SIGNOFF_DIR)

    set logs {}
    foreach bench {pedestal droop gain loop4 taps cell_noise model_ip} {
        set dir [file join $work $bench]
        file delete -force $dir
        set text [model::deck [file join $root benches $bench.sp] $::env(SIGNOFF_HEADER) \
            $::env(SIGNOFF_NETLIST) $root]
        dict set logs $bench [model::figures [model::ngspice $dir $text]]
    }
    set ratios [meas::read_timing [file join $work taps ratios.txt]]
    set compare 15
    set transistors [model::transistor_response [file join $work model_ip model_ip.txt] \
        [file join $work model_ip timing.txt] $compare y ytwin p2 $::env(SIGNOFF_VDD)]
    model::report $logs $ratios [file join $work model] 0 60 $compare $transistors
}
