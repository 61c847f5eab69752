# wake_sequencer at 50 MHz
current_design wake_sequencer

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# ports, driven and loaded by kit cells
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The counts come from the controller's registers on the same clock, and RDY goes back to it.
set_input_delay -clock clk -max 8.0 [get_ports {wait_bias[*] wait_gate[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {wait_bias[*] wait_gate[*]}]
set_output_delay -clock clk -max 8.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# PD and RST_N are asynchronous clears whose release passes the two-flop synchroniser,
# and FAST enters a synchroniser of its own. They keep a bound on their delay to every
# clear pin or first flop, and no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {pd rst_n fast}]
set_false_path -hold -from [get_ports {pd rst_n fast}]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
