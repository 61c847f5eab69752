kadwakebuffer loop gain, broken at the inverting input
.include ../circuits/kadwakebuffer.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param cload=15p gate=1 fast=0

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

* The inductor closes the loop at DC and opens it for AC, so the injection sees the loop gain.
xdut vdda vddd 0 ibias vin vinn outa vout bias_en gate_en fast_en kadwakebuffer_open

lbreak outa vinn 1e9
cinject inject vinn 1
vinject inject 0 dc 0 ac 1
cload vout 0 {cload}

.control
save v(outa) v(vinn) v(vout)
op
print v(outa) v(vout)
ac dec 40 1 1g
let loop_gain = -v(outa) / v(vinn)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac gain_db find loop_db at=1
meas ac crossover_hz when loop_db=0
meas ac crossover_phase find loop_phase when loop_db=0
* The continuous phase can start a turn away, which would read 4 degrees as 364, so the margin is folded into +-180.
let pm_deg = 180 + crossover_phase
let pm_deg = pm_deg - 360 * floor((pm_deg + 180) / 360)
print gain_db crossover_hz pm_deg
wrdata loop.txt loop_db loop_phase
.endc
.end
