# Block layouts

.PHONY: layout layout-core

all: build/layout/vco_core.gds

# Draw every block, each block's make file adding its own target
layout: layout-core

layout-core:
	$(PYTHON) layout/vco_core.py

build/layout/vco_core.gds: layout/vco_core.py layout/drawing.py
	$(PYTHON) layout/vco_core.py

# Extracted core with its parallel units merged, for the benches
.PHONY: merged

all: build/layout/vco_core.spice

merged: build/layout/vco_core.spice

build/extracted/vco_core.spice: build/layout/vco_core.gds cells/vco_core.sp cells/colpitts_pair.sp cells/varactor_bank.sp
	signoff extract -D merged= signoff/vco_core.toml vco_core

build/layout/vco_core.spice: build/extracted/vco_core.spice layout/merge_units.py
	$(PYTHON) layout/merge_units.py $< $@

# Drawn blocks beside the core, one script each
BLOCKS := tail_mirror bias output_buffer


all: $(BLOCKS:%=build/layout/%.spice)

# Keep each block's drawing and extraction, which the rules below only chain through
.SECONDARY: $(BLOCKS:%=build/layout/%.gds) $(BLOCKS:%=build/extracted/%.spice)

layout: $(BLOCKS:%=layout-%)

layout-%:
	$(PYTHON) layout/$*.py

build/layout/%.gds: layout/%.py layout/drawing.py
	$(PYTHON) layout/$*.py

# Extract a block, then fold its parallel fingers and series strips for the benches
build/extracted/%.spice: build/layout/%.gds cells/%.sp
	signoff extract -D merged= signoff/$*.toml $*

build/layout/%.spice: build/extracted/%.spice layout/merge_units.py
	$(PYTHON) layout/merge_units.py --require transistor $< $@

# Pictures of the blocks for the documents
.PHONY: picture

PYTHON_EXE ?= python3

picture: build/layout/vco_core.gds $(BLOCKS:%=picture-%)
	$(PYTHON_EXE) layout/picture.py build/layout/vco_core.gds doc/vco_core.png

picture-%: build/layout/%.gds
	$(PYTHON_EXE) layout/picture.py $< doc/$*.png

# Simulation copy of the merged core with the varactors' mismatch scaled by vm
# Use it for mismatch runs only, because LVS reads vm as a size.
.PHONY: core-vm

core-vm: build/layout/vco_core_vm.spice

build/layout/vco_core_vm.spice: build/layout/vco_core.spice layout/varactor_scale.py
	$(PYTHON) layout/varactor_scale.py $< $@
