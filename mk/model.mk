# Behavioural model and its linearity record

MODEL_VA := model/kadwakebuffer.va
MODEL_OSDI := build/model/kadwakebuffer.osdi

# A CORNER given to make names the corners of the record, and otherwise it runs at these two.
LINEARITY_CORNERS := $(if $(filter command line environment,$(origin CORNER)),$(CORNER),typical slow_hot)

.PHONY: model linearity

model: $(MODEL_OSDI)

$(MODEL_OSDI): $(MODEL_VA)
	mkdir -p $(dir $@)
	openvaf $< -o $@

# Each corner is fitted by the model bench first, and a failed corner is recorded before the next one runs.
linearity: $(MODEL_OSDI) $(CORE_GDS) | $(READY)
	@status=0; \
	for corner in $(LINEARITY_CORNERS); do \
		$(PYTHON) scripts/linearity.py $$corner || status=1; \
	done; \
	exit $$status
