# Core layout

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

# Picture of the core for the documents
.PHONY: picture

PYTHON_EXE ?= python3

picture: build/layout/vco_core.gds
	$(PYTHON_EXE) layout/picture.py build/layout/vco_core.gds doc/vco_core.png

# Simulation copy of the merged core with the varactors' mismatch scaled by vm
# Use it for mismatch runs only, because LVS reads vm as a size.
.PHONY: core-vm

core-vm: build/layout/vco_core_vm.spice

build/layout/vco_core_vm.spice: build/layout/vco_core.spice layout/varactor_scale.py
	$(PYTHON) layout/varactor_scale.py $< $@
