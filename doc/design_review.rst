Design review
=============

The plan of kadwakebuffer was reviewed before any design work against only the specification
and the plan. Concrete cases were worked through it by hand (headroom, range, stability,
start-up, the logic's sequences and the run time of the sign-off), and only faults that could
be shown were kept (rows 1 to 10). Once the whole buffer met every binding row on its
schematic at the five corners, a second review read the later parts of the plan (the drawn
core, the model, the sequencer flow, the datasheet and the planted faults) against the built
circuits and the sign-off's own rules (rows 11 to 19). A third read the plan's settling mode
and sleep entry against the drawn core and the model (rows 20 to 33), and a review of the
landed buffer added the shifters' behaviour as VDDD browns out (row 34). The table keeps each case, the fix taken
into the plan and what covers it now. "Pending" means the covering run is not built yet, and
the case is on the open list in ``signoff/pending``.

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
       that is on when VDDD is lost is cleared by a small detector that runs from its own
       output (design notes, section Level shifter left on when VDDD is lost), and the
       project's own row vddd_loss_off holds its turn-off within 100 us of VDDD falling under
       0.4 V at every corner.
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
     - The cascode fault is planted with an entry aimed at the inl row, which does not catch
       it, and a second entry aimed at the project's systematic_offset row, which does (see
       below). The tail fault (row 23) is planted against the settle row and the model's slew
       current.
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
       judged schematics. Layout parasitics on the folding or mirror nodes could stretch the
       settling with DRC and LVS clean.
     - serious
     - The models configuration gets the core's layout key, so every locked row runs on the
       extracted core with the schematic gate and shifters. The core's own configuration of
       kind analog adds DRC, LVS, extraction and its phase-margin row.
     - The settle and settle_typical rows on the extracted core at every corner
       (``signoff run signoff/kadwakebuffer.toml``).
   * - 12
     - The kit's LU.b flags an N+ area only when no part of it lies within 20 um of a tie, so
       an 80 um strip tied at one end passes, while the rule bounds every part of the area.
     - serious
     - A short script of our own measures the distance of every part of every N+ area outside
       a well to the nearest P+ tie, and stands in under a 'tool:' row. The kit's deck judges
       the wide-metal spacing rules (M1.e, Mn.e, TM2.bR) as the layout rules state them, so no
       second checker is written for them.
     - ``tests/test_latchup.py`` runs the script on small layouts just inside and just
       outside 20 um, and ``make latchup`` runs it on the drawn core in CI.
   * - 13
     - The pair's bulk is on ``tail`` and the tail's on VDDA, so the tail units around the pair
       in one N-well cannot match the schematic in LVS. Tying that well to VDDA would also
       cost the 0.1 V of body effect that the headroom at 1.7 V relies on.
     - serious
     - The pair and its dummies sit in an N-well of their own tied to ``tail``. The tail units
       and the bias PMOS sit in a separate VDDA well.
     - LVS of the core in its own configuration (``signoff run signoff/core.toml``).
   * - 14
     - Once the core's layout key is set, the simulated core is the extraction of its GDS. A
       circuit fault that patches only the netlist then leaves settling and INL where they
       were, and the fault is reported as not caught.
     - serious
     - Each circuit fault patches ``layout/core.tcl`` too and rebuilds it with
       ``build = "make layout"``. The core's LVS must still match under the patch.
     - The faults check of the models configuration. The cascode patch changes
       ``circuits/ota.spice`` and ``layout/core.tcl`` together, and the core's LVS matches
       under it.
   * - 15
     - A model that takes its error against output level as v/a(v), with a(v) the small-signal
       gain at 0.5, 1.1 and 1.7 V, gives about twelve times the transistors' INL (0.097
       against 0.008 mV for 80 dB at mid-range and 74 dB at the ends). The follower's error
       grows as the integral of dv/a(v).
     - serious
     - The model's static error against output level is fitted from the inl bench's DC sweep
       at the same corner. The model bench prints the model's DC-sweep INL beside the
       transistors'.
     - The model bench prints both INL figures at its corner, and ``make linearity`` samples
       1024 levels on the fitted model at typical and slow_hot in CI.
   * - 16
     - The single-unit tail moves the transistors and the fitted model together, so
       model_agreement stays within 10% and no figure of the model is seen to move. A fault
       aimed at spec:settle does not run the model bench at all.
     - serious
     - A second entry for the same patch is aimed at a figure of the model alone (a goal on
       the fitted slew current, or a short command of our own), which passes on a clean copy.
     - The entry single_tail_unit_model_slew aims the same patch at the project's own
       slew-current row of the fitted model, which the bench model_drive prints from the drive
       fit alone.
   * - 17
     - The sign-off's values file says schematic for a bench whenever any of its cells has no
       layout. A datasheet built from it would publish the extracted core's settling as a
       schematic figure.
     - moderate
     - The datasheet takes the label from the configuration (core extracted, gate and
       shifters schematic, model rows model), with a short test on a sample values file.
     - ``tests/test_datasheet.py`` on a sample values file, and the datasheet that
       ``make datasheet`` writes in CI.
   * - 18
     - The kit's Magic generator for cap_cmim draws at most 30 um a side and clamps larger
       values, so a 36.5 um square MIM comes out 32% small and fails LVS.
     - moderate
     - Four units of 18.25 um square, in the schematic too (``xc1`` to ``xc4`` in the OTA).
     - LVS of the core in its own configuration.
   * - 19
     - The sign-off puts the extracted cells first in ``$SIGNOFF_NETLIST``, and ngspice keeps
       the first definition of a subcircuit. A model named ``core`` would simulate the
       transistors and agree with them by construction.
     - moderate
     - The model's subcircuit is ``core_model``, with its own wrapper.
     - ``tests/test_model_deck.py`` checks that the model's decks instantiate ``core_model``
       and no kit device.

   * - 20
     - By the plan's first tables the 1 us mode drew 139 to 150 uA at typical, against the
       100 uA active row, which names no mode.
     - serious
     - The 1 us mode runs a 40 uA tail, the pair at an inversion coefficient of about 1, sinks
       at 1.1 times the tail, about 8 uA of VDDA bias branches and a gate of at most 0.6 kOhm.
     - active_current at fast = 0 and fast = 1.
   * - 21
     - With the NMOS cascodes left whole, the 1 us mode runs them at twice the density and the
       sinks drop from 104 to about 83 mV over saturation at slow.
     - serious
     - The cascodes are switched in halves like the sinks, on a VBNC pass device and clamp of
       their own. The mirror stays whole.
     - The headroom table of ``make size`` in both modes, with its 100 mV and 50 mV checks in
       ``tests/test_sizing.py``, and the inl row in both modes.
   * - 22
     - An NMOS pass device on the tail's VBP line stays 0.32 to 0.51 V under its body-raised
       threshold, so the added tail units never turn on.
     - serious
     - PMOS pass devices on ``fast_b`` for lines that bias PMOS gates, NMOS on ``fast`` for VBN
       and VBNC.
     - settle_mode_1us at every corner, and the planted fault tail_pass_on_fast (the PMOS pass
       device driven by ``fast``).
   * - 23
     - A five-unit tail in the 2 us mode puts the fitted slew current over the project's own
       15 to 25 uA row and rewrites the lines that the tail fault's patch edits.
     - serious
     - The 2 us mode keeps a 20 uA tail. The slew-current row has a band around each mode's
       tail, and the tail fault builds the fixed half of one unit.
     - The model bench in both modes and the faults check.
   * - 24
     - In the 1 us mode the VBN line carries about twice the gate area, so the bias lines come
       up later than the 2.5 us of WAIT_BIAS allowed for at slow.
     - moderate
     - The wake bench prints when the bias lines are up (VBNC at 95%) and sets the counts for
       each mode from it: 15 and 30 cycles in the 2 us mode, 25 and 20 in the 1 us mode.
     - wake_time and wake_error at fast = 0 and fast = 1 at every corner.
   * - 25
     - FAST_EN held high through power-down keeps the third shifter on, and its VDDD-loss
       detector draws about 70 nA at fast_hot.
     - moderate
     - The mode's shifter flips only while the core is awake, so it is off in power-down.
     - powerdown_current at fast = 1.
   * - 26
     - The larger pair gives the 2 us mode a gate-open crossover of 20 to 22 MHz, with the
       folding pole at about twice it.
     - moderate
     - The 2 us mode binds the gate-open margin, and both modes are judged.
     - phase_margin_open and core_phase_margin_open at fast = 0 and fast = 1.
   * - 27
     - Sinks at 1.25 times the tail were 6.25 and 12.5 units of 5 uA, which cannot be built.
     - low
     - Sinks at 1.1 times the tail, in two equal halves of 22 fingers.
     - The netlist and the supply bench.
   * - 28
     - FAST was taken by one flop with no synchroniser, and nothing reported the mode.
     - low
     - FAST passes the two-flop synchroniser of PD's release, and FAST_EN is an output.
     - The sequencer bench's cases with FAST changing at the edge that leaves SLEEP and while
       READY.
   * - 29
     - PD cleared the bias while the gate was still turning off, and the step left on the held
       load reached -1.95 mV at skewed_cold. With the load at 0.5 V the gate's own charge
       injection left about -1 mV even with the bias held.
     - serious
     - The core holds its bias until the gate's ``opened`` flag rises, and dummies on the load
       side of the gate, switched by fast edges, take back its channel and overlap charge.
     - The project's own row sleep_step at 0.5, 1.1 and 1.7 V, at every corner in both modes.
   * - 30
     - The model has no VDDA current, wakes at the enable edge with no bias start-up and clamps
       at the open-loop swing.
     - serious
     - A VDDA current, a fitted bias start-up lag, limits from the follower's own DC sweep and
       committed cards.
     - The model bench prints, beside the transistors', a falling step, the rising step into
       10 pF and the time from BIAS_EN to the load in band in the row's mode, and the supply
       current; ``make cards-check`` in CI compares the committed cards under ``model/cards/``
       with the ones the sign-off just fitted.
   * - 31
     - The model's static error is a 7th-order polynomial fitted to a 7.6 uV span, and the
       agreement row judges the very step that gives the fitted slew and time constant.
     - serious
     - A low-order error fit held to 0.5 to 1.7 V, and slew and gm fitted from other runs.
     - model_agreement on the settle bench's step, which no fit uses: the static error is a cubic
       over the input range fitted with the output limits, gm and the second pole come from
       the loop deck, and the slew current from the output current with OUTA held.
   * - 32
     - The sinks were interdigitated ABAB, so their centroids stood about 23 um apart.
     - moderate
     - The sinks and their added halves in a common-centroid order.
     - offset_sigma and systematic_offset in both modes, on the extracted core.
   * - 33
     - The headroom table left out the diode-side mirror cascode M7, which sat 61 mV into
       triode at fast_hot.
     - moderate
     - Every stacked device in the table, M7 among them, with VBPC set so that M7 keeps its
       margin in both modes.
     - The headroom test of ``make size`` in both modes, and systematic_offset.
   * - 34
     - With VDDD falling slowly under an awake buffer, the shifters' VDDD-loss detector trips only
       at 0.49 V (fast_hot), so the buffer stays on at 65.7 uA, and after the trip the input
       still pulls against the clear, drawing up to about 1 uA until VDDD is under 0.34 V.
     - serious
     - None yet. A detector trip at 0.76 to 0.99 V with a lockout latch met the draw, but the
       latch's locked state is also a DC solution, which the benches' operating points found.
     - brownout_draw (our own row) on the lvlshift bench, the VDDA draw with VDDD held at every
       50 mV step from 0.7 V to 0 V at every corner, unmet and on the open list.
   * - 35
     - FAST_EN held high asleep drew 80 uA at fast_hot through the disabled mode shifter's reset
       device.
     - serious
     - A device on ``enable`` cuts the reset side, as xm15 cuts the set side.
     - powerdown_current at fast = 1, enables' buffers on VDDD.

