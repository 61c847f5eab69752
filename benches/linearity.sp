kadwakebuffer 1024-level sampling sequence, 5 us track windows with the gate closed
.include ../circuits/kadwakebuffer.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include levels.spice

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vlogic vlogic 0 {vddd}
vref_supply vref_supply 0 {vdd}
iref vref_supply ibias 5u

* enables from kit buffers
ven en_source 0 {vddd}
ren en_source en_in 1k
xbuf_bias bias_en en_in vlogic 0 sg13g2_buf_1
xbuf_gate gate_en en_in vlogic 0 sg13g2_buf_1

* The input levels come from levels.spice as vlevels, a PWL source on node step.
rsource step vin 50

xdut vdda vddd 0 ibias vin vout bias_en gate_en kadwakebuffer
cload vout 0 15p

* The stop time is one lead-in window and 1024 track windows of 5 us.
.options reltol=1e-5 method=gear
.control
save v(vout) v(vin)
tran 50n 5125u
wrdata linearity.txt v(vout) v(vin)
.endc
.end
