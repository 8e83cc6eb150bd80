# Datasheet curves, from recorded runs

# Name the commit of each recorded run, which its curve prints under itself
SWEEP_COMMIT ?= $(error set SWEEP_COMMIT to the commit of the make sweep run)
MODEL_COMMIT ?= $(error set MODEL_COMMIT to the commit of the sign-off run)
WAKE_COMMIT ?= $(error set WAKE_COMMIT to the commit of the make wake-long run)
MODEL_RUNS ?= build/signoff/vco/spec/model
PUSH_RUNS ?= build/signoff/vco/spec/push
WAKE_RAW ?= build/signoff/wake_long_tt.sim.wake/spec/wake/tt/wake_long.raw

.PHONY: curves curve-tuning curve-noise curve-wake curve-ripple

curves: curve-tuning curve-noise curve-wake curve-ripple

curve-tuning:
	$(PYTHON) benches/curves.py tuning build/sweep/tt doc/tuning_tt.png --source "make sweep at tt, extracted core, commit $(SWEEP_COMMIT)"

curve-noise:
	$(PYTHON) benches/curves.py noise $(MODEL_RUNS) doc/phase_noise.png --source "model bench of signoff run signoff/vco.toml, commit $(MODEL_COMMIT)"

curve-wake:
	$(PYTHON) benches/curves.py wake $(WAKE_RAW) doc/wake_tt.png --source "make wake-long at tt, 20 us, sequencer in d_cosim, extracted core, commit $(WAKE_COMMIT)"

curve-ripple:
	$(PYTHON) benches/curves.py ripple $(PUSH_RUNS) doc/ripple.png --source "push bench of signoff run signoff/vco.toml, commit $(MODEL_COMMIT)"
