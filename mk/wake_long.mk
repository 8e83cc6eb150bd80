# Long wake run, outside CI

WAKE_LONG_CORNER ?= tt
WAKE_LONG_STOP ?= 20u

.PHONY: wake-long

wake-long: rtl
	$(PYTHON) benches/wake_long.py run --corner $(WAKE_LONG_CORNER) --stop $(WAKE_LONG_STOP)

# Wake runs of the macro with its kit-cell sequencer, outside CI
# Run them with make -j3 wake-cells, one corner a core. Each takes hours, because the kit cells make every time step costlier.
WAKE_CELLS_CORNERS := tt ss ff

.PHONY: wake-cells $(addprefix wake-cells-,$(WAKE_CELLS_CORNERS))

wake-cells: $(addprefix wake-cells-,$(WAKE_CELLS_CORNERS))

$(addprefix wake-cells-,$(WAKE_CELLS_CORNERS)): wake-cells-%: build/flow/wake_sequencer.spice
	$(PYTHON) benches/wake_long.py run --corner $* --stop 3.75u --sequencer cells
