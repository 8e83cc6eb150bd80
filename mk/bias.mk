# Bias block layout

.PHONY: layout-bias picture-bias

all: build/layout/bias.spice

layout: layout-bias

layout-bias:
	$(PYTHON) layout/bias.py

build/layout/bias.gds: layout/bias.py layout/drawing.py
	$(PYTHON) layout/bias.py

# Extracted bias block with its parallel fingers merged, for the benches
build/extracted/bias.spice: build/layout/bias.gds cells/bias.sp
	signoff extract -D merged= signoff/bias.toml bias

build/layout/bias.spice: build/extracted/bias.spice layout/merge_units.py
	$(PYTHON) layout/merge_units.py --require transistor $< $@

# Picture of the bias block for the documents
PYTHON_EXE ?= python3

picture: picture-bias

picture-bias: build/layout/bias.gds
	$(PYTHON_EXE) layout/picture.py build/layout/bias.gds doc/bias.png
