# The model bench (signoff command): the block benches and the full IP to k = 15 with its twin
# through the run's header and netlist, then the model from the blocks' figures, held against
# the full IP's peak, and the dynamic range estimate from cell_noise's .noise. Works in
# $SIGNOFF_DIR; any failed run exits 1 with no figure.

source [file join [file dirname [file normalize [info script]]] model.tcl]

meas::main model_bench {
    lassign [model::environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD}] \
        header netlist work vdd
    lassign [model::run_blocks [list {*}$model::blocks cell_noise model_ip] $work $header \
        $netlist [file dirname $model::here]] logs ratios
    set compare 15
    set transistors [model::transistor_response [file join $work model_ip model_ip.txt] \
        [file join $work model_ip timing.txt] $compare y ytwin p2 $vdd]
    model::report $logs $ratios [file join $work model] 0 60 $compare $transistors
}
