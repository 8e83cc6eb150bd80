# islecolpittsvco

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: all test signoff clean

all:

-include mk/*.mk

test:
	$(PYTHON) -m pytest -v tests

signoff: all
	signoff run signoff/vco.toml

clean:
	rm -rf build
