# Output buffer layout

.PHONY: layout-output-buffer merged-output-buffer picture-output-buffer

all: build/layout/output_buffer.spice

layout: layout-output-buffer

layout-output-buffer:
	$(PYTHON) layout/output_buffer.py

build/layout/output_buffer.gds: layout/output_buffer.py layout/drawing.py
	$(PYTHON) layout/output_buffer.py

# Extracted buffer for the benches
merged-output-buffer: build/layout/output_buffer.spice

build/extracted/output_buffer.spice: build/layout/output_buffer.gds cells/output_buffer.sp
	signoff extract -D merged= signoff/output_buffer.toml output_buffer

build/layout/output_buffer.spice: build/extracted/output_buffer.spice layout/merge_units.py
	$(PYTHON) layout/merge_units.py --require transistor $< $@

# Picture of the buffer for the documents
picture: picture-output-buffer

picture-output-buffer: build/layout/output_buffer.gds
	$(PYTHON_EXE) layout/picture.py build/layout/output_buffer.gds doc/output_buffer.png
