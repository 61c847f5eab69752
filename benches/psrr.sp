kadwakebuffer rejection of VDDA ripple at the load, awake as a follower into 15 pF
.include ../circuits/kadwakebuffer.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param fast=0

* supplies and reference
vdda vdda 0 dc {vdd} ac 1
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

vsource source 0 1.1
rsource source vin 50

xdut vdda vddd 0 ibias vin vout bias_en gate_en fast_en kadwakebuffer

cload vout 0 15p

.control
save v(vout)
op
print v(vout)
ac dec 20 100 10meg
let rejection_db = -db(v(vout))
meas ac psrr_1k_db find rejection_db at=1k
meas ac psrr_100k_db find rejection_db at=100k
meas ac psrr_1m_db find rejection_db at=1meg
print psrr_1k_db psrr_100k_db psrr_1m_db
wrdata psrr.txt rejection_db
.endc
.end
