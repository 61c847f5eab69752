kadwakebuffer open-loop output swing for the model fit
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

* inputs, the inverting one swept
vsource source 0 1.1
rsource source vin 50
vinverting vinn 0 1.1

xdut vdda vddd 0 ibias vin vinn outa vout bias_en gate_en kadwakebuffer_open
cload vout 0 15p

.control
save v(outa)
dc vinverting 0.9 1.3 2m
wrdata swing.txt v(outa)
.endc
.end
