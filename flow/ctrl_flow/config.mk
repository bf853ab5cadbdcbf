# make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<abs>/flow/ctrl_flow/config.mk, run by flow/ctrl_flow.tcl
CTRL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CTRL_ROOT := $(abspath $(CTRL_FLOW_DIR)/../..)
CTRL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = bielet_ctrl
export DESIGN_NICKNAME = bielet_ctrl
export PLATFORM = sky130hd

# the rtl as it stands in the tree
export VERILOG_FILES = $(CTRL_ROOT)/rtl/bielet_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CTRL_FLOW_DIR)/ctrl.sdc
# SDC_FILE is unset after cts
export CTRL_SDC = $(CTRL_FLOW_DIR)/ctrl.sdc
# 12.5 us; the sdc's period is a variable
export ABC_CLOCK_PERIOD_IN_PS = 12500000

# run folder
export WORK_HOME ?= $(CTRL_ROOT)/build/ctrl_flow

# the ip's range is 0 to 70 C, 1.62 to 1.98 V: the nearest views outside it
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# tree built, then the sdc again and repair (post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_FLOW_DIR)/post_cts.tcl

# the die follows the rtl (a synchroniser and a mask counter are coming)
export CORE_UTILIZATION = 30
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.45

# the tie cell's padding, in every stage that legalises
export PRE_DETAIL_PLACE_TCL = $(CTRL_FLOW_DIR)/pad_tie.tcl
export PRE_CTS_TCL = $(CTRL_FLOW_DIR)/pad_tie.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CTRL_FLOW_DIR)/pad_tie.tcl

# switch lines: 0.1 pF in 0.75 ns at slow. buf_2 gives 0.77 ns there, and repair_design
# leaves it (doc/failures.md)
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

export NUM_CORES = 2
