# Long wake run, outside CI

WAKE_LONG_CORNER ?= tt
WAKE_LONG_STOP ?= 20u

.PHONY: wake-long

wake-long: rtl
	$(PYTHON) benches/wake_long.py run --corner $(WAKE_LONG_CORNER) --stop $(WAKE_LONG_STOP)
