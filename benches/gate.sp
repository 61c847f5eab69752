kadwakebuffer output gate on-resistance, closed, over 0.5 to 1.7 V
.include ../circuits/tgate.spice

* supply and the closed gate, as its shifter holds it
vdda vdda 0 {vdd}
vgate gate 0 {vdd}

* The load sits at the level and OUTA 10 mV above it, so the current through vdrop is 10 mV over R_on.
vlevel vout 0 dc 0.495
vdrop outa vout dc 10m

xdut vdda 0 outa vout gate opened tgate
cload vout 0 15p
copened opened 0 20f

.control
save i(vdrop) v(opened)
dc vlevel 0.495 1.695 0.01
let ron = 0.01 / abs(i(vdrop))
meas dc ron_max max ron
meas dc ron_mid find ron at=1.095
meas dc opened_level find v(opened) at=1.095
let ron_kohm = ron_max / 1000
let ron_mid_kohm = ron_mid / 1000
print opened_level ron_mid_kohm ron_kohm
.endc
.end
