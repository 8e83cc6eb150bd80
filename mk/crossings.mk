# Crossing runs, outside CI

CROSSING_CONFIG := benches/crossings.toml
CROSSING_CORNERS := ss_hot,ff_cold,ff_low_supply,ss_low_passives,ff_high_passives,ss_low_bias,ff_high_bias
CROSSING_BENCHES := swing tank core_tank tune power wake
CROSSING_JOBS ?= 3

.PHONY: crossings crossings-table spur-mismatch tank-mismatch

# Run each bench once at each crossing, then tabulate every figure
crossings: all
	@mkdir -p build/crossings
	bash -o pipefail -c 'signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j $(CROSSING_JOBS) --out build/crossings/sim 2>&1 | tee build/crossings/sim.log'; \
	status=$$?; $(MAKE) --no-print-directory crossings-table || status=1; exit $$status

crossings-table:
	$(PYTHON) benches/crossings.py build/crossings/sim.log build/crossings/figures.md --benches "$(CROSSING_BENCHES)" --corners $(CROSSING_CORNERS)

# Run the spur bench with 8 mismatch samples at ss
spur-mismatch: all
	@mkdir -p build/crossings
	bash -o pipefail -c 'signoff sim $(CROSSING_CONFIG) spur --corner ss --samples 8 -j $(CROSSING_JOBS) --out build/crossings/spur_mismatch 2>&1 | tee build/crossings/spur_mismatch.log'

# Run the tank bench's mismatch rows, 8 samples at ss and at ff
tank-mismatch: all
	@mkdir -p build/crossings
	bash -o pipefail -c 'signoff sim signoff/vco.toml tank --corner ss,ff --samples 8 -j $(CROSSING_JOBS) --out build/crossings/mismatch_tank 2>&1 | tee build/crossings/mismatch_tank.log'
