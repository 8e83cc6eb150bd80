# islecolpittsvco

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: all test signoff clean

all:

-include mk/*.mk

test:
	$(PYTHON) -m pytest -v tests

signoff: all
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1 ;; esac; done

clean:
	rm -rf build
