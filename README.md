# kadwakebuffer

kadwakebuffer is a power-gated ADC input buffer for a 3.3 V microcontroller on IHP SG13G2. A
PMOS-input folded-cascode OTA in sg13_hv devices runs as a unity-gain follower and drives the
15 pF sampling array of a SAR converter through a transmission gate. It settles a 0.5 to 1.7 V
step to 0.24 mV (0.02%) in 2 us with FAST_EN low or in 1 us with FAST_EN high, where a second
half of the tail, the folding sinks and their cascodes joins the first and doubles the slew
current (49.7 uA and 93.0 uA drawn at typical, from the run under Results). It sleeps between conversions, and a small
SystemVerilog sequencer wakes it: it enables the bias, closes the gate and raises RDY, and
takes the mode for each wake-up from its FAST input.

```
 IBIAS 5 uA --> bias --VBP VBPC VBNC VBN--> ota --OUTA--+-- tgate -- VOUT --> 15 pF array
                 ^ en   ^ fast              VIN --> +       |    ^ gate  |
                 |      |                   OUTA -> -  2 pF =    |       +--> opened: the core
                 |      |                                        |           keeps its bias until
             lvlshift  lvlshift <-- FAST_EN                 lvlshift         the gate is open
                 ^      (flips only while awake)                 ^
              BIAS_EN                                         GATE_EN
        wake_sequencer (1.2 V) --> BIAS_EN GATE_EN FAST_EN RDY
        ^ CLK RST_N PD FAST WAIT_BIAS WAIT_GATE
```

The top level's pins are VDDA, VDDD, VSS, IBIAS (5 uA sunk), VIN, VOUT and the three enables on
VDDD, BIAS_EN, GATE_EN and FAST_EN. FAST_EN's level shifter is enabled only while the core is awake,
so the added halves stay off in power-down whatever FAST_EN holds, and the mode is taken as the
bias comes on. A disabled shifter has both of its pull-downs cut, so FAST_EN held high through
power-down draws only leakage. The sequencer's FAST input passes the synchroniser of PD's release
and is registered into its FAST_EN output as it leaves sleep; `doc/datasheet.md` lists every pin.

The OTA is sized by EKV interpolation from inversion-coefficient targets: `make size` fits n,
Kp and Vth of the kit's hv devices to ngspice sweeps at every corner and writes the sizes and a
headroom table of every stacked device in both modes (`sizing/`). The netlists under
`circuits/` are written by hand and carry those sizes. The output gate has a dummy of each
polarity on its load side, switched on as the gate turns off, which takes back the charge that
the switch leaves on the held load at sleep entry.

The core (the OTA, its 2 pF MIM and the bias generator) is drawn by one short Magic script,
`layout/core.tcl`, from the kit's own device generators. Each device group is a row of unit
devices in its own tie ring, with its nets on Metal3 tracks above it and every net that leaves
the row on a Metal4 spine in the channel at the left. The input pair is a common centroid over
two rows with a dummy at each row end, each row in an N-well of its own tied to the tail. The
added halves of the tail and of the NMOS cascodes alternate with the fixed units in their rows,
the folding sinks and their added halves stand in a common-centroid order, and the mode's pass
devices and clamps sit at the row ends. The 2 pF is four 18.25 um MIM units. The output gate
and the level shifter are drawn the same way by `layout/tgate.tcl` and `layout/lvlshift.tcl`,
which share the row, tie-ring and spine helpers of `layout/draw.tcl` with the core's script. In
the gate, VOUT runs on a spine of its own and on tracks under the rows, because every femtofarad
from OUTA to VOUT lands on the held load at sleep entry.

![core layout](doc/core_layout.png)

## Results

Figures from the last clean-clone run of `.ci/run` on 2026-12-26 (8 cores, empty HOME, green in
27 min 46 s), which ran `signoff run` on `signoff/core.toml`, `signoff/tgate.toml`,
`signoff/lvlshift.toml` and `signoff/kadwakebuffer.toml` at the five corners of the
specification (typical, slow, slow_hot, fast_hot, skewed_cold). Each row gives the worst value
over the corners and conditions that it names, in each settling mode, and where it fell. The
netlist column says what was simulated: "extracted" is the core, the output gate and the three
level shifters extracted from their layouts (Magic, capacitance only), with only the top-level
routes between them as estimated wire loads. The sign-off's own table still says "on the
schematic" for those rows, because the kit buffers that drive the enables in the benches have no
layout. A row that the specification sets in one mode, or in none, ran in the 2 us mode only.

