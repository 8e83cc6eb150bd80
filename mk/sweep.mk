# Full bank sweep, outside CI

.PHONY: sweep

SWEEP_CORNER ?= tt
SWEEP_JOBS ?= 4

# Run each bank code as its own run, so that the codes share the cores
sweep: all
	@mkdir -p build/sweep
	bash -o pipefail -c 'signoff sim benches/datasheet.toml sweep --corner $(SWEEP_CORNER) --at code=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15 -j $(SWEEP_JOBS) --out build/sweep/$(SWEEP_CORNER) 2>&1 | tee build/sweep/$(SWEEP_CORNER).log'
