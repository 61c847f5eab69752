Design notes
============

Each entry is a failure met while building kadwakebuffer, with its cause and its fix, and the run
that showed each.

Bias generator could not start
------------------------------

The first bias netlist put a VBNC cascode on the VBP and VBPC branches. Read through at power-up,
VBNC comes only from the branch mirrored off VBP, and VBP only flows once VBNC has turned its
cascode on, so with every line at its clamp level the loop has a stable state with no current.
The cascodes on those two branches were removed before the first simulation. Start-up now runs
from IBIAS into the VBN diode, then VBP, then VBNC, and each bench shows it by starting from its
operating point or from power-down (the supply and wake benches).

Cascode in triode at VOUT of 0.5 V when hot
-------------------------------------------

The first headroom table from ``make size``, with the triode device of the VBNC generator at
2 um by 3 um, gave the NMOS cascode -2 mV over saturation at slow_hot and -5 mV at fast_hot, at
VOUT of 0.5 V, while the sinks had 185 mV. The triode device set the sinks' VDS too high, and
the sinks' and cascodes' VDSsat both grow with temperature, so the cascode lost its share.
Widening the triode device to 3 um moved about 70 mV from the sinks to the cascodes. The table
then reads at least 105 mV on every stacked device at slow and at least 65 mV at slow_hot and
fast_hot (``make size``, ``sizing/headroom.txt``).

Level shifter did not flip at skewed_cold
-----------------------------------------

With pull-downs of 0.5 um and 0.3 um, the shifter's output stayed low at skewed_cold and at slow.
The slow hv NMOS has about 0.45 V of overdrive on 1.08 V, against the PMOS latch on 3.6 V. The
pull-downs were made 3 um wide with a 0.3 um by 2 um latch, which flips in 1.5 ns at skewed_cold
and still flips with the pull-downs cut to 0.8 um (``benches/lvlshift.sp`` at every corner).

Extra clock edges in the cosimulated sequencer
----------------------------------------------

In the first wake runs the SETTLE state lasted 32 cycles instead of 35 and the wake time came out
5.95 us instead of 6.25 us. The clock's adc_bridge had a band of 20 mV, and whenever a time step
fell inside it the bridge gave X, which Icarus took as two rising edges. The bridge now has no
band (``in_low`` equal to ``in_high`` at half of VDDD), and the counted edges and the wake time
came out exact (6.2524 us at typical, ``signoff sim ... wake``).

Wake error lost to the resolution of meas
-----------------------------------------

The first wake run at typical printed ``error_mv`` of exactly 1e-3, because ``meas`` keeps seven
digits, which is 1 uV at 1.7 V. The bench now measures the load's deviation from a rounded final
value at both instants and subtracts them, and gave 8.3e-5 mV at typical (``signoff sim
signoff/kadwakebuffer.toml wake --corner typical``).

A dead buffer would pass the wake error
---------------------------------------

With GATE_EN held low in a scratch wake run, the load stayed at 0 V at RDY and at the end, so the
wake error read zero. The bench now computes ``error_mv`` only when the load ends within 50 mV of
VIN, and prints nan otherwise, which fails its row and leaves the wake time judged.

A failed figure voided the whole wake run
-----------------------------------------

An early wake bench printed ``error_mv = failed`` when the load did not follow the input. The
sign-off took that line as a failed measure and, since the name appears more than once in the
deck, voided every figure of the run, the wake time among them. The bench now prints nan, which
fails only its own row.

Loop bench stopped on an unsaved vector
---------------------------------------

The first loop runs at typical stopped with "vector vout is not available", because the deck
saved only OUTA and VINN and then printed VOUT for its operating point. VOUT is now saved, and
the seven runs of the bench (``signoff sim signoff/kadwakebuffer.toml loop --corner typical``)
print their figures.

Open-loop gain short of the stretch row
---------------------------------------

The first full sign-off run gave 73.8 dB of open-loop gain at slow (74.1 dB at typical) against
the 80 dB stretch row. The operating point at slow showed the NMOS side of the output setting
the output resistance, about 23 MOhm against 520 MOhm on the PMOS side, because the 0.6 um
cascodes have an intrinsic gain of only about 70 and the sinks, held close to saturation for the
swing at 0.5 V, have about 2.8 uS of output conductance.

Attempt 1 lengthened the NMOS cascodes and their replica to 1 um at the same IC of 0.3 (256 um
wide). The cascode margin at VOUT of 0.5 V then fell to 47 mV at slow_hot, so the triode device
of the VBNC generator was widened from 3 um to 3.5 um, which gave 71 mV there and at least
101 mV at slow. The gain rose to 79.1 dB at slow and 80.3 dB at fast_hot, still short of the row
at four corners, with every binding row still met (``signoff run signoff/kadwakebuffer.toml``).
The next step would lower the sinks' IC to gain margin above their saturation knee, at the cost
of twice their area.

