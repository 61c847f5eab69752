* kadwakebuffer bias generator
.subckt bias vdda vss ibias vbp vbpc vbnc vbn en_b opened awake awake_b

* bias hold
* The bias stays on after en falls until the gate reports itself open, so the OTA still drives
* OUTA while the gate's channels empty and the held load keeps its charge.
xh1 awake en_b vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1   ; awake is a NAND of en_b and opened
xh2 awake opened vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1   ; matched to xh1
xh3 awake en_b hold_mid vss sg13_hv_nmos w=1u l=0.6u ng=1   ; series pair
xh4 hold_mid opened vss vss sg13_hv_nmos w=1u l=0.6u ng=1   ; matched to xh3
xh5 awake_b awake vss vss sg13_hv_nmos w=1u l=0.6u ng=1   ; inverter for the clamps that need the other polarity
xh6 awake_b awake vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1   ; 2 to 1 against xh5 for a mid-rail trip

* reference branch
xs1 ibias awake vbn vss sg13_hv_nmos w=4u l=0.6u ng=1   ; series switch opens the bench reference asleep, a few kOhm at 5 uA
xmb0 vbn vbn vss vss sg13_hv_nmos w=27.5u l=5u ng=5   ; five sink fingers, 1 uA each

* tail bias
xmb2 vbp vbn vss vss sg13_hv_nmos w=11u l=5u ng=2   ; two sink fingers, 2 uA keeps the VDDA bias branches small
xmb3 vbp vbp vdda vdda sg13_hv_pmos w=15u l=1u ng=2   ; two tail fingers

* cascode bias for the PMOS mirror
xmb5 vbpc vbn vss vss sg13_hv_nmos w=11u l=5u ng=2   ; two sink fingers
xmb6 vbpc vbpc vdda vdda sg13_hv_pmos w=2u l=2u ng=1      ; narrow diode sets VBPC so that xm7 and xm9 both keep their margin in both modes

* cascode bias for the NMOS sinks
xmb8 vbnc vbp vdda vdda sg13_hv_pmos w=15u l=1u ng=2   ; two tail fingers
xmb9 vbnc vbnc vbnc_m vss sg13_hv_nmos w=34u l=1u ng=4   ; cascode replica, one sixth of xm5 on one sixth of its current
xmb10 vbnc_m vbnc vss vss sg13_hv_nmos w=1.25u l=3u ng=1   ; triode, holds the sinks 100 mV over saturation at slow and leaves the cascodes 50 mV hot

* power-down clamps
xc1 ibias awake_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1   ; small, it only holds a line at VSS
xc2 vbn awake_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1   ; small, it only holds a line at VSS
xc3 vbnc awake_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1   ; small, it only holds a line at VSS
xc4 vbp awake vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1   ; small, it only holds a line at VDDA
xc5 vbpc awake vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1   ; small, it only holds a line at VDDA
.ends bias
