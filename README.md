# kadwakebuffer

kadwakebuffer is a power-gated ADC input buffer for a 3.3 V microcontroller on IHP SG13G2. A
PMOS-input folded-cascode OTA in sg13_hv devices runs as a unity-gain follower and drives the
15 pF sampling array of a SAR converter through a transmission gate. It settles a 0.5 to 1.7 V
step to 0.24 mV (0.02%) within 5 us, sleeps between conversions, and is woken by a small
SystemVerilog sequencer that enables the bias, closes the gate and raises RDY.

```
 IBIAS 5 uA --> bias --VBP VBPC VBNC VBN--> ota --OUTA--+-- tgate -- VOUT --> 15 pF array
                 ^ en                  VIN --> +        |    ^ gate
                 |                     OUTA -> -   2 pF =    |
             lvlshift <-- BIAS_EN                         lvlshift <-- GATE_EN
                        wake_sequencer (1.2 V) --> RDY
                        ^ CLK RST_N PD WAIT_BIAS WAIT_GATE
```

The OTA is sized by EKV interpolation from inversion-coefficient targets: `make size` fits n,
Kp and Vth of the kit's hv devices to ngspice sweeps at every corner and writes the sizes and a
headroom table of every stacked device (`sizing/`). The netlists under `circuits/` are written
by hand and carry those sizes.

The core (the OTA, its 2 pF MIM and the bias generator) is drawn by one short Magic script,
`layout/core.tcl`, from the kit's own device generators. Each device group is a row of unit
devices in its own tie ring, with its nets on Metal3 tracks above it and every net that leaves
the row on a Metal4 spine in the channel at the left. The input pair is a two-row common
centroid with a dummy at each row end, in an N-well of its own tied to the tail. The sinks and
the mirror are interdigitated with end dummies, and the 2 pF is four 18.25 um MIM units.

![core layout](doc/core_layout.png)

## Results

Figures from `.ci/run` in a clean clone, which ran `signoff run signoff/kadwakebuffer.toml` and
`signoff run signoff/core.toml` at the five corners of the specification (typical, slow,
slow_hot, fast_hot, skewed_cold). The worst corner is named. The netlist column says what was
simulated, and it is taken from the configuration: "extracted" is the core extracted from its
layout (Magic, capacitance only) with the output gate, the level shifters and the top-level
routes as schematics with estimated wire loads. The sign-off's own table says "on the schematic"
for those rows, because some of their cells have no layout.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Settling to 0.24 mV, 0.5 to 1.7 V into 15 pF | at most 5 us | 1.72 us typical, 2.00 us | slow_hot | extracted |
| INL, 0.5 to 1.7 V | at most 0.6 mV | 0.011 mV | fast_hot | extracted |
| Phase margin, 10 and 15 pF, -40 and 105 C | at least 60 deg | 89.7 deg | fast_hot, 10 pF, -40 C | extracted |
| Phase margin, gate open, -40 and 105 C | at least 45 deg | 76.8 deg | fast_hot, -40 C | extracted |
| Phase margin of the core alone, gate open | at least 45 deg | 76.2 deg | fast_hot, -40 C | extracted core |
| Input offset sigma, 30 fixed-seed samples | at most 2.5 mV | 1.65 mV | typical | extracted |
| Systematic offset at 1.1 V (our own row) | at most 1 mV | 0.50 mV | fast_hot | extracted |
| Wake-up, PD low to RDY | at most 10 us | 6.25 us | skewed_cold | extracted |
| Load error at RDY | at most 1 mV | 0.0001 mV | slow_hot | extracted |
| Supply current, active | at most 100 uA | 64.8 uA | typical | extracted |
| Supply current, power-down, reference off | at most 100 nA | 4.3 nA | fast_hot | extracted |
| Open-loop gain (stretch) | at least 80 dB | 80.7 dB | slow | extracted |
| Output noise 1 Hz to 1 MHz, .noise estimate (stretch) | at most 40 uV | 32.2 uV | typical | extracted |
| Model settling against the transistors | at most 10 % | 0.99 % | skewed_cold | model |
| Model slew current (our own row) | 15 to 25 uA | 20.1 to 20.8 uA | slow_hot, fast_hot | model |
| Sequencer bench, failed checks | 0 | 0 | Icarus | logic |
| Sequencer unknown outputs after reset | 0 | 0 | Icarus | logic |
| Sequencer setup slack, slow and fast Liberty, 5% derate | at least 0 ns | 8.61 ns | slow | routed |
| Sequencer hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.124 ns | fast | routed |
| Router violations | 0 | 0 | | routed |

The core itself ends SIGNOFF PASS: no DRC error in the kit's deck, an LVS match (40 devices,
9 ports), 1264 fF of extracted wiring and 49369 um2. Our own latch-up measurement (`make
latchup`) puts every part of every N+ area within 5.5 um of a substrate tie. The buffer's
configuration ends SIGNOFF OPEN. Its open items are listed in `signoff/pending`: the
programmable settling mode is not built, the cascode fault is not caught by the INL row that it
is aimed at (its second entry, on the systematic offset, catches it), and two rows record how
the kit's DRC deck judges LU.b and the wide-metal spacing. Every other planted fault is caught:
the tail of one unit by settling (5.3 to 6.6 us) and by the model's slew current (5.1 to
5.3 uA), the counter loaded from WAIT_BIAS by the sequencer bench, and the open dummy gate by
the core's LVS. The whole of `.ci/run` took 12 min 23 s on 8 cores (sign-off 3 min of simulation and 3 min of planted faults for the buffer, the linearity record 4.5 min).

