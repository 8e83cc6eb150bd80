# Core layout

.PHONY: layout

all: build/layout/vco_core.gds

layout:
	$(PYTHON) layout/vco_core.py

build/layout/vco_core.gds: layout/vco_core.py
	$(PYTHON) layout/vco_core.py
