# Full bank sweep, outside CI

.PHONY: sweep

SWEEP_CORNERS ?= tt ss ff

sweep:
	for corner in $(SWEEP_CORNERS); do SIGNOFF_CORNER=$$corner $(PYTHON) benches/sweep.py $$corner build/sweep/$$corner.csv || exit 1; done
