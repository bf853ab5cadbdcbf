# yosys -c flow/synth.tcl, from the project's root
# the netlist goes to $CTRL_BUILD (default build/ctrl)/bielet_ctrl.v
yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/ctrl
if {[info exists ::env(CTRL_BUILD)]} { set out $::env(CTRL_BUILD) }
file mkdir $out

# extra supply pins, probes and delay lines: keep them out
set avoid {}
foreach pattern {*lpflow* *probe* *dlygate* *dlymetal* *clkdlybuf* *clkinvlp*} {
    lappend avoid -dont_use $pattern
}

read_liberty -lib $lib
read_slang rtl/bielet_ctrl.sv
hierarchy -check -top bielet_ctrl
synth -flatten -top bielet_ctrl
dfflibmap -liberty $lib {*}$avoid
# clk may arrive with 50 ns edges, far past the flops' 1.5 ns limit: two buffers in a row
# sharpen it, and the second, which drives every flop's clock pin, is a clkbuf_4 (a clkbuf_1
# there gave a 0.87 ns edge at ss_cold, and the mask counter took a D 3 ns after it)
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/w:CLK
clkbufmap -buf sky130_fd_sc_hd__clkbuf_1 X:A
clkbufmap -buf sky130_fd_sc_hd__clkbuf_4 X:A
opt
abc -liberty $lib {*}$avoid
opt_clean
# each output line from a buffer of its own: the switch gates and wires of five cores hang
# on these lines, and a flop output that also feeds the next-state logic must not carry them
iopadmap -outpad sky130_fd_sc_hd__buf_4 A:X -bits
check -assert -noinit
tee -o $out/stat.txt stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out/bielet_ctrl.v
