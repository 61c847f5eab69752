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
slow_hot, fast_hot, skewed_cold). Every transistor figure comes from the extracted core (Magic,
capacitance only) with the output gate, the level shifters and the top-level routes as
schematics with estimated wire loads. The sign-off's own table says "on the schematic" for
these rows, because some of their cells have no layout. The worst corner is named.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Settling to 0.24 mV, 0.5 to 1.7 V into 15 pF | at most 5 us | 1.72 us typical, 2.00 us | slow_hot |
| INL, 0.5 to 1.7 V | at most 0.6 mV | 0.011 mV | fast_hot |
| Phase margin, 10 and 15 pF, -40 and 105 C | at least 60 deg | 89.7 deg | fast_hot, 10 pF, -40 C |
| Phase margin, gate open, -40 and 105 C | at least 45 deg | 76.8 deg | fast_hot, -40 C |
| Phase margin of the core alone, gate open | at least 45 deg | 76.2 deg | fast_hot, -40 C |
| Input offset sigma, 30 fixed-seed samples | at most 2.5 mV | 1.65 mV | typical |
| Systematic offset at 1.1 V (our own row) | at most 1 mV | 0.50 mV | fast_hot |
| Wake-up, PD low to RDY | at most 10 us | 6.25 us | skewed_cold |
| Load error at RDY | at most 1 mV | 0.0001 mV | slow_hot |
| Supply current, active | at most 100 uA | 64.8 uA | typical |
| Supply current, power-down, reference off | at most 100 nA | 4.3 nA | fast_hot |
| Open-loop gain (stretch) | at least 80 dB | 80.7 dB | slow |
| Output noise 1 Hz to 1 MHz, .noise estimate (stretch) | at most 40 uV | 32.2 uV | typical |
| Sequencer bench, failed checks | 0 | 0 | Icarus |
| Sequencer unknown outputs after reset | 0 | 0 | Icarus |

The core itself ends SIGNOFF PASS: no DRC error in the kit's deck, an LVS match (40 devices,
9 ports), 1264 fF of extracted wiring and 49369 um2. Our own latch-up measurement (`make
latchup`) puts every part of every N+ area within 5.5 um of a substrate tie. The whole of
`.ci/run` took 2 min 46 s on 8 cores. The buffer's configuration ends SIGNOFF OPEN: the model,
the sequencer's flow, two planted faults and the datasheet are not built yet, and the cascode
fault is not caught by the INL row it is aimed at (its second entry, on the systematic offset,
catches it). Every open item is listed in `signoff/pending`. The once-only runs at the crossings
of the specification's ranges are in `doc/crossings.rst`.

## Getting started

The project needs the machine's EDA tools (ngspice 45 with the kit's OSDI models, Icarus Verilog
with ngspice's d_cosim support, Magic), the IHP SG13G2 kit under `$PDK_ROOT` (default
`/opt/pdk`), Python 3 with venv, and the sign-off command `signoff`. Python packages (numpy,
scipy, matplotlib, pytest and KLayout's module, at the versions in `requirements.txt`) are
installed into `build/venv` by the make targets themselves.

Run every bench at the typical corner (the main job):

```
make sim
```

Run the tests:

```
make test
```

`make sim CORNER=slow_hot` runs the benches at another corner, `make wake CORNER=fast_hot` runs
the wake-up transient alone, and `make size` refits the devices and rewrites `sizing/`.
`make layout` draws the core into `build/layout/core.gds`, `make latchup` measures LU.b on it
over every part of every N+ area, and `make layout-png` redraws `doc/core_layout.png`.
`make crossings` runs the benches once at the crossings of the specification's ranges, outside
CI, and rewrites `doc/crossings.rst` (about 5 minutes on 8 cores).
`signoff run signoff/kadwakebuffer.toml` is the whole sign-off, which `.ci/run` runs on every
configuration in `signoff/`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means every failure is on the pending list.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block: ota, bias, core, tgate, lvlshift, kadwakebuffer |
| `benches/` | ngspice decks: settle, inl, loop, offset, supply, noise, wake, lvlshift, and core_loop for the core alone |
| `layout/` | the Magic script that draws the core |
| `crossings/` | the corners of the once-only crossing runs |
| `rtl/`, `tb/` | the wake-up sequencer and its Icarus testbench |
| `scripts/` | the EKV fit, the sizing, the settling and INL measurements, the sequencer run, the latch-up measurement, the layout picture, the crossing runs |
| `sizing/` | generated by `make size`: the fit, the sizes and the headroom table |
| `signoff/` | the sign-off configurations of the buffer and of the drawn core, the locked limits and the pending list |
| `doc/` | the design review, the design notes, the crossing figures and the layout picture |
| `tests/` | pytest: measurement code, fit, sizing, netlist rules and the latch-up script; `tests/faults/` holds the planted faults |