Attempt 2 tried two changes in scratch copies, each run with the loop bench at slow and
fast_hot (``signoff sim signoff/kadwakebuffer.toml loop --corner slow``). Doubling the input pair
to 128 um at IC 1 raised the gain to 80.9 dB at slow, and NMOS cascodes of 1.5 um at the same
IC of 0.3 (384 um wide) gave 81.3 dB. Both cost the gate-open phase margin, 3 degrees with the
wider pair and 4 degrees at fast_hot (77.1 to 73.1 degrees) with the longer cascodes, because
their gate capacitance lands on the folding nodes or raises the crossover. Since the stretch row
may take no margin from a binding row, neither was kept.

Attempt 3 lengthened the sinks and their three bias units from 4 um to 5 um at the same width
(IC 5 at slow_hot), which moves no capacitance onto the folding nodes. Their larger VDSsat took
the sinks' own margin at slow under 100 mV with the VBNC triode device at 3.5 um, so that device
was narrowed to 3.1 um. The headroom table of ``make size`` then reads 104 mV for the sinks at
slow and 53 mV for the cascodes at slow_hot, inside the 100 mV and 50 mV that the sizing keeps.
A 6 um sink gave more gain (81.7 dB) but left no triode width that met both margins. On the
schematic the 5 um sinks give at least 80.7 dB at every corner. The gate-open phase margin at
fast_hot moved from 77.1 to 77.3 degrees, INL at slow_hot from 0.0088 to 0.0087 mV and the
offset sigma from 1.66 to 1.60 mV. Settling at slow_hot moved from 1.978 to 1.989 us, 0.5% of
the figure and far inside the row (``signoff sim`` of the loop, inl, settle and offset benches on
the schematic).

Level shifter left on when VDDD is lost
---------------------------------------

A shifter that was on when VDDD went away stayed on. Its keepers make it power up off with
VDDD absent, but a latch that is already on returned to off only as the leakage of its keeper
PMOS outweighed that of its pull-down, which took about 0.14 ms at fast_hot, 1 ms at slow_hot,
50 ms at typical and never ended when cold. The buffer kept its 65 uA all that time, and at
fast_hot the shifter itself drew 14 uA 106 us after the loss. Static CMOS draws no current with
VDDD up, so it cannot tell VDDD absent from a low input, and a keeper strong enough to fight the
on state would draw microamps in power-down.

The shifter now has a small ratioed detector that runs from its own output, so it draws only
while the shifter is on. A diode-connected PMOS and a PMOS with its gate on VDDD (both 0.3 um by
10 um) pull the node ``lost`` up from ``out``, and an NMOS with its gate on VDDD holds it low. Once
VDDD has fallen to between 0.44 and 0.64 V, the PMOS pair wins, ``lost`` rises and an NMOS on the
latch clears it to the off state (``out`` low, ``out_b`` high). In power-down both ends of the
detector sit at VSS.

The lvlshift bench now also drops VDDD and the driver's supply from their corner level to 0 V in
1 us while the shifter is on, and prints ``vddd_loss_off_us``, the time from VDDD below 0.4 V
until ``out`` is below 10% of VDDA. It reads 0 where the detector has already tripped, and nan
where ``out`` is still up 106 us after the loss. The old shifter printed nan at every corner.

=========== ======== ============ ============= ======== ======= ==========
Corner      Off time VDDD at trip out at 119 us Off draw On draw Rise delay
=========== ======== ============ ============= ======== ======= ==========
typical     0 us     0.53 V       0.9 nV        0.06 nA  28 nA   1.15 ns
slow        0 us     0.55 V       8 pV          0.05 nA  3.5 nA  1.67 ns
slow_hot    0 us     0.45 V       29 nV         0.09 nA  15 nA   1.97 ns
fast_hot    0 us     0.44 V       0.22 uV       0.21 nA  71 nA   0.95 ns
skewed_cold 0 us     0.64 V       1.1 nV        0.05 nA  94 nA   1.49 ns
=========== ======== ============ ============= ======== ======= ==========

These come from ``signoff sim signoff/kadwakebuffer.toml lvlshift --corner NAME``. The off time
is ``vddd_loss_off_us``, and the off and on draws are VDDA's with the input low and high. VDDD's
draw is under 0.02 nA at every corner, and the off draw at fast_hot was 0.15 nA before. The
detector's cost is its on-state draw, about 0.06 uA on the active current at typical for the two
shifters. The rise delay at skewed_cold is unchanged at 1.49 ns. With VDDD at 0 V from the start
(``--at vddd=0``), the shifter still powers up off at every corner.

On copies of the project with the schematic core, the supply bench at fast_hot (``signoff sim
signoff/kadwakebuffer.toml supply --corner fast_hot``) read 5.874 nA of power-down current with
the old shifter and 5.879 nA with the new one, and 64.67 uA and 64.72 uA of active current at
typical. The wake bench at skewed_cold read 6.2524 us and 6.2527 us, with a wake error of
5.7e-5 mV both times, and 6.2525 us at typical with the new shifter.

The same runs in the project with the drawn core gave 4.25 nA of power-down current at fast_hot,
and wake times of 6.2526 us at skewed_cold and 6.2525 us at typical, with every supply and wake
row met.

Core rows drawn on top of each other
------------------------------------

