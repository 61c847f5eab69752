kadwakebuffer wake from BIAS_EN with the gate closed soon after, into 15 pF at 0 V, for the model fit and its check
.include ../circuits/kadwakebuffer.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param fast=0 record_end=8u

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
* The gate closes 0.2 us after BIAS_EN, while the bias is still coming up, so the time to the
* band holds the bias start-up as well as the slewing.
vbias_en bias_source 0 pwl(0 0 1u 0 1.005u {vddd})
rbias_en bias_source bias_in 1k
xbuf_bias bias_en bias_in vlogic 0 sg13g2_buf_1
vgate_en gate_source 0 pwl(0 0 1.2u 0 1.205u {vddd})
rgate_en gate_source gate_in 1k
xbuf_gate gate_en gate_in vlogic 0 sg13g2_buf_1
vfast_en fast_source 0 {fast * vddd}
rfast_en fast_source fast_in 1k
xbuf_fast fast_en fast_in vlogic 0 sg13g2_buf_1

* input, and the load precharged to 0 V
vsignal signal 0 1.7
rsignal signal vin 1k
xdut vdda vddd 0 ibias vin vout bias_en gate_en fast_en kadwakebuffer

cload vout 0 15p
.ic v(vout)=0

.options reltol=1e-5 method=gear itl1=300
.csparam record_end={record_end}
.control
save v(vout) v(bias_en) i(vdda)
tran 2n $&record_end
let supply = -i(vdda)
wrdata wake.txt v(vout) v(bias_en) supply
.endc
.end
