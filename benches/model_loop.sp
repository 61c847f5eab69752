kadwakebuffer loop gain for the model fit, gate closed into 15 pF and gate open
.include ../circuits/kadwakebuffer.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param gate=1 fast=0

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
vbias_en bias_source 0 {vddd}
rbias_en bias_source bias_in 1k
xbuf_bias bias_en bias_in vlogic 0 sg13g2_buf_1
vgate_en gate_source 0 {gate * vddd}
rgate_en gate_source gate_in 1k
xbuf_gate gate_en gate_in vlogic 0 sg13g2_buf_1
vfast_en fast_source 0 {fast * vddd}
rfast_en fast_source fast_in 1k
xbuf_fast fast_en fast_in vlogic 0 sg13g2_buf_1

vsource source 0 1.1
rsource source vin 50

* The loop closes at DC through a low-pass copy of OUTA (1e6 ohm into 1 F, a corner of 0.16 uHz)
* and opens for AC, where VINN is the injection alone, so the injection sees the loop gain. The
* buffers load neither node. An inductor of 1e9 H with 1 F of injection, as the sign-off's loop
* bench has, gave a singular AC solution on the model's deck at some corners.
xdut vdda vddd 0 ibias vin vinn outa vout bias_en gate_en fast_en kadwakebuffer_open

ebreak lowpass_in 0 outa 0 1
rbreak lowpass_in lowpass 1e6
cbreak lowpass 0 1
einject vinn inject lowpass 0 1
vinject inject 0 dc 0 ac 1
cload vout 0 15p

.control
save v(outa) v(vinn)
ac dec 20 1 1g
let loop_gain = -v(outa) / v(vinn)
wrdata loop_closed.txt loop_gain
alterparam gate=0
reset
ac dec 20 1 1g
let loop_gain = -v(outa) / v(vinn)
wrdata loop_open.txt loop_gain
.endc
.end
