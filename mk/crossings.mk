# Crossing runs, outside CI

CROSSING_CONFIG := benches/crossings.toml
CROSSING_CORNERS := ss_hot,ff_cold,ff_low_supply,ss_low_passives,ff_high_passives,ss_low_bias,ff_high_bias
CROSSING_BENCHES := swing tank core_tank tune power wake
CROSSING_JOBS ?= 6
comma := ,

.PHONY: crossings crossings-table spur-mismatch tank-mismatch divider-swing bias-range push-split push-ripple \
	mismatch-scaled ripple-transients ripple-passives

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

# Drive the divider input model alone at the sign-off corners and the crossings
divider-swing:
	bash -o pipefail -c '$(PYTHON) benches/divider_swing.py tt ss ff $(subst $(comma), ,$(CROSSING_CORNERS)) 2>&1 | tee build/crossings/divider_swing.log'

# Run power at typical and phase noise at ss with the bench current 20% off
bias-range: all
	@mkdir -p build/crossings
	bash -o pipefail -c 'signoff sim $(CROSSING_CONFIG) power --corner tt --at ibias_scale=0.8,1,1.2 -j 1 --out build/crossings/power_tt 2>&1 | tee build/crossings/power_tt.log'
	bash -o pipefail -c 'signoff sim $(CROSSING_CONFIG) noise --corner ss --at ibias_scale=0.8 -j 1 --out build/crossings/noise_low_bias 2>&1 | tee build/crossings/noise_low_bias.log'

# Split the pushing by group of blocks at the sign-off corners
push-split: all
	@mkdir -p build/crossings
	bash -o pipefail -c 'signoff sim $(CROSSING_CONFIG) push_split --corner tt,ss,ff -j 3 --out build/crossings/push_split 2>&1 | tee build/crossings/push_split.log'

# Split the pushing at 16 MHz by supply at the sign-off corners
push-ripple: all
	@mkdir -p build/crossings
	bash -o pipefail -c 'signoff sim $(CROSSING_CONFIG) push_ripple --corner tt,ss,ff -j 3 --out build/crossings/push_ripple 2>&1 | tee build/crossings/push_ripple.log'

# Run the spur and loop-gain benches with 8 samples of the varactors' scaled mismatch at ss and ff
mismatch-scaled: all build/layout/vco_core_vm.spice
	@mkdir -p build/crossings
	bash -o pipefail -c 'signoff sim $(CROSSING_CONFIG) spur_scaled tank_scaled --corner ss,ff --samples 8 -j $(CROSSING_JOBS) --out build/crossings/mismatch_scaled 2>&1 | tee build/crossings/mismatch_scaled.log'

# Check the ripple sweep with transients at 1 and 16 MHz, with 1 and 10 kohm on vtune, at the sign-off corners
ripple-transients: all
	@mkdir -p build/crossings
	bash -o pipefail -c 'signoff sim $(CROSSING_CONFIG) push_transient --corner tt,ss,ff -j 3 --out build/crossings/ripple_transients 2>&1 | tee build/crossings/ripple_transients.log'

# Run the spur and the ripple sweep where the passives fall against the transistors
ripple-passives: all
	@mkdir -p build/crossings
	bash -o pipefail -c 'signoff sim $(CROSSING_CONFIG) spur push --corner ss_low_passives,ff_high_passives --samples 0 -j 4 --out build/crossings/ripple_passives 2>&1 | tee build/crossings/ripple_passives.log'
