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

Diode-side mirror cascode in triode at fast_hot
-----------------------------------------------

The headroom table used to leave out the diode-side cascode of the PMOS mirror (``xm7``). Once
``make size`` listed it, in both settling modes, it read well under the 50 mV rule at fast_hot
with VOUT at 0.5 V, while the output-side cascode and the mirror itself had hundreds of
millivolts. VBPC came from the 2 um by 2 um diode on 5 uA, one sink unit of the old bias, which
put it too far under VDDA for the hot, fast PMOS. The VBPC branch now runs on 2 uA (two 1 uA
sink fingers, which also trims the VDDA bias branches), so the same diode sits nearer VDDA and
moves margin from the mirror to its cascode. ``sizing/headroom.txt`` now reads at least 87 mV
on ``xm7`` (fast_hot, 2 us mode, VOUT 0.5 V) and at least 108 mV on the mirror (slow, 1 us
mode, VOUT 1.7 V), with the smallest margins of the table 102 mV on the sinks at slow and
51 mV on the NMOS cascodes at slow_hot.

Model bench fitted every card in the 2 us mode
----------------------------------------------

Run with ``--at fast=0,1``, the model bench printed the same figures in both modes, with a
fitted slew current of 19.98 uA each time at typical. The sign-off's header sets ``.param
fast=1`` ahead of the deck, but each deck's own default ``.param fast=0`` came after it, and
ngspice keeps the last definition. The bench now drops every deck default that the header also
sets, and stops when the mode it was given and the header's disagree. At typical the 1 us mode
then fits 38.3 uA and agrees with the transistors to 0.73 % (``signoff sim
signoff/kadwakebuffer.toml model --schematic --corner typical --at fast=0,1``).

OUTA clamp of the model leaked into the awake follower
------------------------------------------------------

With the sleep-entry hold in the model, a pin test with ``en_b`` low and ``opened`` high left
OUTA at 1.0984 V for a 1.1 V input. The model's logic inputs pass through a tanh with a 0.5 V
band at mid-rail, which left about 0.14 % of the asleep state, and that fraction of the clamp
pulled on OUTA. The band is now 0.1 V and the error is under 1 mV (``tests/test_model_pins.py``).

Linearity fit would empty the sign-off's folder
-----------------------------------------------

Found by reading the code, not in a run: ``scripts/linearity.py`` called ``signoff sim`` for
its fit without ``--out``, whose default folder is the one that the sign-off writes and that
``make datasheet`` reads afterwards in CI. Each fit now runs in
``build/linearity/CORNER_MODE/fit``.

Charge of the output gate left on the held load
-----------------------------------------------

Sleep entry left -2.34 mV on 15 pF held at 0.5 V and +1.08 mV at 1.7 V at typical, in both
modes (``signoff sim signoff/kadwakebuffer.toml supply --schematic --corner typical --at
fast=0,1 --at level=0.5,1.7``), against the 0.24 mV of the project's sleep_step row. Scratch runs
that saved the gate's lines showed the whole step inside 5 ns of GATE_EN falling: the core keeps
its bias until ``opened`` rises, so what is left is the channel and overlap charge of the two
switch devices, NMOS-heavy at the bottom of the range and PMOS-heavy at the top, which ordering
cannot remove.

Attempt 1 added dummies of half the switch's width (NMOS 7.5 um on ``gate_b``, PMOS 15 um on
``gate_n``, source and drain on the load): -0.75 mV at 0.5 V and +0.59 mV at 1.7 V at typical
(scratch copy of the supply deck). More than half of each device's charge reaches the load.

Attempt 2 sized the dummies from the measured share (NMOS 12 um, PMOS 27 um): +0.04 and -0.06 mV
at the two ends at typical, but +0.36 mV at 1.1 V and -0.57 mV at 1.7 V at slow and slow_hot
(supply bench at every corner, both modes, levels 0.5, 1.1 and 1.7 V). The weak pull-down of
``gate_n`` (0.5 um by 2 um) let the NMOS turn off over several nanoseconds, so its share of the
charge changed with the level and the supply and no fixed dummy could follow it.

