kadwakebuffer 1024-level sampling sequence, each level tracked for the mode's settling time with the gate closed
.include ../circuits/kadwakebuffer.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param fast=0
.include levels.spice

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

* levels.spice holds vlevels, a PWL source on node step, and the end of its last window as record_end.
rsource step vin 50

xdut vdda vddd 0 ibias vin vout bias_en gate_en fast_en kadwakebuffer

cload vout 0 15p

.options reltol=1e-5 method=gear
.control
save v(vout) v(vin)
tran 50n $&record_end
wrdata linearity.txt v(vout) v(vin)
.endc
.end