The datasheet, with the supply rejection, the step that sleep entry leaves on the held load and
the wake-up margin before RDY, is `doc/datasheet.md`. The once-only runs at the crossings of the
specification's ranges are in `doc/crossings.rst`.

## Behavioural model

The core has a Verilog-A model, `model/kadwakebuffer.va`, compiled by OpenVAF with `make model`
into `build/model/`. It is continuous-time only: a transconductor with a tanh slew limit, the
follower's static error against output level as a polynomial fitted to the DC sweep, a dominant
pole, one second pole and soft output limits. Its subcircuit is `core_model`, and its wrapper
`kadwakebuffer_model` is the product top level with the kit's gate and level shifters unchanged.
The model bench (`model`) fits it at its corner from transistor runs of the extracted core (a DC
sweep, the loop gain with the gate closed and open, an open-loop swing and a large step), then
runs the step and the DC sweep on the model. The table comes from `signoff sim
signoff/kadwakebuffer.toml model --corner CORNER`, and the clean-clone CI run gave the same worst
figures (0.99 % agreement, 20.1 to 20.8 uA of slew current).

| Corner | islew | gm | INL, transistors | INL, model | Settling, transistors | Settling, model |
|---|---|---|---|---|---|---|
| typical | 20.4 uA | 147 uS | 0.0052 mV | 0.0051 mV | 1.72 us | 1.74 us |
| slow_hot | 20.1 uA | 120 uS | 0.0087 mV | 0.0084 mV | 2.00 us | 2.01 us |

`make linearity` runs the 1024-level sampling sequence on the model fitted at each corner (by
default typical and slow_hot): the levels span 0.5 to 1.7 V in a shuffled order from a fixed
seed, each held for 5 us with the gate closed and sampled at the end of its window. It writes
`build/linearity/CORNER.json`, and the datasheet shows the sampled INL and the worst step error.
In the clean-clone CI run it took 126 s at typical and 141 s at slow_hot, and gave a sampled INL
of 0.0052 mV and 0.0084 mV against the best-fit line.

## Getting started

The project needs the machine's EDA tools (ngspice 45 with the kit's OSDI models, Icarus Verilog
with ngspice's d_cosim support, Magic, OpenVAF, OpenROAD with Yosys and KLayout, and the
OpenROAD flow scripts under `$FLOW_HOME`), the IHP SG13G2 kit under `$PDK_ROOT` (default
`/opt/pdk`), Python 3 with venv, and the sign-off command `signoff`. Python packages (numpy,
scipy, matplotlib, pytest and KLayout's module, at the versions in `requirements.txt`) are
installed into `build/venv` by the make targets themselves.

Run every bench at the typical corner (the main job), which draws the core and compiles the
model first:

```
make sim
```

Run the tests:

```
make test
```

| Target | What it does |
|---|---|
| `make size` | refits n, Kp and Vth of the kit's hv devices at every corner and rewrites `sizing/` |
| `make sim` | every bench at one corner (`CORNER=slow_hot` for another) |
| `make wake` | the wake-up transient alone, with the sequencer by d_cosim |
| `make crossings` | the benches once at the crossings of the specification's ranges, outside CI; rewrites `doc/crossings.rst` (about 5 minutes) |
| `make layout` | draws the core into `build/layout/core.gds` |
| `make latchup` | measures LU.b on the core over every part of every N+ area |
| `make layout-png` | redraws `doc/core_layout.png` |
| `make model` | compiles the Verilog-A model into `build/model/` |
| `make linearity` | the 1024-level sampling record on the model (about 4 minutes for both corners) |
| `make flow` | the sequencer through the stock OpenROAD flow at 50 MHz into `build/flow`, and its slacks (about a minute) |
| `make datasheet` | `doc/datasheet.md` and its plots from the last sign-off, after the supply rejection and supply benches at every corner (about 75 s) |
| `make test` | the pytest suite |

The sequencer's flow takes the slow and fast Liberty corners of the kit in one run, with a 5%
derate in `flow/constraint.sdc`. The sign-off bench `sequencer_flow` runs the same flow in its
own folder, so it always judges the current RTL.

`signoff run signoff/kadwakebuffer.toml` is the whole sign-off, which `.ci/run` runs on every
configuration in `signoff/` before `make linearity` and `make datasheet`. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending
list.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block: ota, bias, core, tgate, lvlshift, kadwakebuffer |
| `benches/` | ngspice decks: settle, inl, loop, offset, supply, noise, wake, lvlshift, psrr, core_loop for the core alone, and the model bench's own decks |
| `layout/` | the Magic script that draws the core |
| `model/` | the Verilog-A model of the core and its wrappers |
| `flow/` | the sequencer's stock OpenROAD flow: run script, configuration and constraints |
| `crossings/` | the corners of the once-only crossing runs |
| `rtl/`, `tb/` | the wake-up sequencer and its Icarus testbench |
| `scripts/` | the EKV fit, the sizing, the settling and INL measurements, the sequencer run, the latch-up measurement, the layout picture, the crossing runs, the model bench and fit, the linearity record, the flow's report reader, the datasheet |
| `sizing/` | generated by `make size`: the fit, the sizes and the headroom table |
| `signoff/` | the sign-off configurations of the buffer and of the drawn core, the locked limits and the pending list |
| `doc/` | the datasheet and its plots, the design review, the design notes, the crossing figures and the layout picture |
| `tests/` | pytest: measurement code, fits, sizing, netlist rules, the latch-up script, the model's fit and deck, the flow's reports and the datasheet; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
