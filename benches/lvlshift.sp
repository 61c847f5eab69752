kadwakebuffer level shifter, both edges, VDDD absent, VDDD lost while on and VDDD browning out
.include ../circuits/lvlshift.spice
.include ../circuits/tgate.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
* VDDA ramps up with the input low, so the first state is the power-up one.
* The driver buffer and the loads have supplies of their own, so the shifter's
* own draw can be read on vdda and vddd.
* VDDD and the driver's supply fall together at 12 us with the shifter on, as when the logic domain is switched off.
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 {vddd} 12u {vddd} 13u 0)
vdriver vdriver 0 pwl(0 {vddd} 12u {vddd} 13u 0)
vload vload 0 pwl(0 0 1u {vdd})

* input through the kit buffer
vstimulus stimulus 0 pwl(0 0 3u 0 3.001u {vddd} 6u {vddd} 6.001u 0 10u 0 10.001u {vddd})
rstimulus stimulus a 1k
xdriver in a vdriver 0 sg13g2_buf_1
cin in 0 10f

xshift vdda vddd 0 in out out_b vdda 0 lvlshift

* next stages
cout out 0 100f
vouta outa 0 1.1
cvout vout 0 15p
xgate vload 0 outa vout out opened tgate
copened opened 0 20f

* bias clamp gates on out_b
cout_b out_b 0 100f
xclamp1 0 out_b 0 0 sg13_hv_nmos w=2u l=0.6u ng=1
xclamp2 0 out_b 0 0 sg13_hv_nmos w=2u l=0.6u ng=1
xclamp3 0 out_b 0 0 sg13_hv_nmos w=2u l=0.6u ng=1

* brown-out copy
* A second shifter on supplies of its own is switched on, and then its VDDD falls slowly to
* 0.7 V and on down to 0 V in steps of 50 mV, each held 6 us, with the driver's output high
* and following it, as a logic domain that browns out while the buffer is awake.
vdda_brown vdda_brown 0 pwl(0 0 1u {vdd})
vddd_brown vddd_brown 0 pwl(0 {vddd} 5u {vddd} 10u 0.7 16u 0.7 16.1u 0.65 22u 0.65 22.1u 0.6 28u 0.6 28.1u 0.55
+ 34u 0.55 34.1u 0.5 40u 0.5 40.1u 0.45 46u 0.45 46.1u 0.4 52u 0.4 52.1u 0.35 58u 0.35 58.1u 0.3 64u 0.3 64.1u 0.25
+ 70u 0.25 70.1u 0.2 76u 0.2 76.1u 0.15 82u 0.15 82.1u 0.1 88u 0.1 88.1u 0.05 94u 0.05 94.1u 0 100u 0)
vstimulus_brown stimulus_brown 0 pwl(0 0 3u 0 3.001u {vddd})
rstimulus_brown stimulus_brown a_brown 1k
xdriver_brown in_brown a_brown vddd_brown 0 sg13g2_buf_1
cin_brown in_brown 0 10f
xshift_brown vdda_brown vddd_brown 0 in_brown out_brown out_b_brown vdda_brown 0 lvlshift
cout_brown out_brown 0 100f
xgate_brown vload 0 outa vout_brown out_brown opened_brown tgate
cvout_brown vout_brown 0 15p
copened_brown opened_brown 0 20f
cout_b_brown out_b_brown 0 100f
xclamp_brown1 0 out_b_brown 0 0 sg13_hv_nmos w=2u l=0.6u ng=1
xclamp_brown2 0 out_b_brown 0 0 sg13_hv_nmos w=2u l=0.6u ng=1
xclamp_brown3 0 out_b_brown 0 0 sg13_hv_nmos w=2u l=0.6u ng=1

.control
set num_threads=1
save v(in) v(out) v(out_b) v(vdda) v(vddd) i(vdda) i(vddd) v(xshift.lost) v(out_brown) v(vddd_brown) i(vdda_brown)

* Steps are held to 10 ns, which keeps the delays within a few ps of 1 ns steps and the run after the loss short.
tran 1n 120u 0 10n
let last = length(time) - 1
let vdda_level = v(vdda)[last]
meas tran vddd_level find v(vddd) at=8.9u

* power-up state
meas tran out_powerup find v(out) at=2.9u
meas tran out_b_powerup find v(out_b) at=2.9u
meas tran idda_powerup avg i(vdda) from=2.5u to=2.9u
meas tran iddd_powerup avg i(vddd) from=2.5u to=2.9u
let idda_powerup_na = -1e9*idda_powerup
let iddd_powerup_na = -1e9*iddd_powerup
print idda_powerup_na iddd_powerup_na

