# clk runs at 8 fs, 16 to 80 kHz: timed at its fastest
set clk_period 12500
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# the processor's logic drives clk, rst_n, en and wake_clr; a kit gate ends the comparator
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set switch_outs [get_ports {p1 p1b p2 p2b ex1 ex1b ex2 ex2b clr clrb ch_in ch_out}]
# 60 fF of wire along the five cores plus the switch gates
set_load 0.1 $switch_outs
set_load 0.02 [get_ports wake]
# switch edges short against the slot
set_max_transition 0.75 $switch_outs

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# asynchronous to clk: rst_n, en and wake_clr clear flops, cmp comes from the analog
# comparator. No clocked budget, no hold; 10 ns bounds the port to every flop, so a
# release lands on all of them in the same slot
set async_ins [get_ports {rst_n en cmp wake_clr}]
set_max_delay -ignore_clock_latency -from $async_ins 10
set_false_path -hold -from $async_ins

# outputs: the switches want their phases within 200 ns of the edge (1.6% of a slot)
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max [expr {$clk_period - 200}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
