# Sequencer supply current in READY, outside CI

SEQUENCER_CURRENT_CORNER ?= tt

# Add LABEL=NETLIST pairs to compare other routed netlists, such as one from an earlier commit
SEQUENCER_CURRENT_NETLISTS ?= routed=build/flow/wake_sequencer.spice

.PHONY: sequencer-current

sequencer-current: build/flow/wake_sequencer.spice
	$(PYTHON) benches/sequencer_current.py $(SEQUENCER_CURRENT_NETLISTS) --corner $(SEQUENCER_CURRENT_CORNER)
