* kadwakebuffer core, OTA and bias generator
.include ota.spice
.include bias.spice

.subckt core vdda vss ibias vinp vinn outa en en_b opened
xbias vdda vss ibias vbp vbpc vbnc vbn en en_b bias
xota vdda vss vinp vinn outa vbp vbpc vbnc vbn en en_b opened ota
.ends core