Attempt 3 gave both switch edges strong drivers (``gate_b`` pull-up 6 um, ``gate_n`` pull-down
4 um by 0.6 um), which keeps each device's share nearly the same at every level and corner, and
fitted the dummies to it on the typical corner: the NMOS dummy at 8 um (about half) and the PMOS
dummy at 17.5 um. The step is now -0.16 to +0.06 mV at 0.5, 1.1 and 1.7 V, every corner, both
modes, on the schematic (supply bench, the same sweep). The settling time at slow_hot did not
move (1.686 and 0.930 us, settle bench) and the wake at typical is unchanged (4.75 us). The
row sleep_step now holds it at all three levels.

Committed fit differed from its rebuild on another machine
----------------------------------------------------------

The sign-off's rebuilt check failed in a clean-clone CI run: ``make size-check`` wrote the same
fitted n, Kp, Vth and Ispec as ``sizing/ekv_fit.json``, but four of its error figures moved in
the third digit (an ID error of 1.806 % against 1.803 %, 2.255 % against 2.256 %). The committed
file had been written on an earlier machine; two rebuilds on this one came out byte-equal to each
other, and the difference between the machines was not traced further. The error figures are
worst cases over an interpolated grid, so they carry the sweep's last digits. They are now
written at two significant digits, the parameters still at four, and the fit was written again
with ``make size``; the sizes and the headroom table did not change.

Charge-balance dummy stopped two benches
----------------------------------------

