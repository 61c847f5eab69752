kadwakebuffer wake-up from power-down into 15 pF at 0 V, sequencer by d_cosim
.include ../circuits/kadwakebuffer.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param fast=0

.options reltol=1e-5 method=gear itl1=300

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
* The 5 uA comes through a PMOS mirror, so IBIAS has a real compliance when the bias diode is off.
iref ref_gate 0 5u
xref_diode ref_gate ref_gate vdda vdda sg13_hv_pmos w=4u l=4u ng=1
xref_out ibias ref_gate vdda vdda sg13_hv_pmos w=4u l=4u ng=1

* input and load
vsignal signal 0 1.7
rsignal signal vin 1k
cload vout vss 15p
.ic v(vout)=0

xdut vdda vddd vss ibias vin vout bias_en gate_en fast_en kadwakebuffer

* clock, reset and power-down
vclock clock_source 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
rclock clock_source clock 50
cclock_load clock 0 5f
vreset reset_source 0 pwl(0 0 200n 0 202n {vddd})
rreset reset_source rst_n 1k
vpd pd_source 0 pwl(0 {vddd} 1u {vddd} 1.002u 0)
rpd pd_source pd 1k
cpd_load pd 0 5f
vmode mode_source 0 {fast * vddd}
rmode mode_source mode 1k
cmode_load mode 0 5f

* The bridge has no band at all, because an input that lands inside one comes out as X and
* Icarus takes 0 to X and X to 1 as two rising edges.
.model input_bridge adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
aclock [clock rst_n pd mode] [clock_d rst_n_d pd_d mode_d] input_bridge

* wait counts for each mode, most significant bit first
* The bias lines come up within 0.90 us of BIAS_EN in the 2 us mode and 1.65 us in the 1 us mode,
* and the load settles within 1.88 and 1.02 us of the gate closing, at the worst corner on the
* schematic; each count leaves about half as much again.
.param wait_bias = {fast ? 25 : 15}
.param wait_gate = {fast ? 20 : 30}
.func bit(count, index) {floor(count / pow(2, index)) - 2 * floor(count / pow(2, index + 1))}
vbias7 bias7 0 {bit(wait_bias, 7) * vddd}
vbias6 bias6 0 {bit(wait_bias, 6) * vddd}
vbias5 bias5 0 {bit(wait_bias, 5) * vddd}
vbias4 bias4 0 {bit(wait_bias, 4) * vddd}
vbias3 bias3 0 {bit(wait_bias, 3) * vddd}
vbias2 bias2 0 {bit(wait_bias, 2) * vddd}
vbias1 bias1 0 {bit(wait_bias, 1) * vddd}
vbias0 bias0 0 {bit(wait_bias, 0) * vddd}
vgate7 gate7 0 {bit(wait_gate, 7) * vddd}
vgate6 gate6 0 {bit(wait_gate, 6) * vddd}
vgate5 gate5 0 {bit(wait_gate, 5) * vddd}
vgate4 gate4 0 {bit(wait_gate, 4) * vddd}
vgate3 gate3 0 {bit(wait_gate, 3) * vddd}
vgate2 gate2 0 {bit(wait_gate, 2) * vddd}
vgate1 gate1 0 {bit(wait_gate, 1) * vddd}
vgate0 gate0 0 {bit(wait_gate, 0) * vddd}
acounts [bias7 bias6 bias5 bias4 bias3 bias2 bias1 bias0 gate7 gate6 gate5 gate4 gate3 gate2 gate1 gate0]
+ [bias7_d bias6_d bias5_d bias4_d bias3_d bias2_d bias1_d bias0_d gate7_d gate6_d gate5_d gate4_d gate3_d gate2_d gate1_d gate0_d]
+ input_bridge

