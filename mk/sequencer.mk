# Wake-up sequencer, its d_cosim build and its testbench

SEQUENCER_RTL := rtl/wake_sequencer.sv
SEQUENCER_COSIM := build/wake_sequencer_cosim.vvp

.PHONY: rtl sequencer-sim

rtl: $(SEQUENCER_COSIM)

# d_cosim loads the compiled design through Icarus's libvvp, so the wrapper must be the only root.
$(SEQUENCER_COSIM): tb/wake_sequencer_cosim.sv $(SEQUENCER_RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -s wake_sequencer_cosim -o $@ $^

sequencer-sim:
	scripts/sequencer_sim.sh
