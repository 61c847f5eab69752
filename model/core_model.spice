* kadwakebuffer core as its Verilog-A model
* The model card core_fit holds the parameters fitted at one corner, and the model bench writes it.
.subckt core_model vdda vss ibias vinp vinn outa en en_b opened
ncore vdda vss ibias vinp vinn outa en en_b opened core_fit
.ends core_model
