* kadwakebuffer top level with the core's model in place of its transistors
.include core_model.spice

.subckt kadwakebuffer_model vdda vddd vss ibias vin vout bias_en gate_en fast_en
xtop vdda vddd vss ibias vin outa outa vout bias_en gate_en fast_en kadwakebuffer_model_open
.ends kadwakebuffer_model

.subckt kadwakebuffer_model_open vdda vddd vss ibias vin vinn outa vout bias_en gate_en fast_en

* enables
xls_bias vdda vddd vss bias_en en en_b vdda vss lvlshift
xls_gate vdda vddd vss gate_en gate gate_b vdda vss lvlshift
xls_fast vdda vddd vss fast_en fast fast_b awake awake_b lvlshift

* core model and output gate
xcore vdda vss ibias vin vinn outa en_b fast fast_b opened awake awake_b core_model
xtg vdda vss outa vout gate opened tgate

* estimated wire loads
cw1 outa vss 100f
cw2 vinn vss 30f
cw3 vout vss 50f
cw4 en vss 30f
cw5 en_b vss 30f
cw6 gate vss 30f
cw7 opened vss 30f
cw8 fast vss 30f
cw9 fast_b vss 30f
cw10 awake vss 30f
cw11 awake_b vss 30f
.ends kadwakebuffer_model_open
