# kadwakebuffer make targets

CORNER ?= typical
CONFIG := signoff/kadwakebuffer.toml
BENCHES := settle inl loop offset supply noise wake
PYTHON ?= python3

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all size sim wake test clean

all: rtl

include mk/sequencer.mk

size:
	$(PYTHON) scripts/ekv_fit.py
	$(PYTHON) scripts/size.py

sim: rtl
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

wake: rtl
	signoff sim $(CONFIG) wake --corner $(CORNER)

test: rtl
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
