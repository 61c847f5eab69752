kadwakebuffer loop gain for the model fit, gate closed into 15 pF and gate open
.include ../circuits/kadwakebuffer.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param gate=1

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vlogic vlogic 0 {vddd}
vref_supply vref_supply 0 {vdd}
iref vref_supply ibias 5u

* enables from kit buffers
vbias_en bias_source 0 {vddd}
rbias_en bias_source bias_in 1k
xbuf_bias bias_en bias_in vlogic 0 sg13g2_buf_1
vgate_en gate_source 0 {gate * vddd}
rgate_en gate_source gate_in 1k
xbuf_gate gate_en gate_in vlogic 0 sg13g2_buf_1

vsource source 0 1.1
rsource source vin 50

* The inductor closes the loop at DC and opens it for AC, so the injection sees the loop gain.
xdut vdda vddd 0 ibias vin vinn outa vout bias_en gate_en kadwakebuffer_open
lbreak outa vinn 1e9
cinject inject vinn 1
vinject inject 0 dc 0 ac 1
cload vout 0 15p

.control
save v(outa) v(vinn)
ac dec 20 1 1g
let loop_gain = -v(outa) / v(vinn)
wrdata loop_closed.txt loop_gain
alterparam gate=0
reset
ac dec 20 1 1g
let loop_gain = -v(outa) / v(vinn)
wrdata loop_open.txt loop_gain
.endc
.end
