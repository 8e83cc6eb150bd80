# Wake-up sequencer

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_HD_VERILOG := $(KIT_HD)/verilog/primitives.v $(KIT_HD)/verilog/sky130_fd_sc_hd.v
SEQUENCER_RTL := rtl/wake_sequencer.sv

.PHONY: rtl

all: rtl

rtl: build/rtl/wake_sequencer.vvp build/rtl/wake_sequencer.v build/rtl/wake_sequencer.spice

# Compile the d_cosim image with the kit's functional cell models
build/rtl/wake_sequencer.vvp: rtl/wake_sequencer_cosim.sv $(SEQUENCER_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s wake_sequencer_cosim -o $@ $^ $(KIT_HD_VERILOG)

# Synthesise to kit cells and write the subcircuit
build/rtl/wake_sequencer.json build/rtl/wake_sequencer.v &: flow/wake_sequencer_synth.tcl $(SEQUENCER_RTL)
	@mkdir -p $(@D)
	yosys -q -l build/rtl/synth.log -c flow/wake_sequencer_synth.tcl

build/rtl/wake_sequencer.spice: build/rtl/wake_sequencer.json flow/wake_sequencer_spice.py
	$(PYTHON) flow/wake_sequencer_spice.py $< $(KIT_HD)/spice/sky130_fd_sc_hd.spice $@
