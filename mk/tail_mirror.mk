# Tail mirror layout

.PHONY: layout-tail-mirror picture-tail-mirror

all: build/layout/tail_mirror.spice

layout: layout-tail-mirror

layout-tail-mirror:
	$(PYTHON) layout/tail_mirror.py

build/layout/tail_mirror.gds: layout/tail_mirror.py layout/drawing.py
	$(PYTHON) layout/tail_mirror.py

# Extracted tail mirror with its parallel fingers merged, for the bench
build/extracted/tail_mirror.spice: build/layout/tail_mirror.gds cells/tail_mirror.sp
	signoff extract -D merged= signoff/tail_mirror.toml tail_mirror

build/layout/tail_mirror.spice: build/extracted/tail_mirror.spice layout/merge_units.py
	$(PYTHON) layout/merge_units.py --require transistor $< $@

# Picture of the tail mirror for the documents
PYTHON_EXE ?= python3

picture: picture-tail-mirror

picture-tail-mirror: build/layout/tail_mirror.gds
	$(PYTHON_EXE) layout/picture.py build/layout/tail_mirror.gds doc/tail_mirror.png
