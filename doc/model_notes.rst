Model notes
===========

Each entry is a failure met while fitting the core's Verilog-A model to the transistors, with its
cause and its fix, and the run that showed each.

Model bench stopped on a core with a weak tail
----------------------------------------------

In a scratch copy with the tail built from one unit instead of four (netlist and layout script),
the model bench at typical stopped with "only 1.18 us of record after settling", because it fitted
the step from the settle bench's own deck, whose 8 us record ends too soon for a core that slews
at 5 uA. A bench that stops prints no slew current, so the one figure that should show the fault
was lost. The bench now runs its own step deck (``benches/model_step.sp``), the settle deck with a
12 us record. On the same scratch copy it printed ``islew_ua`` of 5.19 against 20.44 on the clean
core, settling of 5.83 us on the transistors and 5.87 us on the model (0.80 %), from
``signoff sim signoff/kadwakebuffer.toml model --corner typical``.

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