| Row | Limit | 2 us mode (FAST_EN low) | 1 us mode (FAST_EN high) | Where | Netlist |
|---|---|---|---|---|---|
| Settling to 0.24 mV, 0.5 to 1.7 V into 15 pF, typical | at most 5 us | 1.50 us | | typical | extracted |
| Settling, every corner | at most 5 us | 1.70 us | | slow_hot | extracted |
| Settling in the 2 us mode | at most 2 us | 1.70 us | | slow_hot | extracted |
| Settling in the 1 us mode | at most 1 us | | 0.931 us | slow_hot | extracted |
| INL, 0.5 to 1.7 V | at most 0.6 mV | 0.0095 mV | 0.0108 mV | fast_hot | extracted |
| Phase margin, 10 and 15 pF, -40 and 105 C | at least 60 deg | 86.1 deg | 86.3 deg | fast_hot, 10 pF, -40 C | extracted |
| Phase margin, gate open, -40 and 105 C | at least 45 deg | 64.6 deg | 61.9 deg | fast_hot, -40 C | extracted |
| Phase margin of the core alone, gate open | at least 45 deg | 63.5 deg | 60.7 deg | fast_hot, -40 C | extracted core |
| Gate on-resistance, 0.5 to 1.7 V | at most 0.6 kOhm | 0.526 kOhm | | slow_hot | extracted gate |
| Shifter rising delay into its next stage | at most 20 ns | 3.90 ns | | slow_hot | extracted shifter |
| Input offset sigma, 30 fixed-seed samples | at most 2.5 mV | 0.86 mV | 0.80 mV | typical | extracted |
| Systematic offset at 1.1 V (our own row) | -1 to 1 mV | 0.31 mV | 0.32 mV | fast_hot | extracted |
| Wake-up, PD low to RDY | at most 10 us | 4.75 us | 4.75 us | every corner | extracted |
| Load error at RDY | at most 1 mV | 0.00004 mV | 0.00004 mV | slow_hot | extracted |
| Supply current, active | at most 100 uA | 49.7 uA | 93.0 uA | typical | extracted |
| Supply current, power-down, reference off, enable pins and their buffers counted | at most 100 nA | 38.9 nA | 37.6 nA | fast_hot | extracted |
| Sleep step on the held 15 pF at 0.5, 1.1 and 1.7 V (our own row) | -0.24 to 0.24 mV | -0.147 to +0.137 mV | -0.155 to +0.123 mV with FAST_EN held high through sleep entry; fails with FAST_EN falling on PD's edge | fast_hot, 0.5 and 1.7 V | extracted |
| Shifter off after VDDD is lost (our own row) | at most 100 us | 0.21 us | | slow_hot | extracted |
| Shifter draw with VDDD browning out, 0.7 V to 0 V (our own row) | at most 30 nA | not measured, open | | every corner | extracted |
| Open-loop gain (stretch) | at least 80 dB | 84.5 dB | | slow_hot | extracted |
| Output noise 1 Hz to 1 MHz, .noise estimate (stretch) | at most 40 uV | 21.7 uV | | typical | extracted |
| Model settling against the transistors | at most 10 % | 1.05 % | 1.25 % | fast_hot | model |
| Model slew current (our own rows) | 15 to 25 uA; 30 to 50 uA | 20.7 to 21.3 uA | 41.3 to 42.5 uA | every corner | model |
| Sequencer bench, failed checks | 0 | 0 | | Icarus | logic |
| Sequencer unknown outputs after reset | 0 | 0 | | Icarus | logic |
| Sequencer setup slack, slow and fast Liberty, 5% derate | at least 0 ns | 8.57 ns | | | routed |
| Sequencer hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.115 ns | | | routed |
| Router violations | 0 | 0 | | | routed |

