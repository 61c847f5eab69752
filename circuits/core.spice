* kadwakebuffer core, OTA and bias generator
.include ota.spice
.include bias.spice

.subckt core vdda vss ibias vinp vinn outa en_b fast fast_b opened awake awake_b
xbias vdda vss ibias vbp vbpc vbnc vbn en_b opened awake awake_b bias
xota vdda vss vinp vinn outa vbp vbpc vbnc vbn awake awake_b fast fast_b opened ota
.ends core
