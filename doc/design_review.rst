Design review
=============

The plan of kadwakebuffer was read, before any design work, by reviewers who had only the
specification and the plan. They worked concrete cases through it by hand (headroom, range,
stability, start-up, the logic's sequences and the run time of the sign-off) and reported
only faults they could show. A second reading of the plan and the specification later added
two cases (rows 11 and 12). The table keeps each case, the fix taken into the plan and what
covers it now. "Pending" means the covering run is not built yet, and the case is on the open
list in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - NMOS stack under OUTA at VOUT of 0.5 V at slow_hot. Sized at slow only, the sinks and
       cascodes leave the cascode about 60 mV of VDS, gain at 0.5 V drops to about 58 dB and
       INL reaches the limit.
     - serious
     - Sinks at IC 4 and cascodes at IC 0.3 at slow_hot. VBNC comes from a replica of a sink
       cascode over a triode device, sized so that both devices keep their margin hot and
       cold.
     - The headroom table of ``make size`` (``sizing/headroom.txt``, checked by
       ``tests/test_sizing.py``: at least 100 mV at slow, 50 mV at slow_hot and fast_hot) and
       the inl row at every corner.
   * - 2
     - VDDA up with VDDD at 0 V. The level-shifter latches have no drive and may settle
       enabled, so the buffer draws its full current with the gate closed and PD cannot act.
     - serious
     - Weak keepers return each shifter to off when VDDD is absent.
     - ``benches/lvlshift.sp`` run with VDDD at 0 V powers up off at every corner. A shifter
       left on when VDDD is lost returns to off only by leakage (about 0.1 ms at fast_hot, never
       when cold, in scratch runs of the shifter alone), which is listed, and the crossings run that keeps the case is pending.
   * - 3
     - Level shifters at sf, 3.6 V, 1.08 V and -40 C, which no corner covered. A slow NMOS
       with little overdrive faces a strong PMOS latch and may never flip, and RDY then rises
       with the load at 0 V.
     - serious
     - Fifth corner skewed_cold, with the shifter's pull-downs sized there.
     - Every row runs at skewed_cold, the wake rows among them.
   * - 4
     - The highest gate-open crossover (ff, 3.6 V, -40 C, smallest MIM) fell on no corner, so
       the 45 degree row would have been judged about a quarter below its worst crossover.
     - serious
     - The phase-margin rows run at -40 and 105 C at every corner.
     - phase_margin and phase_margin_open rows.
   * - 5
     - The planted circuit faults first proposed caught nothing (pair bulk on VDDA, a 3:1
       tail).
     - serious
     - Plant slips that clear a row by far: NMOS cascode gates on VBN, and the tail built from
       one unit instead of four.
     - Pending: the two circuit faults are not planted yet.
   * - 6
     - Power-down clears GATE_EN and BIAS_EN on one edge. The OUTA clamp can close before the
       gate's PMOS half opens and take charge from the array.
     - moderate
     - The clamp on OUTA is a series pair gated by the bias enable and by the gate's own
       ``opened`` signal, which rises only once both switch devices are off.
     - ``benches/supply.sp`` enters power-down after its active window and prints
       ``sleep_step_mv``.
   * - 7
     - With 7-bit counts the longest wait at 50 MHz is 2.56 us, short of the gate wait.
     - moderate
     - 8-bit counts.
     - The sequencer bench runs counts of 0, 1 and 255.
   * - 8
     - At 3.6 V the clamps, the gate and the shifters put VDDA across hv devices, which the kit
       rates only from L of 0.6 um (NMOS) and 0.5 um (PMOS).
     - moderate
     - Those lengths at least, on every hv device of the IP.
     - ``tests/test_netlist.py`` lists every hv device below them.
   * - 9
     - The power-down budget left out VDDD, where thin-oxide inverters leak tens of nA when
       hot.
     - moderate
     - VDDD devices in the IP are hv or stacked, and the supply bench sums VDDA and VDDD.
     - powerdown_current row.
   * - 10
     - The bias lines come up in series, about 1.8 us, against a 1.5 us budget.
     - moderate
     - WAIT_BIAS of 25 cycles at 10 MHz.
     - wake_time and wake_error rows.
   * - 11
     - The settling row binds the extracted core at every corner, but the only configuration
       judges schematics. Layout parasitics on the folding or mirror nodes could stretch the
       settling past 5 us at slow_hot with DRC and LVS clean.
     - serious
     - A configuration of kind analog for the drawn core runs the settle bench on the
       extracted core with the gate and the 15 pF load at all five corners, held to the same
       limit.
     - Pending: the core is not drawn yet.
   * - 12
     - The kit's latch-up rule LU.b and the wide-metal spacing rules (M1.e, Mn.e, TM2.bR) are
       left to the kit's deck alone, while a second measurement of our own is required. A
       deck that skipped or misjudged one would pass a bad layout.
     - moderate
     - A short script of our own measures the N+ to substrate-tie distance and the listed
       wide-metal spacings on the drawn core. It is tested on small layouts just inside and
       just outside each limit, and runs in CI.
     - Pending: the core is not drawn yet.
