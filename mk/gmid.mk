# gm/ID tables

GMID_CORNERS := tt ss ff
GMID_DEVICES := sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt
GMID_TABLES := $(foreach corner,$(GMID_CORNERS),$(foreach device,$(GMID_DEVICES),build/gmid/$(corner)/$(device).csv))

.PHONY: gmid sizes

all: $(GMID_TABLES)

gmid:
	$(PYTHON) -m colpitts.gmid

# Build one table, named by its corner folder and device
build/gmid/%.csv: colpitts/gmid.py
	$(PYTHON) -m colpitts.gmid --corner $(firstword $(subst /, ,$*)) --device $(notdir $*)

# Size the devices from the tables
sizes: $(GMID_TABLES)
	$(PYTHON) -m colpitts.sizing
