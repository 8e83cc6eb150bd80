# Sequencer through the OpenROAD flow

FLOW_SOURCES := flow/openroad.sh flow/wake_sequencer.mk flow/wake_sequencer.sdc flow/wake_sequencer_final.tcl \
	flow/wake_sequencer_report.tcl flow/wake_sequencer_figures.py flow/wake_sequencer_spice.py rtl/wake_sequencer.sv

.PHONY: flow

all: build/flow/wake_sequencer.spice

flow:
	bash flow/openroad.sh build/flow

# Route the sequencer and write its netlist for the macro
build/flow/wake_sequencer.spice: $(FLOW_SOURCES)
	bash flow/openroad.sh build/flow