if vddd_level > 0.5
  * levels and static draw after each edge
  meas tran out_high find v(out) at=5.9u
  meas tran out_b_low find v(out_b) at=5.9u
  meas tran out_low find v(out) at=8.9u
  meas tran out_b_high find v(out_b) at=8.9u
  meas tran idda_on avg i(vdda) from=5.5u to=5.9u
  meas tran iddd_on avg i(vddd) from=5.5u to=5.9u
  meas tran idda_off avg i(vdda) from=8.5u to=8.9u
  meas tran iddd_off avg i(vddd) from=8.5u to=8.9u
  let idda_on_na = -1e9*idda_on
  let iddd_on_na = -1e9*iddd_on
  let idda_off_na = -1e9*idda_off
  let iddd_off_na = -1e9*iddd_off
  print idda_on_na iddd_on_na idda_off_na iddd_off_na
  meas tran lost_on find v(xshift.lost) at=5.9u
  let lost_on_mv = 1000*lost_on
  print lost_on_mv

  * delays, taken only when the output has reached its new level
  let in_mid = 0.5*vddd_level
  let out_mid = 0.5*vdda_level
  meas tran t_in_rise when v(in)=in_mid rise=1
  meas tran t_in_fall when v(in)=in_mid fall=1
  if out_high > 0.9*vdda_level
    meas tran t_out_rise when v(out)=out_mid rise=1
    let delay_rise_ns = 1e9*(t_out_rise - t_in_rise)
    print delay_rise_ns
  end
  if out_b_low < 0.1*vdda_level
    meas tran t_out_b_fall when v(out_b)=out_mid fall=1
    let delay_rise_b_ns = 1e9*(t_out_b_fall - t_in_rise)
    print delay_rise_b_ns
  end
  if out_low < 0.1*vdda_level
    meas tran t_out_fall when v(out)=out_mid fall=1 from=6u to=9u
    let delay_fall_ns = 1e9*(t_out_fall - t_in_fall)
    print delay_fall_ns
  end
  if out_b_high > 0.9*vdda_level
    meas tran t_out_b_rise when v(out_b)=out_mid rise=1 from=6u to=9u
    let delay_fall_b_ns = 1e9*(t_out_b_rise - t_in_fall)
    print delay_fall_b_ns
  end

  * VDDD lost while on
  * The figure runs from VDDD below 0.4 V to out below 10% of VDDA. It reads 0 where the
  * detector trips before VDDD reaches 0.4 V, and nan where out is still up 106 us later.
  meas tran out_before_loss find v(out) at=11.9u
  meas tran out_after_loss find v(out) at=119u
  meas tran out_b_after_loss find v(out_b) at=119u
  meas tran idda_lost avg i(vdda) from=118u to=119u
  let idda_lost_na = -1e9*idda_lost
  print idda_lost_na
  let out_off_level = 0.1*vdda_level
  if (out_before_loss > 0.9*vdda_level) and (out_after_loss < out_off_level)
    meas tran t_vddd_low when v(vddd)=0.4 fall=1
    meas tran t_out_off when v(out)=out_off_level fall=1 from=11.9u
    meas tran vddd_at_off find v(vddd) at=t_out_off
    let vddd_loss_off_us = 1e6*(t_out_off - t_vddd_low)
    if vddd_loss_off_us < 0
      let vddd_loss_off_us = 0
    end
    print vddd_loss_off_us
  else
    echo vddd_loss_off_us = nan
  end
else
  * VDDD absent
  meas tran out_absent find v(out) at=8.9u
  meas tran out_b_absent find v(out_b) at=8.9u
  meas tran idda_absent avg i(vdda) from=8.5u to=8.9u
  meas tran iddd_absent avg i(vddd) from=8.5u to=8.9u
  let idda_absent_na = -1e9*idda_absent
  let iddd_absent_na = -1e9*iddd_absent
  print idda_absent_na iddd_absent_na
end

* brown-out
* The draw is taken over the last 2 us of each held level. It counts only where out is off at
* every level, because an output still high keeps the whole buffer awake. With VDDD absent
* there is nothing to brown out, so the section is left out.
if vddd_level > 0.5
  meas tran out_brown_on find v(out_brown) at=4.9u
  meas tran idda_brown_on avg i(vdda_brown) from=4u to=4.9u
  meas tran q_brown integ i(vdda_brown) from=4.9u to=16u
  meas tran peak_brown min i(vdda_brown) from=4.9u to=16u
  let brownout_charge_pc = -1e12*(q_brown - idda_brown_on*(16u - 4.9u))
  let brownout_peak_ua = -1e6*peak_brown
  print brownout_charge_pc brownout_peak_ua
  let worst_draw = 0
  let awake_levels = 0
  let hold_end = 16u
  while hold_end < 100.1u
    meas tran draw_level avg i(vdda_brown) from={hold_end - 2u} to=hold_end
    meas tran out_level find v(out_brown) at=hold_end
    if -draw_level > worst_draw
      let worst_draw = -draw_level
    end
    if out_level > 0.1*vdda_level
      let awake_levels = awake_levels + 1
    end
    let hold_end = hold_end + 6u
  end
  print awake_levels

  * VDDD where the detector first takes out below 10% of VDDA, read only once out has ended low
  if out_level < 0.1*vdda_level
    meas tran t_brown_trip when v(out_brown)={0.1*vdda_level} fall=1 from=5u
    meas tran brownout_trip_v find v(vddd_brown) at=t_brown_trip
  else
    echo brownout_trip_v = nan
  end
  if (out_brown_on > 0.9*vdda_level) and (awake_levels = 0)
    let brownout_idda_na = 1e9*worst_draw
    print brownout_idda_na
  else
    echo brownout_idda_na = nan
  end
end
.endc
.end
