# Drawn blocks and the checks of our own on them

LAYOUT_CELLS := core tgate lvlshift
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)
LAYOUT_PNG := $(LAYOUT_CELLS:%=doc/%_layout.png)
CORE_GDS := build/layout/core.gds

.PHONY: latchup layout-png

# Every block is measured, and one that fails does not stop the others.
latchup: $(LAYOUT_GDS) | $(READY)
	@status=0; for cell in $(LAYOUT_CELLS); do \
		echo "$$cell:"; \
		$(PYTHON) scripts/latchup.py build/layout/$$cell.gds --top $$cell || status=1; \
	done; exit $$status

layout-png: $(LAYOUT_PNG)

# The gate and the shifter are small, so their pictures are narrower than the core's.
PNG_WIDTH = $(if $(filter core,$*),800,480)

doc/%_layout.png: build/layout/%.gds | $(READY)
	$(PYTHON) scripts/layout_png.py $< $@ --top $* --width $(PNG_WIDTH)
