# signoff command bench: block benches and the model only, no full-IP run

source [file join [file dirname [file normalize [info script]]] model.tcl]

meas::main model_blocks {
    lassign [model::environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}] header netlist work
    lassign [model::run_blocks $model::blocks $work $header $netlist \
        [file dirname $model::here]] logs ratios
    # ir10k's pulse phase is 0
    model::blocks_report $logs $ratios [file join $work model] 0 60
}