The second review found the layout capacitance on the folding nodes small beside their 1 pF of
device capacitance, and the CI time within 30 minutes with the extracted core, the faults, the
model bench and the flow.

Cascode fault
-------------

The second review left open whether the cascode gates on VBN move INL past the 0.6 mV limit.
They do not. In a scratch operating-point run at typical the folding nodes fall to about 0.1 V,
and the open-loop gain of the loop bench drops from 81 to 51 dB. The follower's error, though,
changes little over the input range, so it shows mostly as an offset of 2.6 to 5.5 mV
(offset_mid_mv of the inl bench) and the INL stays far under the limit. The INL figures below
come from ``signoff sim signoff/kadwakebuffer.toml inl --schematic`` at each corner, without
and with ``tests/faults/cascode_gates_on_vbn.patch``.

.. list-table::
   :header-rows: 1

   * - Corner
     - INL, clean (mV)
     - INL, cascode fault (mV)
   * - typical
     - 0.005
     - 0.086
   * - slow
     - 0.004
     - 0.099
   * - slow_hot
     - 0.009
     - 0.092
   * - fast_hot
     - 0.011
     - 0.087
   * - skewed_cold
     - 0.007
     - 0.095

``signoff run signoff/kadwakebuffer.toml --only faults`` reports the inl entry as not caught,
and it stays on the open list as a miss. The same patch moves the systematic offset at 1.1 V
from 0.10 to 0.50 mV in the clean design to several millivolts (3.8 mV at typical on the
extracted core), so a second entry aims it at the project's own systematic_offset row (at most
1 mV in magnitude at every corner), which the same run reports as caught.
