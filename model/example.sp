kadwakebuffer on its behavioural model, a 0.5 to 1.7 V step into 15 pF through the gate

* settling mode
* fast=0 is the 2 us mode and fast=1 the 1 us mode. It sets FAST_EN and picks the card of that
* mode, because a card is fitted in one mode only. A card of another corner goes with the kit's
* sections, temperature and supplies of that corner.
.param fast=0
.if (fast == 1)
.include cards/typical_1us.spice
.else
.include cards/typical_2us.spice
.endif

* kit and compiled model
.control
pre_set num_threads=1
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi ../build/model/kadwakebuffer.osdi
.endc
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 27
.param vdd=3.3 vddd=1.2

* the top level, with the kit's gate and level shifters around the core's model
.include kadwakebuffer_model.spice
.include ../circuits/tgate.spice
.include ../circuits/lvlshift.spice

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vlogic vlogic 0 {vddd}
vref_supply vref_supply 0 {vdd}
* The 5 uA comes through a PMOS mirror, so IBIAS has a real compliance when the bias diode is off.
iref ref_gate 0 5u
xref_diode ref_gate ref_gate vref_supply vref_supply sg13_hv_pmos w=4u l=4u ng=1
xref_out ibias ref_gate vref_supply vref_supply sg13_hv_pmos w=4u l=4u ng=1

* enables from kit buffers
ven en_source 0 {vddd}
ren en_source en_in 1k
xbuf_bias bias_en en_in vlogic 0 sg13g2_buf_1
xbuf_gate gate_en en_in vlogic 0 sg13g2_buf_1
vfast_en fast_source 0 {fast * vddd}
rfast_en fast_source fast_in 1k
xbuf_fast fast_en fast_in vlogic 0 sg13g2_buf_1

* input step with a real edge and source impedance
vstep step 0 pwl(0 0.5 1u 0.5 1.01u 1.7)
rsource step vin 50

xbuffer vdda vddd 0 ibias vin vout bias_en gate_en fast_en kadwakebuffer_model
cload vout 0 15p

.options reltol=1e-5 method=gear
.control
save v(vout) v(vin) i(vdda)
tran 2n 8u
meas tran supply avg i(vdda) from=6u to=8u
let supply_ua = -supply * 1e6
print supply_ua
wrdata example.txt v(vout) v(vin)
.endc
.end