The buffer draws 49.7 uA in the 2 us mode and 93.0 uA in the 1 us mode at typical, from VDDA
and VDDD together. The kit buffers that drive the three enables run on VDDD, so the supply
figures also count the current into every enable pin and the buffers' own leakage, which is most
of the power-down figure at fast_hot (33.5 nA in the 2 us mode and 32.2 nA in the 1 us mode, with
FAST_EN held at the mode's level). The bench's 5 uA reference, on a supply of its own and fed
through a PMOS mirror, is not counted.

The core, the gate and the shifter each end SIGNOFF PASS: no DRC error in the kit's deck, an LVS
match (57 devices and 12 ports, 14 and 6, 17 and 8), 2125, 117 and 109 fF of extracted wiring,
and 90030, 2035 and 2198 um2. Our own latch-up measurement (`make latchup`) puts every part of
every N+ area within 5.75 um (core) and 3.00 um (gate, shifter) of a substrate tie. The buffer's
configuration ends SIGNOFF OPEN, with every binding row met in both modes. Its open items are
listed in `signoff/pending`: the cascode fault is not caught by the INL row that it is aimed at
(its second entry, on the systematic offset, catches it at 3.39 mV), two rows record how the
kit's DRC deck judges LU.b and the wide-metal spacing, the shifter's brown-out row is unmet, and
the drawn macro, whose limits are locked, is not built yet.

With VDDD falling slowly under an awake buffer, the shifters' VDDD-loss detector trips only at
the bench's held levels of 0.45 to 0.65 V, so the buffer stays on with its logic supply at 0.6 V and then draws up to about
1 uA from VDDA until VDDD is near 0.3 V. The lvlshift bench browns out a shifter in 50 mV steps
from 0.7 V to 0 V, and at every corner its output is still high at one or more of those levels
(charge from the start of the fall 0.20 to 0.87 pC, peak 0.21 to 1.9 uA). A lockout latch that
kept the draw to 0.04 to 0.23 nA was built and taken out again, because its locked state is also
a DC solution that the benches' operating points found. A static gate on the input and VDDD,
with no second state, met the draw at every corner with the shifter extracted (2.3 to 23.6 nA),
but its weakly biased nodes left the loop, INL and drive decks without an operating point at
slow, so it was not adopted either. The design notes give the four attempts.
Hold the enables low while VDDD is below 1.08 V.

Every other planted fault is caught: the tail with its fixed half of one unit by settling (5.07
to 6.30 us) and by the model's slew current from the drive fit (5.19 to 5.35 uA), the tail's pass device on `fast`
by the 1 us settling row (1.36 to 1.70 us), the counter loaded from WAIT_BIAS by the sequencer
bench, the open dummy gate by the core's LVS, and the shifter's keeper drain on `latch_b` by the
shifter's LVS. The whole of `.ci/run` took 27 min 46 s in the last run, within the half hour
that the project allows it. The buffer's sign-off took 15.1 min of simulation and 5.5 min of
planted faults, and the four linearity records, on the sign-off's own fits, 3.7 min side by side.

The datasheet, `doc/datasheet.md`, and its plots are written by `make datasheet` from the
sign-off of that run, and its text is kept in `scripts/datasheet.md.in`. Every section gives
both settling modes: the performance table, the supply current at every corner, settling, loop
gain, INL, the wake-up sequence and its margin before RDY, the supply rejection and the step that
sleep entry leaves on the held load. It ends with what the Verilog-A model carries and leaves
out, and the model bench's figures beside the transistors'. The once-only runs at the crossings
of the specification's ranges, in both modes, are in `doc/crossings.rst`, run with the core, the gate and
the shifters extracted (75 runs in 30.8 minutes, every figure within its limit).

![gate layout](doc/tgate_layout.png) ![shifter layout](doc/lvlshift_layout.png)

## Behavioural model

The core has a Verilog-A model, `model/kadwakebuffer.va`, compiled by OpenVAF with `make model`
into `build/model/`. It is continuous-time only and reads as its equations. Its subcircuit is
`core_model`, and its wrapper `kadwakebuffer_model` is the product top level with the kit's gate
and level shifters unchanged, so only the core is behavioural. A card of fitted parameters
holds one corner in one settling mode.

| Effect | In the model | Fitted from |
|---|---|---|
| slew | islew tanh(gm vd / islew), less the current that charges the pair's common source (ctail) once the pair is steered | the output current with OUTA held and the input difference swept to ±0.4 V (islew at its ends), and an AC run with the tail steered (ctail) |
| loop | gm into a dominant pole on OUTA with rout = a0 / gm, and one second pole fp2 | the loop gain with the gate closed and open |
| static error | a cubic in the output level over 0.5 to 1.7 V, held at its end values beyond | the follower's DC sweep over the input range |
| output limits | each carries islew at its knee (vlo, vhi) and falls by e for every vsoft inside it | the follower's DC sweep from 0 V to VDDA |
| supply | isupply from VDDA while biased, plus the output current | the follower's VDDA current at 1.1 V, less what the gate and shifters draw |
| bias start-up | a first-order lag tau_bias behind the enable, through a threshold, so the OTA comes on after tau_bias ln 2 | the instant in a wake from BIAS_EN when the supply current first stays above its final value, as the load starts to slew |
| sleep entry | the bias held until the gate is open, then OUTA clamped, as the transistors do | |

The model bench (`model`, a command bench) runs these transistor blocks of the extracted core at
its corner and in its row's mode, fits the card, and then runs the model. The agreement row
judges the settle bench's own step, 0.5 to 1.7 V into 15 pF, which no fit uses. Beside it the
bench prints three held-out checks with the transistors' figure next to the model's: a falling
step from 1.7 to 0.5 V, the rising step into 10 pF, and the time from BIAS_EN to the load in
band, with the gate closed 0.2 us after BIAS_EN and the load at 0 V. It also prints the
transistors' and the model's INL, output at both rails and supply current. The table comes from
the clean-clone CI run named under Results (bench `model`, core, gate and shifters extracted),
whose fits equal the committed cards. Each pair of times
is the transistors' then the model's.

| Corner | Mode | islew | Settling, judged | Agreement | Falling step | Into 10 pF | BIAS_EN to band |
|---|---|---|---|---|---|---|---|
| typical | 2 us | 21.0 uA | 1.496, 1.506 us | 0.71 % | 1.427, 1.398 us | 1.073, 1.083 us | 2.762, 2.729 us |
| typical | 1 us | 41.9 uA | 0.811, 0.821 us | 1.13 % | 0.748, 0.730 us | 0.583, 0.592 us | 2.506, 2.466 us |
| slow | 2 us | 20.7 uA | 1.452, 1.462 us | 0.69 % | 1.369, 1.341 us | 1.046, 1.056 us | 2.819, 2.783 us |
| slow | 1 us | 41.3 uA | 0.793, 0.802 us | 1.14 % | 0.717, 0.698 us | 0.572, 0.581 us | 2.729, 2.677 us |
| slow_hot | 2 us | 20.7 uA | 1.696, 1.710 us | 0.84 % | 1.606, 1.584 us | 1.220, 1.233 us | 3.050, 3.011 us |
| slow_hot | 1 us | 41.3 uA | 0.931, 0.941 us | 1.10 % | 0.848, 0.834 us | 0.670, 0.679 us | 2.779, 2.728 us |
| fast_hot | 2 us | 21.3 uA | 1.568, 1.584 us | 1.05 % | 1.506, 1.480 us | 1.119, 1.133 us | 2.714, 2.681 us |
| fast_hot | 1 us | 42.5 uA | 0.849, 0.860 us | 1.25 % | 0.792, 0.774 us | 0.608, 0.617 us | 2.350, 2.318 us |
| skewed_cold | 2 us | 21.3 uA | 1.367, 1.376 us | 0.67 % | 1.313, 1.280 us | 0.982, 0.991 us | 2.737, 2.701 us |
| skewed_cold | 1 us | 42.5 uA | 0.738, 0.745 us | 1.06 % | 0.676, 0.664 us | 0.531, 0.538 us | 2.532, 2.482 us |

In the same run the held-out figures agree within 2.7 %, the supply current within 0.1 % and
the follower's output within 4.3 mV from rail to rail. Inside the input range the model's DC
output stays within 1.5 uV of the transistors', but a cubic cannot follow every bend of the
static error, so the model's INL reads up to 12 % under the transistors' (0.0060 against
0.0068 mV at skewed_cold, 1 us mode).

### Using the model

The cards of every corner and mode are committed in `model/cards/` (`typical_2us.spice`,
`slow_hot_1us.spice` and so on). The example deck `model/example.sp` runs the product top level
on the compiled model, the typical card and the kit's own device models, with no sign-off file,
and steps its input from 0.5 to 1.7 V into 15 pF through the gate. Its `.param fast` line sets
FAST_EN and picks the card of that mode together, since a card holds one mode:

```
make model
mkdir -p build/example && cd build/example && ngspice -b ../../model/example.sp
```

The deck writes `example.txt`, which `python3 scripts/measure.py settle example.txt` reads, and
`make example` does the same in `build/example`. A test runs it at typical in both modes and
holds its settling time within 10 % of the datasheet's typical figure. For another corner,
include its card and set the kit's sections, the temperature and the supplies of that corner.

The model leaves out supply rejection, noise, offset spread and mismatch, the input's
capacitance and current, and any change with temperature or supply inside a card. Its bias
comes up at once after a fitted delay, where the transistors' supply current rises in steps and
OUTA dips below ground with the gate open, and the core draws nothing asleep.

`make cards` copies the cards that the model bench fitted in the last `signoff run
signoff/kadwakebuffer.toml` (its folders `build/signoff/kadwakebuffer/spec/model/*`) into
`model/cards/`, and `make cards-check` fails when a committed card is missing or differs from
that run's. `CARDS_RUN=build/signoff/kadwakebuffer.sim.model` takes them from a `signoff sim` run
instead. Each card is rounded to the digits that its fit repeats to when the transistor runs are
sampled half as densely, so an unchanged design gives the same files.

`make linearity` runs the 1024-level sampling sequence on the model fitted at each corner and
mode (by default typical and slow_hot, both modes, four records): the levels span 0.5 to 1.7 V
in a shuffled order from a fixed seed, each tracked with the gate closed for the mode's settling
time (2 us or 1 us) and sampled at the end of its window. It writes
`build/linearity/CORNER_2us.json` and `CORNER_1us.json`, and the datasheet shows the sampled INL
and the worst step error of each. It fits the model at each corner first, unless
`LINEARITY_FITS=build/signoff/kadwakebuffer` names a sign-off run whose model bench has fitted it
already, as CI does. In the clean-clone CI run:

| Corner | Mode | Window | Sampled INL | Worst step error |
|---|---|---|---|---|
| typical | 2 us | 2 us | 0.0034 mV | -0.00002 mV |
| typical | 1 us | 1 us | 0.0039 mV | -0.0015 mV |
| slow_hot | 2 us | 2 us | 0.0072 mV | -0.0090 mV |
| slow_hot | 1 us | 1 us | 0.0639 mV | -0.0687 mV |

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
| `make crossings` | the benches once in each settling mode at the crossings of the specification's ranges, outside CI; rewrites `doc/crossings.rst` (about 25 minutes) |
| `make layout` | draws the core, the gate and the shifter into `build/layout/core.gds`, `tgate.gds` and `lvlshift.gds` |
| `make latchup` | measures LU.b on each drawn block over every part of every N+ area |
| `make layout-png` | redraws `doc/core_layout.png`, `doc/tgate_layout.png` and `doc/lvlshift_layout.png` |
| `make model` | compiles the Verilog-A model into `build/model/` |
| `make example` | runs the example deck on the model and the typical card, and prints its settling time |
| `make cards` | copies the model cards of every corner and mode from the last sign-off run into `model/cards/` |
| `make cards-check` | fails when a committed card is missing or differs from the last sign-off run's |
| `make linearity` | the 1024-level sampling record on the model, each corner in both modes, the four records side by side (about 5 minutes, 3 with `LINEARITY_FITS`) |
| `make flow` | the sequencer through the stock OpenROAD flow at 50 MHz into `build/flow`, and its slacks (about a minute) |
| `make datasheet` | `doc/datasheet.md` and its plots from the last sign-off, after the supply rejection bench at every corner in both modes (about 35 s) |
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
| `benches/` | ngspice decks: settle, inl, loop, offset, supply, noise, wake, lvlshift, psrr, gate for the gate alone, core_loop for the core alone, and the model bench's own decks |
| `layout/` | the Magic scripts that draw the core, the gate and the shifter, and the drawing helpers that they share |
| `model/` | the Verilog-A model of the core, its wrappers, its cards of every corner and mode, and the example deck |
| `flow/` | the sequencer's stock OpenROAD flow: run script, configuration and constraints |
| `crossings/` | the corners of the once-only crossing runs |
| `rtl/`, `tb/` | the wake-up sequencer and its Icarus testbench |
| `scripts/` | the EKV fit, the sizing, the settling and INL measurements, the sequencer run, the latch-up measurement, the layout picture, the crossing runs, the model bench, fit and cards, the linearity record, the flow's report reader, the datasheet and its template |
| `sizing/` | generated by `make size`: the fit, the sizes and the headroom table |
| `signoff/` | the sign-off configurations of the buffer and of the drawn core, gate and shifter, the locked limits and the pending list |
| `doc/` | the datasheet and its plots, the design review, the design notes, the crossing figures and the layout pictures |
| `tests/` | pytest: measurement code, fits, sizing, netlist rules, the latch-up script, the model's fit, decks, cards and example, the flow's reports and the datasheet; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
