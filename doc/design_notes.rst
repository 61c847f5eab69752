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

Level shifter left on when VDDD is lost
---------------------------------------

The keepers of the level shifter make it power up off with VDDD absent at every corner
(``benches/lvlshift.sp`` with VDDD at 0 V). A shifter that was on when VDDD went away, though,
returns to off only as the leakage of its keeper PMOS outweighs that of its pull-down: about
0.14 ms at fast_hot, 1 ms at slow_hot, 50 ms at typical and never when cold (scratch runs of the
shifter alone). Static CMOS with no current drawn cannot tell VDDD absent from a low input, and a
keeper that fights the on state draws microamps against the power-down budget. In normal use the
sequencer drops both enables before VDDD is switched off, so the case is left open on the
pending list.
