* kadwakebuffer bias generator
.subckt bias vdda vss ibias vbp vbpc vbnc vbn en en_b

* reference branch
xs1 ibias en vbn vss sg13_hv_nmos w=4u l=0.6u ng=1   ; series switch opens the bench reference asleep, a few kOhm at 5 uA
xmb0 vbn vbn vss vss sg13_hv_nmos w=28u l=5u ng=4   ; sink unit, one fifth of xm3

* tail bias
xmb2 vbp vbn vss vss sg13_hv_nmos w=28u l=5u ng=4   ; sink unit
xmb3 vbp vbp vdda vdda sg13_hv_pmos w=39u l=1u ng=6   ; tail unit, one quarter of xm11

* cascode bias for the PMOS mirror
xmb5 vbpc vbn vss vss sg13_hv_nmos w=28u l=5u ng=4   ; sink unit
xmb6 vbpc vbpc vdda vdda sg13_hv_pmos w=2u l=2u ng=1      ; narrow diode puts VBPC about 0.3 V under the mirror's own gate

* cascode bias for the NMOS sinks
xmb8 vbnc vbp vdda vdda sg13_hv_pmos w=39u l=1u ng=6   ; tail unit
xmb9 vbnc vbnc vbnc_m vss sg13_hv_nmos w=84u l=1u ng=12   ; cascode replica at the density of xm5
xmb10 vbnc_m vbnc vss vss sg13_hv_nmos w=3.1u l=3u ng=1   ; triode, holds the sinks 100 mV over saturation at slow and leaves the cascodes 50 mV hot

* power-down clamps
xc1 ibias en_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1   ; small, it only holds a line at VSS
xc2 vbn en_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1   ; small, it only holds a line at VSS
xc3 vbnc en_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1   ; small, it only holds a line at VSS
xc4 vbp en vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1   ; small, it only holds a line at VDDA
xc5 vbpc en vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1   ; small, it only holds a line at VDDA
.ends bias
