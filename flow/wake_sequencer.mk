# Wake sequencer design for the stock flow

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wake_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/wake_sequencer.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/wake_sequencer.sdc

# Repair at both ends of the process
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Place about fifty cells in a die that the stock grid's straps still cross
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# Keep the written state codes, so that an unused code returns to OFF
export SYNTH_ARGS = -nofsm

# Write the final netlist with its supplies and physical cells for the macro
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/wake_sequencer_final.tcl
