# Sample limits for the datasheet tests: two corners and a few rows.
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "a sample configuration for the datasheet tests"

[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 27
params = { vddd = 1.2 }

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 3.0
temp = 105
params = { vddd = 1.08 }

[[spec]]
name = "settle"
about = "Settling of a 0.5 to 1.7 V step to within 0.24 mV"
figure = "settle.settle_us"
max = 5.0
unit = "us"

[[spec]]
name = "settle_mode_2us"
about = "Settling in the 2 us mode"
figure = "settle.settle_us"
max = 2.0
unit = "us"
at = { fast = 0 }

[[spec]]
name = "settle_mode_1us"
about = "Settling in the 1 us mode"
figure = "settle.settle_us"
max = 1.0
unit = "us"
at = { fast = 1 }

[[spec]]
name = "inl"
about = "INL of a DC sweep from 0.5 to 1.7 V"
figure = "inl.inl_mv"
max = 0.6
unit = "mV"
at = { fast = [0, 1] }

[[spec]]
name = "phase_margin"
about = "Phase margin with 15 pF at -40 C"
figure = "loop.pm_deg"
min = 60
unit = "deg"
at = { cload = ["15p"], temp = [-40], fast = [0, 1] }

[[spec]]
name = "phase_margin_open"
about = "Phase margin with the gate open at -40 C"
figure = "loop.pm_deg"
min = 45
unit = "deg"
at = { gate = 0, temp = [-40], fast = [0, 1] }

[[spec]]
name = "wake_time"
about = "PD low to RDY"
figure = "wake.wake_us"
max = 10
unit = "us"
at = { fast = [0, 1] }

[[spec]]
name = "model_agreement"
about = "Settling time of the model against the transistors"
figure = "model.settle_error_pct"
max = 10
unit = "%"

[[spec]]
name = "sequencer_bench"
about = "Sequencer bench, failed checks"
figure = "sequencer_sim.failures"
max = 0
corners = ["typical"]
reason = "a logic simulation has no process corner"
