kadwakebuffer supply current asleep and awake, and the step that sleep entry leaves on the load
.include ../circuits/kadwakebuffer.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param fast=0 level=1.7

* supplies, the IP's own apart from the bench reference's
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref_supply vref_supply 0 {vdd}

* The bench reference is off while asleep and comes on with the bias.
* The 5 uA comes through a PMOS mirror, so IBIAS has a real compliance when the bias diode is off.
iref ref_gate 0 pulse(0 5u 10u 100n 100n 22u 100u)
xref_diode ref_gate ref_gate vref_supply vref_supply sg13_hv_pmos w=4u l=4u ng=1
xref_out ibias ref_gate vref_supply vref_supply sg13_hv_pmos w=4u l=4u ng=1

* enables from kit buffers
* The buffers run on VDDD itself, so VDDD's figure counts the current into every enable pin and
* the buffers' own leakage. buffers_na is their share, the pins' current included. BIAS_EN and
* GATE_EN drop on one edge at 32 us as the sequencer drops them.
vbuffers vddd vddd_buffers 0
vbias_en bias_source 0 pwl(0 0 10u 0 10.005u {vddd} 32u {vddd} 32.005u 0)
rbias_en bias_source bias_in 1k
xbuf_bias bias_en bias_in vddd_buffers 0 sg13g2_buf_1
vgate_en gate_source 0 pwl(0 0 13u 0 13.005u {vddd} 32u {vddd} 32.005u 0)
rgate_en gate_source gate_in 1k
xbuf_gate gate_en gate_in vddd_buffers 0 sg13g2_buf_1
* mode, held through power-down
vfast_en fast_source 0 {fast * vddd}
rfast_en fast_source fast_in 1k
xbuf_fast fast_drive fast_in vddd_buffers 0 sg13g2_buf_1
* FAST_EN's own pin current, printed apart
vfast_pin fast_drive fast_en 0

* input, which the load holds after sleep entry
vsource source 0 {level}
rsource source vin 50

xdut vdda vddd 0 ibias vin vout bias_en gate_en fast_en kadwakebuffer

cload vout 0 15p

* The sleep step is some 1e-5 of the held level, so the tolerance is tightened to match: at the
* default 1e-3, gear and trapezoidal integration differed by 0.2 mV on the step, and one run in
* thirty stopped on a timestep too small as the gate closed.
.options method=gear reltol=1e-5 itl1=300
.control
save v(vout) v(xdut.outa) i(vdda) i(vddd) i(vbuffers) i(vfast_pin)
tran 5n 36u
let supply = -i(vdda) - i(vddd)
meas tran powerdown_a avg supply from=8u to=10u
meas tran buffers_a avg i(vbuffers) from=8u to=10u
meas tran fast_pin_a avg i(vfast_pin) from=8u to=10u
meas tran active_a avg supply from=26u to=31u
meas tran outa_asleep find v(xdut.outa) at=9u
meas tran vout_awake find v(vout) at=31.9u
meas tran vout_asleep find v(vout) at=35.9u
let powerdown_na = powerdown_a * 1e9
let buffers_na = buffers_a * 1e9
let fast_pin_na = fast_pin_a * 1e9
let active_ua = active_a * 1e6
let sleep_step_mv = (vout_asleep - vout_awake) * 1000
print outa_asleep vout_awake powerdown_na buffers_na fast_pin_na active_ua sleep_step_mv
.endc
.end
