# gm/ID tables

.PHONY: gmid

gmid:
	$(PYTHON) -m colpitts.gmid
