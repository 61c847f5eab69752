* kadwakebuffer core as its Verilog-A model
* The model card core_fit holds the parameters fitted at one corner, and the model bench writes it.
.subckt core_model vdda vss ibias vinp vinn outa en_b fast fast_b opened awake awake_b
ncore vdda vss ibias vinp vinn outa en_b fast fast_b opened awake awake_b core_fit
.ends core_model
