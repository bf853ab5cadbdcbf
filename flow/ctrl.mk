# control logic: rtl -> sky130_fd_sc_hd netlist -> kit-cell subcircuit
#   make ctrl         rebuild ip/bielet_ctrl.spice
#   make ctrl-check   rebuild into build/ctrl and compare with the committed file

CTRL_RTL := rtl/bielet_ctrl.sv
CTRL_BUILD := build/ctrl
CTRL_SPICE := ip/bielet_ctrl.spice

.PHONY: ctrl ctrl-check ctrl-netlist

ctrl-netlist:
	mkdir -p $(CTRL_BUILD)
	CTRL_BUILD=$(CTRL_BUILD) yosys -q -l $(CTRL_BUILD)/synth.log -c flow/synth.tcl
	tclsh flow/spice_netlist.tcl $(CTRL_BUILD)/bielet_ctrl.v $(CTRL_BUILD)/bielet_ctrl.spice $(CTRL_RTL)

ctrl: ctrl-netlist
	cp $(CTRL_BUILD)/bielet_ctrl.spice $(CTRL_SPICE)

ctrl-check: ctrl-netlist
	diff -u $(CTRL_SPICE) $(CTRL_BUILD)/bielet_ctrl.spice
	@echo "ctrl-check: $(CTRL_SPICE) matches the netlist rebuilt from $(CTRL_RTL)"
