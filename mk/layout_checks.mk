# Checks of our own on the drawn core

CORE_GDS := build/layout/core.gds
CORE_PNG := doc/core_layout.png

.PHONY: latchup layout-png

latchup: $(CORE_GDS) | $(READY)
	$(PYTHON) scripts/latchup.py $(CORE_GDS)

layout-png: $(CORE_PNG)

$(CORE_PNG): $(CORE_GDS) | $(READY)
	$(PYTHON) scripts/layout_png.py $(CORE_GDS) $@
