* kadwakebuffer output transmission gate
.subckt tgate vdda vss outa vout gate opened

* switch
xmn outa gate_n vout vss sg13_hv_nmos w=15u l=0.6u ng=5    ; 0.6 kOhm worst over 0.5 to 1.7 V at slow_hot with xmp, 9 ns into 15 pF
xmp outa gate_b vout vdda sg13_hv_pmos w=30u l=0.5u ng=10  ; holds R_on down at the top of the range where xmn fades

* charge-balance dummies, source and drain both on the load, xdn on the PMOS's gate line, xdp on a copy of the NMOS's
* At sleep entry they turn on as the switch turns off and take back from the load the share of
* channel and overlap charge that the switch leaves on it. Sized on the supply bench with the core,
* the gate and the shifters extracted (sleep_step within -0.16 to +0.14 mV at 0.5, 1.1 and 1.7 V,
* every corner, both modes).
xdn vout gate_b vout vss sg13_hv_nmos w=8u l=0.6u ng=5      ; about half of xmn, one finger beside each of its fingers
xdp vout gate_nd vout vdda sg13_hv_pmos w=16.5u l=0.5u ng=10  ; 0.55 of xmp: less of the PMOS charge reaches the load, which xmn still holds as xmp turns off

* PMOS gate driver
* Fast edges keep the share of channel charge that reaches the load nearly the same at every level
* and corner, which is what lets dummies of fixed size cancel it; with the weak pull-down that
* gate_n had before, no fixed size held the step at every corner (design notes).
xm1n gate_b gate vss vss sg13_hv_nmos w=1u l=0.6u ng=1   ; turn-on edge, not critical
xm1p gate_b gate vdda vdda sg13_hv_pmos w=6u l=0.5u ng=2  ; turns xmp off and xdn on within about a nanosecond

* NMOS gate driver
* gate_n follows gate_b, so xmn turns off a few nanoseconds after xmp.
xm2n gate_n gate_b vss vss sg13_hv_nmos w=4u l=0.6u ng=2  ; turns xmn off within about a nanosecond
xm2p gate_n gate_b vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1   ; pulls gate_n up fast, so the NMOS closes with the PMOS

* PMOS dummy's driver, a copy of the NMOS gate driver
* xdp switches with xmn from a line of its own, which also keeps its gate load off gate_n and the
* opened NOR. With xdp on gate_n itself, the wake bench's asleep operating point failed at
* typical with the extracted core (design notes, "Charge-balance dummy stopped two benches").
xm2nd gate_nd gate_b vss vss sg13_hv_nmos w=4u l=0.6u ng=2  ; matched to xm2n
xm2pd gate_nd gate_b vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1   ; matched to xm2p

* opened flag
* A NOR of gate and gate_n with a weak pull-up. It falls as soon as gate rises,
* and rises only when gate_n is below the NMOS threshold, so the OUTA clamp
* cannot close while either switch device still conducts.
xm3a stack gate vdda vdda sg13_hv_pmos w=0.3u l=4u ng=1     ; weak, sets the low trip point
xm3b opened gate_n stack vdda sg13_hv_pmos w=0.3u l=4u ng=1   ; matched to xm3a
xm3c opened gate vss vss sg13_hv_nmos w=1u l=0.6u ng=1   ; strong, opened falls as soon as gate rises
xm3d opened gate_n vss vss sg13_hv_nmos w=1u l=0.6u ng=1   ; matched to xm3c
.ends