The first clean-clone CI run after the gate's dummies went in lost the wake bench at typical
(the asleep operating point failed: gmin stepping, source stepping and the transient fallback
all gave up, "trouble with node ibias") and the model bench at typical in both modes (the
model's loop gain came out as -1 at 100 kHz and 1e12 at 1 GHz, so no crossover was found). Both
ran with the extracted core; the schematic runs had passed. Taking the PMOS dummy out of a copy
of each deck cleared both. In the model's loop deck the dummy also worked with its gate on a
fixed rail, or with its gate line given a capacitor of its own, but not on ``gate_n``, where it
shared the line with ``xmn`` and the ``opened`` NOR; the cause inside ngspice was not traced.
A 1 ohm strap between the dummy's drain and source, tried first, cleared the loop but was an
ideal resistor inside the IP and did not clear the wake bench, which needed 300 Newton steps
(``itl1``) on top. The PMOS dummy now has a driver of its own, a copy of the NMOS gate driver,
and neither the strap nor the extra steps are needed: the wake bench at typical gives 4.752 us
in both modes, the model bench at typical 0.54 and 0.91 % agreement, and the sleep step is
-0.153 to +0.065 mV at every corner, level and mode on the schematic (``signoff sim
signoff/kadwakebuffer.toml supply --schematic --corner typical,slow,slow_hot,fast_hot,skewed_cold
--at fast=0,1 --at level=0.5,1.1,1.7``).

Model's loop deck and the supply bench stopped at other corners
---------------------------------------------------------------

The next clean-clone CI run, with the PMOS dummy on its own driver, lost the model bench at slow
in both modes (the same singular AC solution, gain -1 at 100 kHz) and the supply bench at
fast_hot in the 1 us mode with the load at 1.7 V (timestep too small at 13.0015 us, as the gate
closes, "trouble with node ibias"). In a copy of each deck almost any small change moved the
failure away, so neither was a fault of the circuit but a fragile solution.

The model's loop deck broke its loop with 1e9 H and injected through 1 F, which puts entries
some twenty decades apart into the AC matrix. It now closes the loop at DC through a buffered
low-pass copy of OUTA (1e6 ohm into 1 F) and injects with a voltage source in series with VINN,
which loads neither node. At typical and slow in both modes the fitted slew current, gm and
agreement came out as before to the printed digits (``signoff sim signoff/kadwakebuffer.toml
model --corner typical,slow --at fast=0,1``: 0.73 to 1.02 %).

The supply bench ran at ngspice's default relative tolerance of 1e-3, which is 1.7 mV at a load
of 1.7 V, against a step of a few tens of microvolts. On the failing deck, gear and trapezoidal
integration gave +0.05 and -0.165 mV at that tolerance, and both gave +0.049 mV at 1e-5, where
the timestep failure also went. The bench now runs at 1e-5 (about 40 s a run in place of 8 s).
The figures in the note on the gate's charge above were taken at the old tolerance; at 1e-5
with the extracted core the step is -0.164 to +0.060 mV at 0.5, 1.1 and 1.7 V, every corner,
both modes (``signoff sim signoff/kadwakebuffer.toml supply --corner
typical,slow,slow_hot,fast_hot,skewed_cold --at fast=0,1 --at level=0.5,1.1,1.7``).

CI over its half hour
---------------------

With the supply bench at the tighter tolerance, a clean-clone run of ``.ci/run`` took 30 min
14 s, over the half hour that the project allows it; the four linearity records ran one after
another for 11 min of it. They write to folders of their own and run one ngspice thread each,
so ``make linearity`` now starts them side by side and waits for all four: 3 min 10 s on this
machine, with the same figures to the printed digits.

Datasheet left the offset row blank
-----------------------------------

The datasheet that a clean-clone CI run wrote had no mode, typical or worst value on the input
offset row, while the sign-off's own table had 0.84 and 0.89 mV. The sign-off writes the place of
a sampled row as "typical fast=0, sigma of 30 samples", and the generator took "0," as the mode,
which matched neither. It now reads what follows a comma as a note and keeps it in the place
(``tests/test_datasheet.py``), and the next CI run's datasheet has the row in both modes.

Shifter stays on as VDDD browns out (unmet)
-------------------------------------------

With VDDD falling slowly under a shifter that is on, the VDDD-loss detector trips only at
0.49 V (fast_hot) to 0.68 V (skewed_cold), so the whole buffer stays awake with its logic supply
at 0.6 V. After the trip the input, still at VDDD, pulls the latch against its clear, and the
shifter draws 0.1 to 1.3 uA from VDDA until VDDD is near 0.3 V (a scratch staircase of VDDD from
0.9 V to 0 V in 0.1 V steps, every corner). The lvlshift bench now browns out a second shifter
(VDDD from its level to 0.7 V and on to 0 V in 50 mV steps held 6 us each, the driver's output
high and following it), and the row brownout_draw (our own) holds the VDDA draw at the end of
each level within 30 nA, so that three shifters and the sleeping core stay under the 100 nA of
power-down. It prints no figure where out is still high at any level, and with the shifter as
built out stays high at 1 (slow, skewed_cold) to 5 (fast_hot) of the levels. The row stands on
the open list.

Raising the trip is the easy half. With the detector's NMOS at 0.3/10 um in series with
0.3/5 um in place of 1/0.6 um, a DC sweep of the detector alone puts the trip at 0.76 V
(slow_hot) to 0.99 V (skewed_cold), 86 mV under the 1.08 V of skewed_cold. But once the
detector has cleared the latch, out falls and takes the detector's supply with it, and the input
at 0.7 V pulls the latch again. Three attempts at a memory that keeps the shifter off failed, and
a fourth without one:

1. A lockout latch set by the detector, which cut the set path, with the detector still clearing
   the main latch itself. The main latch cleared and out fell before the lockout had flipped, so
   the set path stayed open and drew 3.8 to 13.8 uA at 0.7 to 0.8 V.
2. The lockout clearing the main latch only once it had committed, armed again by a low input
   with VDDD present, a disabled shifter always armed. On the staircase it held the draw to 0.04
   to 0.23 nA at every corner, with 1.6 to 2.3 pC and a 134 to 436 uA peak at the trip. But a
   latch that the input cannot reset has a second DC solution with the input high, the shifter
   locked out, and ngspice found it: the INL bench read an offset of 1.58 V at slow_hot, the
   model's drive deck at typical came up with the gate's shifter locked, and nodesets on
   ``armed`` and ``armed_b`` did not help, because almost every deck reaches its operating point
   by gmin stepping, which starts afresh without them.
3. The lockout made asymmetric so that gmin stepping settles it armed. A pull-up on ``armed``
   of 0.6/0.5 um against 0.3/2 um settled every INL run armed but stopped the lockout locking at
   slow (746 nA at 0.7 V); 0.45/2 and 0.6/2 um locked at every corner but left the loop decks of
   the core and of the model with the lockout locked (skewed_cold, 1 us mode, 105 C) or half-way
   at 1.3 V (typical). An operating point by ngspice's transient start-up settled it armed, but
   the loop decks close their loop through 1e9 H, which no transient start-up settles.
4. A static gate with no second state at VDDD's levels. A node ``brown`` is pulled up from VDDA
   through a 0.3/10 um diode, a 0.3/2 um PMOS on VDDD and a switch on ``in_b``, and held low by
   three 0.3/10 um NMOS on VDDD in series. ``in_b`` is a ratioed copy of the input (a 6/0.6 um
   NMOS on the input against a 0.3/10 um PMOS fed from a diode of its own), so the gate draws only
   while the input is high. Two inverters fed from the first diode sharpen ``brown`` into
   ``cleared``, which clears the latch. The first version also cut the set path with a 6/0.6 um
   NMOS in series with xm1, on the first inverter's output. It met the draw at every corner
   extracted, but the loop decks at typical and slow no longer reached their operating point (OUTA
   at 3.30 V after the transient start-up) and the model's drive deck lost its fit. With the cut's
   gate tied to VDDA the extracted loop deck converged, so gmin stepping had held that gate, fed at
   nanoamps, low while the core settled. The second version leaves the set path as it was and feeds
   xm1's gate from the input through a 2/0.5 um PMOS with its body on VDDD, which ``cleared`` turns
   off while a 1/0.6 um NMOS grounds the gate. Drawn in the present manner (DRC and LVS clean,
   6783 um2 against 2142 um2) and extracted, it met brownout_draw at every corner.

   =========== ======== ============ ========== =========== ======= ======== ============
   Corner      Draw     VDDD loss    Rise delay Fall delay  On draw Off draw brown at VDDD
   =========== ======== ============ ========== =========== ======= ======== ============
   typical     8.2 nA   0.33 us      4.2 ns     11.5 ns     78 nA   3.7 nA   0.07 V
   slow        3.5 nA   0.86 us      7.1 ns     14.9 ns     10 nA   2.6 nA   0.01 V
   slow_hot    14.6 nA  0.78 us      7.4 ns     19.9 ns     41 nA   5.2 nA   0.06 V
   fast_hot    23.6 nA  0.15 us      3.2 ns     10.9 ns     195 nA  5.1 nA   0.17 V
   skewed_cold 2.3 nA   0 us         5.8 ns     13.1 ns     300 nA  4.5 nA   0.97 V
   =========== ======== ============ ========== =========== ======= ======== ============

   The off draw is taken 2.5 us after the input falls (0.05 to 0.21 nA on the shifter as built),
   and the trip costs a 74 to 131 uA peak. The trip moves by about 0.2 V over the corners, 0.12 V
   of it with VDDA from 3.0 to 3.6 V, so ``brown`` already sits at 0.97 V at skewed_cold's 1.08 V.
   At typical in both modes, and at slow and slow_hot where run, the loop, supply and INL benches
   met their rows with figures like those of the shifter as built (the same phase margins at
   typical, 93.18 against 93.0 uA of active current, 3.7 against 2.7 nA of power-down). But at
   slow the INL deck in the 1 us mode found no operating point at all (gmin, source and transient
   stepping failed) and the drive deck in the 2 us mode lost its fit again. On copies of that INL
   deck, dynamic gmin stepping failed with two or three of the shifters on the new netlist, also
   with the gate's clear or its pull-up tied off or with xm1 back on the input, and passed with all
   three as built. That points at the gate's nodes, biased at femtoamps when cold, rather than at
   its logic.

The figures of attempt 4 come from ``signoff sim signoff/kadwakebuffer.toml lvlshift --corner NAME``
after ``make layout``, and ``signoff sim signoff/kadwakebuffer.toml BENCH --corner NAME --at fast=N``
for the inl, loop, supply and model_drive benches (extracted). The second version ran those at
typical and slow in both modes and at slow_hot (supply in the 2 us mode only), and the run was
stopped there once slow had failed, so fast_hot and skewed_cold were not run. The first version ran
them at typical in the 2 us mode extracted, and as an earlier sizing at typical and slow on a
scratch copy whose configuration simulated the shifter's schematic. The convergence trials were
``ngspice -b`` runs on copies of the decks' run folders.

The shifter is as it was before these attempts. Attempt 4 shows that a static gate on the input
and VDDD keeps a browned-out shifter off within 30 nA at every corner without a second state, but
its nanoamp nodes are enough to make the benches' operating points fail at slow. A fix needs either
such a gate whose nodes stay well defined under gmin stepping when cold, or benches that reach
their operating point from a sleep, and the row stays open.

The same work moved two bench details that stay. The wake bench's asleep operating point failed at
typical with the gate or the shifters extracted ("trouble with node ibias"), and the supply bench's
at skewed_cold. The 5 uA reference into IBIAS was an ideal current source, so with the bias diode
off nothing limited the node. Every bench now takes it through a PMOS mirror from the reference
supply (4/4 um), and the asleep decks also run ``itl1=300``.

Extracted gate left its coupling on the held load
-------------------------------------------------

With the output gate first drawn like the core, the sleep step at slow reached -1.17 mV at 1.7 V
(-0.54 mV at 1.1 V, -0.08 mV at 0.5 V). Runs that dropped single capacitors from the extraction
showed three terms: 14 fF from OUTA to VOUT gave -1.58 mV, because the clamp pulls OUTA to VSS
once the gate is open, the coupling of ``gate_b`` gave +2.0 mV, and those of ``gate_n`` and
``gate_nd`` gave -1.43 mV. VOUT now runs on its own spine and on tracks under the rows, and the
columns of the switch and dummy units are split so that OUTA leaves upward and VOUT downward,
which brought OUTA to VOUT down to 1.51 fF. The step was then -0.230 to -0.008 mV at slow and
fast_hot, and with the PMOS dummy retuned from 17.5 to 16.5 um it is -0.154 to +0.136 mV at every
corner, level and mode (supply bench, core, gate and shifters extracted).

The kit's generator draws 0.063 um2 of Metal1 on a 0.3 um finger, under the 0.09 um2 of M1.d
(four markers on the gate), so the row helper widens it to 0.5 um. Extraction put about 24 fF
on each of the shifter's latch nodes, and its rising delay went from 1.26 ns on the schematic to
2.11 ns at typical.

Model fits
----------

- The model's wake stopped at the enable edge with "timestep too small" on the VDDA branch at
  slow_hot in the 1 us mode, because ``ddt()`` sat inside the product that forms the
  transconductor's current. A node of its own now holds the tail capacitance's current as a share
  of ``islew``, and the wake ran (2.712 us against the transistors' 2.765 us).
- The bias lag was first fitted at 1.2 ns, because the half-way crossing of the wake's supply
  current fell on the shifters' switching spike at the enable edge; the last half-way crossing
  fell on a plateau at about 47 of 93 uA, with the tail on and the mirror not yet. The fit now
  takes the first instant that the current stays above its final value for 100 ns, which is when
  the load starts to slew, and the wake agrees within 1.8 %.
- A cubic static error alone missed the bend at 0.5 V that the lower output limit puts into the
  range (2 uV residual at slow_hot, 1 us mode). The limits and the error are now fitted in turn,
  each with the other's share taken out, and the residual fell to 0.21 uV.
- A three-parameter soft limit could not follow the top of the follower's sweep, which
  saturates faster than exponentially. Each limit now carries ``islew`` at its knee, with the
  knee and the softness fitted in volts, within 4.2 mV from 0 V to VDDA.
- With the slew current from the output current alone the model was 3.4 % fast on the rising
  step and 2.9 % slow on the falling one at slow_hot in the 1 us mode, because the pair's common
  source holds 1.45 pF that slows rising slews and starts falling ones early. The model carries it
  as ``ctail``, fitted from an AC run, and the errors fell to 1.1 and 1.8 %.

CI over its half hour again
---------------------------

The clean-clone run of ``.ci/run`` with the gate and the shifters drawn took 33 min 33 s. The
buffer's planted faults took 13.8 min of it, and the tail fault's entry on the model's slew
current alone 13.7 min, because the model bench sizes its records from the fitted slew current
and the fault cuts that to a quarter, so each of its transistor and model records runs about four
times as long. The other faults were done within 4 min. The linearity records took 5.3 min, as
each refits the model before its record. Two changes cut both.

The slew-current rows now read a bench of their own, ``model_drive``, which runs the model
bench's drive fit alone (``scripts/model_bench.py --drive``): one DC sweep and one short AC run
at each corner, which a faulty tail leaves as short as a sound one. It prints the same
``islew_ua`` that the card takes, so the rows judge the same figure as before. On a scratch copy
with the tail patch applied it printed 5.26 uA at typical in the 2 us mode (``signoff sim``, one
corner), against 20.66 uA at slow_hot on the sound core. The whole run's time is in the README.

The linearity records each ran the model bench again before the record, and took 5.3 min side by
side. In CI they now take the fits that the sign-off's model bench has just made at the same
corner and mode (``make linearity LINEARITY_FITS=build/signoff/kadwakebuffer``), which are also
the fits that ``make cards-check`` compares. On the fit of a ``signoff sim`` model run at slow_hot
in the 1 us mode, ``scripts/linearity.py slow_hot --fast 1 --fits`` took 170 s and gave the same
sampled INL (0.06375 mV) and worst step error (-0.06858 mV) as the record that fitted its own.

With both changes, the next clean-clone run of ``.ci/run`` was green in 25 min 51 s. The buffer's
planted faults took 290 s, the tail fault's entry on the slew current among them, and the four
linearity records 184 to 198 s each, side by side, with the same figures as before. The run after it,
on the same design with the linearity script reading the fits through the cards' reader, was
green in 26 min 46 s with the same figures.

Shifter's VDDD-loss row read as not measured
--------------------------------------------

A ``signoff sim`` run of the lvlshift bench at typical printed ``vddd_loss_off_us`` of 0.036 us
and reported the row as not measured, because a figure some 3000 times under its 100 us limit
looks to the sign-off like a figure in the wrong unit. The detector does clear the latch within
nanoseconds to a microsecond, so the figure is right as printed, and the lvlshift bench now names
it in ``as_printed`` (in the sign-off's configuration and in the crossings', which must match).
The same run then gave the row as met at 0.036 us.

FAST_EN held high asleep drew tens of microamps
-----------------------------------------------

The supply bench fed the enables' kit buffers from a supply of their own and summed VDDA and
VDDD only, so the current that a high FAST_EN sends into its pin in power-down was counted
nowhere. With the buffers moved onto VDDD, as a host's logic would have them, the bench read
80133 nA of power-down current at fast_hot in the 1 us mode with the load at 1.7 V, 80095 nA of
it into FAST_EN, against the specification's 100 nA (``signoff sim signoff/kadwakebuffer.toml
supply --corner fast_hot --at fast=1 --at level=1.7``).

The mode's shifter is enabled by ``awake``, so it is disabled in power-down, and xm16 then holds
``latch`` at VSS. The reset device xm2 has its gate on VDDD and its source on the input, so with
the input high and ``latch`` low it is on, and the input's driver feeds xm2 and xm16 in series to
VSS. The set side already reached ``latch_b`` through xm15 on ``enable``, but the reset side had
no such device. The other two shifters are always enabled, so only FAST_EN showed it.

xm2 now reaches ``latch`` through xm17, an NMOS of 6 um by 0.6 um in two fingers on ``enable``,
matched to xm15, so a disabled shifter has both pull-downs cut and its input draws leakage only.
The layout script places xm17 in the NMOS row with the node between the two on a track of its
own, and the planted keeper fault's patch carries the new context. The first attempt met the row.
The same deck at fast_hot with the load at 0.5 V then read 37.6 nA in the 1 us mode, 0.034 nA of
it into FAST_EN and 32.2 nA drawn by the three kit buffers themselves, and 38.9 nA in the 2 us
mode. The bench now prints the buffers' share (``buffers_na``) and FAST_EN's pin current apart,
and the datasheet's supply table gives the buffers' share in both modes.

The shifter's own sign-off (``signoff run signoff/lvlshift.toml``, extracted) before and after
the change still ends SIGNOFF PASS, with 17 devices and 8 ports matched in LVS, 109 fF of wiring
and 2198 um2 against 2142 um2. Its brown-out copy stays high at the same number of held levels at
every corner, and the lvlshift bench now prints ``brownout_trip_v``, the held level of VDDD at
which the detector first takes ``out`` low, which came out the same before and after. The falling
delay grew by about a tenth, because the falling input now pulls ``latch`` down through two
devices in series, but no row binds it.

=========== ============= ============= ================= ============== ===============
Corner      Rise delay    Fall delay    VDDD-loss off     Levels high    Trip level
=========== ============= ============= ================= ============== ===============
typical     2.11, 2.15 ns 8.49, 9.47 ns 0.036, 0.045 us   3, 3           0.55 V
slow        3.31, 3.38 ns 10.4, 12.0 ns 0.164, 0.174 us   1, 1           0.65 V
slow_hot    3.83, 3.90 ns 14.4, 16.2 ns 0.205, 0.215 us   4, 4           0.50 V
fast_hot    1.68, 1.70 ns 8.34, 9.13 ns 0.058, 0.065 us   5, 5           0.45 V
skewed_cold 3.10, 3.08 ns 9.20, 10.9 ns 0, 0 us           1, 1           0.65 V
=========== ============= ============= ================= ============== ===============

Each pair is before, then after. The brown-out charge from the start of the fall is 0.195 to
0.862 pC against 0.204 to 0.880 pC before. ``make latchup`` still puts every N+ area of the
shifter within 3.00 um of a tie.

The model's cards moved with the shifter. Fitted again by the model bench at every corner and mode
(``signoff sim signoff/kadwakebuffer.toml model``, one corner and mode a run), the bias start-up
lag ``tau_bias`` changed in eight of the ten cards: by 0.01 to 0.02 us in five, and by -0.05 us
(slow, 2 us mode), +0.08 us (slow, 1 us mode) and -0.14 us (skewed_cold, 1 us mode) in the other
three. The transistors' own time from BIAS_EN to the band in the bench's wake deck moved with it,
from 2.633 to 2.532 us at skewed_cold in the 1 us mode. That deck reaches its operating point only
by ngspice's transient fallback at slow and at typical in the 2 us mode, with the old shifter as
with the new, and now also at skewed_cold in the 1 us mode, where the same deck with the old
shifter's extraction converged by gmin stepping (``ngspice -b`` on copies of the deck). The new
shifter adds a node between two off devices while FAST_EN is high asleep (between xm2 and xm17),
which may be what defeats gmin stepping there; that was not traced further. The start that the
fallback leaves sets where the wake begins, so these cards carry it. The committed cards were
written again from those fits, and every agreement row held (0.67 to 1.25 %).

The clean-clone run of ``.ci/run`` after the change was green in 27 min 46 s. At fast_hot the
power-down row read 38.9 nA in the 2 us mode and 37.6 nA in the 1 us mode, of which the three
kit buffers drew 33.5 and 32.2 nA, and the shifter's rising delay 3.90 ns at slow_hot. Two
figures of that run moved for reasons other than the shifter's own behaviour:

- The input offset sigma of the 30 fixed-seed samples read 0.86 mV in the 2 us mode and
  0.80 mV in the 1 us mode, against 0.67 mV in both before. The extracted shifter stands ahead
  of the core in the simulated netlist, and its new device takes mismatch draws of its own, so
  each device of the core draws another sample from the same seeds. A 30-sample sigma carries
  about 13 % of standard error, so the two figures are about two standard errors apart. No run
  checked this further.
- The sign-off noted that some runs of the supply bench (the slow and skewed_cold corners, and
  typical in the 1 us mode) and of the wake bench at typical reached their operating point only
  by ngspice's transient fallback. The same supply deck at slow in the 2 us mode with the load
  at 0.5 V fell back too with the old shifter, with the buffers on a supply of their own, and
  with both (``ngspice -b`` of an ``op`` on copies of the deck), so the fallback is older than
  this change, and it stays open. The fallback also sets the power-down figure away from
  fast_hot. Runs that fell back left 2.7 to 2.9 nA on VDDA 8 to 10 us into the run (typical in
  the 1 us mode, skewed_cold in the 2 us mode), while the runs that converged by gmin stepping left
  0.02 nA (typical in the 2 us mode, skewed_cold in the 1 us mode). The datasheet's supply
  table therefore shows 0.31 and 3.01 nA at typical and 2.99 and 0.07 nA at skewed_cold.
