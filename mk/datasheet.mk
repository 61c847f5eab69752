# Datasheet from the last sign-off, with the benches that have no row

DATASHEET_RUNS := build/datasheet
DATASHEET_CORNERS := typical,slow,slow_hot,fast_hot,skewed_cold
DATASHEET_JOBS ?= 2
DATASHEET_SIM := signoff sim $(CONFIG) psrr --corner $(DATASHEET_CORNERS) --at fast=0,1 --out $(DATASHEET_RUNS)

.PHONY: datasheet

# The supply rejection has no row, so the sign-off leaves it out, and we run it here in both modes.
datasheet: $(READY) $(LAYOUT_GDS)
	$(DATASHEET_SIM) -j $(DATASHEET_JOBS)
	$(PYTHON) scripts/datasheet.py --bench-runs $(DATASHEET_RUNS) --bench-command "$(DATASHEET_SIM)"
