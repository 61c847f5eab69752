# Datasheet from the last sign-off, with the benches that have no row

DATASHEET_RUNS := build/datasheet
DATASHEET_CORNERS := typical,slow,slow_hot,fast_hot,skewed_cold
DATASHEET_JOBS ?= 2
DATASHEET_SIM := signoff sim $(CONFIG) psrr supply --corner $(DATASHEET_CORNERS) --out $(DATASHEET_RUNS)

.PHONY: datasheet

# The supply bench runs again here because the sign-off runs it only at the corners of its rows.
datasheet: $(READY) $(CORE_GDS)
	$(DATASHEET_SIM) -j $(DATASHEET_JOBS)
	$(PYTHON) scripts/datasheet.py --bench-runs $(DATASHEET_RUNS) --bench-command "$(DATASHEET_SIM)"
