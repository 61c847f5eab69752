# kadwakebuffer make targets

CORNER ?= typical
CONFIG := signoff/kadwakebuffer.toml
BENCHES := settle inl loop offset supply noise wake lvlshift psrr model

VENV := build/venv
PYTHON := $(VENV)/bin/python
READY := $(VENV)/.ready
CHECK := build/size/check

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all size size-check sim wake layout crossings test signoff clean

all: rtl size-check layout model

include mk/sequencer.mk
include mk/layout_checks.mk
include mk/flow.mk
include mk/datasheet.mk
include mk/model.mk

# Python packages live in a venv of the checkout, so a fresh machine and an empty HOME need nothing else.
$(READY): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

size: $(READY)
	$(PYTHON) scripts/ekv_fit.py
	$(PYTHON) scripts/size.py

# the committed sizing, made again in build/ for the sign-off's rebuilt check
size-check: $(READY)
	$(PYTHON) scripts/ekv_fit.py --out $(CHECK)/ekv_fit.json
	$(PYTHON) scripts/size.py --fit $(CHECK)/ekv_fit.json --out $(CHECK)

sim: $(READY) rtl layout model
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# Magic exits 0 even when the script stops on an error, so its log is searched.
layout: $(LAYOUT_GDS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p $(dir $@)
	rm -f $@
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		$(CURDIR)/$< $(CURDIR)/$@ > $*.log 2>&1 < /dev/null
	! grep -q 'Error parsing' $(dir $@)$*.log
	test -s $@

wake: $(READY) rtl layout
	signoff sim $(CONFIG) wake --corner $(CORNER)

# once-only runs at the crossings of the specification's ranges, outside CI
crossings: $(READY) rtl layout
	$(PYTHON) scripts/crossings.py

test: $(READY) rtl
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
