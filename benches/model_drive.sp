kadwakebuffer output current against the input difference, OUTA held, for the model fit
.include ../circuits/kadwakebuffer.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param fast=0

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

* The non-inverting input is swept about the inverting one, and OUTA is held at mid-range, so
* the pair is steered fully both ways and OUTA carries the whole tail current at either end.
vsource source 0 1.1
rsource source vin 50
vinverting vinn 0 dc 1.1 ac 1
vhold outa 0 1.1

xdut vdda vddd 0 ibias vin vinn outa vout bias_en gate_en fast_en kadwakebuffer_open

cload vout 0 15p

.control
save v(vin) v(vinn) i(vhold) i(vdda)
dc vsource 0.7 1.5 5m
let difference = v(vin) - v(vinn)
let output = i(vhold)
let supply = -i(vdda)
wrdata drive.txt difference output supply

* With the whole tail in the inverting side, the pair's common source follows VINN, and the
* current that its capacitance takes from the tail is missing at OUTA.
alter vsource dc=1.5
ac dec 10 1k 100k
let tail = i(vhold)
wrdata drive_tail.txt tail
.endc
.end
