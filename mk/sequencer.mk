# Wake-up sequencer, its d_cosim build and its testbench

SEQUENCER_RTL := rtl/wake_sequencer.sv
SEQUENCER_COSIM := build/wake_sequencer_cosim.vvp

.PHONY: rtl sequencer-sim

rtl: $(SEQUENCER_COSIM)

# d_cosim loads the compiled design through Icarus's libvvp, with the sequencer as its only root.
$(SEQUENCER_COSIM): $(SEQUENCER_RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s wake_sequencer -o $@ $^

sequencer-sim:
	scripts/sequencer_sim.sh
