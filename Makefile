# islecolpittsvco

VENV := build/venv
PYTHON ?= $(VENV)/bin/python3
export PYTHONPATH := $(CURDIR)

# Put the project's virtual environment first, so that the benches' python3 is its own
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup test signoff clean

all: setup

-include mk/*.mk

# Install the Python packages into a virtual environment
# The distribution's python3 refuses pip install outside one (externally-managed-environment).
setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	/usr/bin/env python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: setup
	$(PYTHON) -m pytest -v tests

signoff: all
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1 ;; esac; done

# Keep the virtual environment, which only setup makes
clean:
	find build -mindepth 1 -maxdepth 1 ! -name venv -exec rm -rf {} + 2>/dev/null || true
