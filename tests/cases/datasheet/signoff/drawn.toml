# The sample with every cell drawn, as once the gate and the shifters have their layouts.
include = ["signoff/limits.toml", "signoff/benches.toml"]

[library]
cells = ["core", "tgate", "lvlshift"]
schematic = "circuits/{cell}.spice"

[[cell]]
name = "core"
layout = "build/layout/core.gds"
parasitics = "c"

[[cell]]
name = "tgate"
layout = "build/layout/tgate.gds"
parasitics = "c"

[[cell]]
name = "lvlshift"
layout = "build/layout/lvlshift.gds"
parasitics = "c"

[[spec]]
name = "systematic_offset"
about = "Offset at 1.1 V with no mismatch"
figure = "inl.offset_mid_mv"
min = -1.0
max = 1.0
unit = "mV"

[[spec]]
name = "sleep_step"
about = "Step left on the held load by sleep entry (our own row)"
figure = "supply.sleep_step_mv"
min = -0.24
max = 0.24
unit = "mV"
at = { level = [0.5, 1.7], fast = [0, 1] }