The first run of ``layout/core.tcl`` gave 1050 Cnt.j errors and several hundred ContBar errors
(``signoff run signoff/core.toml --only drc``). The tie rings of the tail row crossed its own
devices, because the row took its height from the tallest gate length in the row instead of the
tallest finger width. With the width taken, the kit's deck found no error.

MIM units placed over the rows
------------------------------

In the same first run two of the four MIM units landed on the device rows and Magic printed
"There isn't a selected subcell; can't change ids". Their instance names xc1 and xc2 were taken
already by two clamp devices, so the generator could not name them and left them where the box
had been. The MIM instances are now named mim1 to mim4, and DRC and LVS of the core pass
(``signoff run signoff/core.toml --only drc,lvs``: 40 devices and 9 ports match).

Cascode fault hidden from the INL row
-------------------------------------

With the NMOS cascode gates on VBN, both folding nodes sit near 0.1 V, the sinks are in triode and
the open-loop gain falls from 81.3 dB to 51.2 dB at typical. The INL, though, only rises from
0.005 mV to between 0.086 and 0.099 mV at the five corners, far under the 0.6 mV row, because a
follower with 51 dB of gain still has a nearly constant error across 0.5 to 1.7 V. The lost gain
shows as offset instead, 2.6 to 5.5 mV at 1.1 V against 0.10 to 0.50 mV in the clean design
(``signoff sim signoff/kadwakebuffer.toml inl`` on a patched copy and on the project). The
fault stays aimed at the INL row and is listed as a miss, and a second entry for the same patch
is aimed at a row of the project's own, the follower's systematic offset at 1.1 V, at most 1 mV
in magnitude at every corner.

Phase margin read a full turn off
---------------------------------

One run of the loop bench at fast_hot, made while the level shifter's netlist was being edited
in the same checkout, printed a gate-open phase margin of 364.8 degrees and 322.8 degrees with
15 pF, both of which passed their rows. The bench took the margin as 180 degrees plus the
continuous phase at the crossover, and that phase had started a turn away, so a margin of about
5 degrees read as 365. Three later runs on the finished netlists gave 76.8 and 90.6 degrees each
time, and the odd run was not reproduced, so its circuit cause is not known. The loop and
core_loop benches now fold the margin into plus or minus 180 degrees, which reads 364.79 as
4.79 (an ngspice check of the expression), and the fast_hot figures stay at 89.68 and
76.81 degrees (``signoff sim signoff/kadwakebuffer.toml loop --corner fast_hot``).

Settle record too short for a failing step
------------------------------------------

With the tail built from one unit instead of four (the planted fault), the settle bench gave no
figure at four of the five corners. The load settled near 6.8 us into an 8 us record, and the
measurement refuses an end value with less than a fifth of the record after the last band
crossing, so the run failed as a crash and the faults check did not count the fault as caught
(``signoff run signoff/kadwakebuffer.toml --only faults``). The record now runs to 16 us, so a
settling time of up to about 11 us is measured and judged as a number. The clean design reads
1.9953 us at slow_hot as before, and the patched copy reads 5.8276 us at typical
(``signoff sim signoff/kadwakebuffer.toml settle`` on each).

Model bench stopped on a core with a weak tail
----------------------------------------------

In a scratch copy with the tail built from one unit instead of four (netlist and layout script),
the model bench at typical stopped with "only 1.18 us of record after settling", because it fitted
the step from the settle bench's own deck, whose 8 us record ends too soon for a core that slews
at 5 uA. A bench that stops prints no slew current, so the one figure that should show the fault
was lost. The bench first got a step deck of its own, the settle deck with a 12 us record. On the
same scratch copy it printed ``islew_ua`` of 5.19 against 20.44 on the clean core, settling of
5.83 us on the transistors and 5.87 us on the model (0.80 %), from
``signoff sim signoff/kadwakebuffer.toml model --corner typical``. Once the settle deck itself
ran to 16 us (see "Settle record too short for a failing step"), the second deck only repeated it,
so it was removed and the model bench runs the settle deck again.

Model INL short of the transistors' at slow_hot
-----------------------------------------------

With a fifth-order polynomial for the static error, the model's DC-sweep INL at slow_hot was
0.0078 mV against 0.0087 mV on the transistors, and the fit left 0.88 uV at the 0.5 V end. The
follower's error steepens at the bottom of the range when hot, where the NMOS stack under OUTA
has the least headroom, and a fifth-order curve rounds that bend off. A seventh-order polynomial
leaves 0.29 uV, and the model's INL is now 0.0084 mV against 0.0087 mV at slow_hot and
0.0051 mV against 0.0052 mV at typical (``signoff sim signoff/kadwakebuffer.toml model`` at each
corner).

Sampling sequence could not find the kit's transistors
------------------------------------------------------

The first ``make linearity`` run stopped with "Unable to find definition of model
xbuf_bias.xn0:sg13g2_lv_nmos_psp". ngspice started outside the sign-off reads no start-up file
that loads the kit's compiled PSP models, and the gate, the level shifters and the enable buffers
stay transistors in the model's wrapper. The model bench now records the start-up folder that the
sign-off gave it in ``fit.json``, and the sequence runs ngspice under that same folder, so the
kit's models and the single-thread setting are those of the fit.
