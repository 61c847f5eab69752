* kadwakebuffer top level

* The loop and noise benches break the feedback at vinn, so the wiring lives in kadwakebuffer_open
* and the product level only closes it.
.subckt kadwakebuffer vdda vddd vss ibias vin vout bias_en gate_en
xtop vdda vddd vss ibias vin outa outa vout bias_en gate_en kadwakebuffer_open
.ends kadwakebuffer

.subckt kadwakebuffer_open vdda vddd vss ibias vin vinn outa vout bias_en gate_en

* enables
xls_bias vdda vddd vss bias_en en en_b lvlshift
xls_gate vdda vddd vss gate_en gate gate_b lvlshift

* core and output gate
xcore vdda vss ibias vin vinn outa en en_b opened core
xtg vdda vss outa vout gate opened tgate

* estimated wire loads
* Parasitic estimates, not devices, for the routes between the blocks.
cw1 outa vss 100f
cw2 vinn vss 30f
cw3 vout vss 50f
cw4 en vss 30f
cw5 en_b vss 30f
cw6 gate vss 30f
cw7 opened vss 30f
.ends kadwakebuffer_open
