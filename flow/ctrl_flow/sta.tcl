# openroad -exit flow/ctrl_flow/sta.tcl, one corner a session:
# CTRL_LIB, CTRL_RESULTS (the flow's results), CTRL_SDC, CTRL_REPORT
read_liberty $::env(CTRL_LIB)
read_db $::env(CTRL_RESULTS)/6_final.odb
set ::clock_tree_built 1
source $::env(CTRL_SDC)
# the flow's extraction, one rc corner for both
read_spef $::env(CTRL_RESULTS)/6_final.spef
# 5% derate, whatever the sdc holds
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
set paths {-group_path_count 1000 -endpoint_path_count 1 -digits 4 -fields {slew cap}}
report_checks -path_delay max {*}$paths > $::env(CTRL_REPORT)
report_checks -path_delay min {*}$paths >> $::env(CTRL_REPORT)
