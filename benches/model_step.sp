kadwakebuffer large step for the model fit, 0.5 to 1.7 V into 15 pF through the gate
.include ../circuits/kadwakebuffer.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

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

* input step with a real edge and source impedance
vstep step 0 pwl(0 0.5 1u 0.5 1.01u 1.7)
rsource step vin 50

xdut vdda vddd 0 ibias vin vout bias_en gate_en kadwakebuffer
cload vout 0 15p

* The record is half again as long as the settle bench's, so that a core with a weak tail still settles inside it.
.options reltol=1e-5 method=gear
.control
save v(vout) v(vin)
tran 2n 12u
wrdata settle.txt v(vout) v(vin)
.endc
.end