asequencer [clock_d rst_n_d pd_d mode_d
+ bias7_d bias6_d bias5_d bias4_d bias3_d bias2_d bias1_d bias0_d
+ gate7_d gate6_d gate5_d gate4_d gate3_d gate2_d gate1_d gate0_d]
+ [bias_en_d gate_en_d fast_en_d rdy_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/wake_sequencer_cosim.vvp"]

* sequencer outputs through kit buffers on VDDD
.model output_bridge dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=1n t_fall=1n
aoutputs [bias_en_d gate_en_d fast_en_d rdy_d] [bias_en_logic gate_en_logic fast_en_logic rdy_logic] output_bridge
xbias_buffer bias_en bias_en_logic vddd vss sg13g2_buf_1
xgate_buffer gate_en gate_en_logic vddd vss sg13g2_buf_1
xfast_buffer fast_en fast_en_logic vddd vss sg13g2_buf_1
xready_buffer rdy rdy_logic vddd vss sg13g2_buf_1
cready_load rdy vss 10f

.control
save v(vddd) v(pd) v(rdy) v(vin) v(vout) v(xdut.outa) v(bias_en) v(gate_en) v(fast_en) v(xdut.xtop.xcore.vbnc)
tran 2n 18u

* Each time is preset to -1 because a failed measure keeps whatever the name held.
let half = v(vddd)[0] / 2
let t_pd = -1
let t_rdy = -1
meas tran t_pd when v(pd)=$&half fall=1
meas tran t_rdy when v(rdy)=$&half rise=1

* power-down operating point
meas tran vout_asleep find v(vout) at=0.9u
meas tran outa_asleep find v(xdut.outa) at=0.9u
let vout_asleep_mv = vout_asleep * 1000
let outa_asleep_mv = outa_asleep * 1000
print vout_asleep_mv outa_asleep_mv

* wake time
* A figure that can't be computed is printed as nan, which fails its row and leaves the others.
if (t_pd > 0) and (t_rdy > t_pd)
  let wake_us = (t_rdy - t_pd) * 1e6
  print wake_us
else
  echo wake_us = nan
end

* sequence of events, for the reader
let t_bias = -1
let t_bias_up = -1
let t_gate = -1
meas tran t_bias when v(bias_en)=$&half rise=1
meas tran vbnc_final find v(xdut.xtop.xcore.vbnc) at=18u
let vbnc_near = 0.95 * vbnc_final
meas tran t_bias_up when v(xdut.xtop.xcore.vbnc)=$&vbnc_near rise=1
meas tran t_gate when v(gate_en)=$&half rise=1
meas tran outa_at_gate find v(xdut.outa) at=$&t_gate
meas tran outa_dip min v(xdut.outa) from=$&t_gate to=18u
meas tran vout_ready find v(vout) at=$&t_rdy
let bias_en_us = t_bias * 1e6
let bias_lines_up_us = t_bias_up * 1e6
let gate_en_us = t_gate * 1e6
let pd_low_us = t_pd * 1e6
let ready_us = t_rdy * 1e6
print pd_low_us bias_en_us bias_lines_up_us gate_en_us outa_at_gate outa_dip ready_us vout_ready
let bias_up_after_enable_us = (t_bias_up - t_bias) * 1e6
print bias_up_after_enable_us

* mode taken by the sequencer
meas tran fast_en_awake find v(fast_en) at=18u
print fast_en_awake

* final value against the input
meas tran vout_final find v(vout) at=18u
meas tran vin_final find v(vin) at=18u
let final_offset_mv = (vout_final - vin_final) * 1000
print vout_final final_offset_mv

* error at RDY
* meas keeps seven digits, 1 uV at 1.7 V, so we measure the deviation from the final value.
* A buffer that never wakes leaves the load at 0 V, which would pass as settled, so the
* error is computed only when the final value follows the input.
let deviation = v(vout) - vout_final
meas tran deviation_final find deviation at=18u
if (t_pd > 0) and (t_rdy > t_pd) and (abs(final_offset_mv) < 50)
  meas tran deviation_ready find deviation at=$&t_rdy
  let error_mv = abs(deviation_ready - deviation_final) * 1000
  print error_mv
else
  echo error_mv = nan
end

* time in band before RDY
* The band's last crossing in the whole record is where the load settles, so a negative figure
* means that RDY rose before the load was within 0.24 mV of its final value.
let band_error = abs(deviation - deviation_final)
let t_band = -1
meas tran t_band when band_error=0.24m cross=last
if (t_band > 0) and (t_pd > 0) and (t_rdy > t_pd) and (abs(final_offset_mv) < 50)
  let in_band_before_rdy_us = (t_rdy - t_band) * 1e6
  let settle_after_gate_us = (t_band - t_gate) * 1e6
  print in_band_before_rdy_us settle_after_gate_us
else
  echo in_band_before_rdy_us = nan
end

* waveforms for the datasheet
set wr_singlescale
wrdata wake.txt v(pd) v(bias_en) v(gate_en) v(rdy) v(xdut.outa) v(vout) band_error
.endc
.end
