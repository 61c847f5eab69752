# Behavioural model and its linearity record

MODEL_VA := model/kadwakebuffer.va
MODEL_OSDI := build/model/kadwakebuffer.osdi

# A CORNER given to make names the corners of the record, and otherwise it runs at these two.
LINEARITY_CORNERS := $(if $(filter command line environment,$(origin CORNER)),$(CORNER),typical slow_hot)
LINEARITY_MODES := 0 1

.PHONY: model linearity cards cards-check example

model: $(MODEL_OSDI)

$(MODEL_OSDI): $(MODEL_VA)
	mkdir -p $(dir $@)
	openvaf $< -o $@

# The example deck's test runs the compiled model.
test: $(MODEL_OSDI)

# The cards are the ones that the model bench fitted in the last sign-off run, at every corner in both
# modes. CARDS_RUN names another run folder, such as that of signoff sim.
CARDS_RUN ?= build/signoff/kadwakebuffer

cards: | $(READY)
	$(PYTHON) scripts/model_cards.py write --run $(CARDS_RUN)

cards-check: | $(READY)
	$(PYTHON) scripts/model_cards.py check --run $(CARDS_RUN)

# the example deck as it stands, and its settling time
example: $(MODEL_OSDI) | $(READY)
	mkdir -p build/example
	cd build/example && ngspice -b $(CURDIR)/model/example.sp > example.log
	$(PYTHON) scripts/measure.py settle build/example/example.txt

# Each corner and mode is fitted by the model bench first, in folders of its own, so the records run
# side by side, one ngspice thread each; a failed one is recorded and the others go on.
# LINEARITY_FITS names a sign-off run whose model bench has fitted them already, as in CI.
LINEARITY_FITS ?=

linearity: $(MODEL_OSDI) $(LAYOUT_GDS) | $(READY)
	@status=0; pids=""; \
	for corner in $(LINEARITY_CORNERS); do \
		for fast in $(LINEARITY_MODES); do \
			$(PYTHON) scripts/linearity.py $$corner --fast $$fast $(if $(LINEARITY_FITS),--fits $(LINEARITY_FITS)) & pids="$$pids $$!"; \
		done; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	exit $$status
