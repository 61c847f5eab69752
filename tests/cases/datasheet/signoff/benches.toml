# Sample benches for the datasheet tests, shared by the extracted and the schematic configurations.
[[bench]]
name = "settle"
deck = "benches/settle.sp"

[[bench]]
name = "inl"
deck = "benches/inl.sp"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "wake"
deck = "benches/wake.sp"

[[bench]]
name = "supply"
deck = "benches/supply.sp"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"

[[bench]]
name = "model"
command = "scripts/model_bench.sh"
cell = "core"

[[bench]]
name = "sequencer_sim"
command = "scripts/sequencer_sim.sh"
no_corners = "a logic simulation has no process corner"
