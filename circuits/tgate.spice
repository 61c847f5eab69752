* kadwakebuffer output transmission gate
.subckt tgate vdda vss outa vout gate opened

* switch
xmn outa gate_n vout vss sg13_hv_nmos w=6u l=0.6u ng=2    ; 1.3 kOhm worst over 0.5 to 1.7 V at slow_hot, 20 ns into 15 pF
xmp outa gate_b vout vdda sg13_hv_pmos w=12u l=0.5u ng=4  ; holds R_on down at the top of the range where xmn fades

* PMOS gate driver
xm1n gate_b gate vss vss sg13_hv_nmos w=1u l=0.6u ng=1   ; 2 to 1 against xm1p for a mid-rail trip
xm1p gate_b gate vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1  ; turns xmp off within a few ns

* NMOS gate driver
* The pull-down is weak, so gate_n falls only once gate_b is well up and xmp is already off.
xm2n gate_n gate_b vss vss sg13_hv_nmos w=0.5u l=2u ng=1  ; trip point above mid-rail
xm2p gate_n gate_b vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1   ; pulls gate_n up fast, so the NMOS closes with the PMOS
* opened flag
* A NOR of gate and gate_n with a weak pull-up. It falls as soon as gate rises,
* and rises only when gate_n is below the NMOS threshold, so the OUTA clamp
* cannot close while either switch device still conducts.
xm3a stack gate vdda vdda sg13_hv_pmos w=0.3u l=4u ng=1     ; weak, sets the low trip point
xm3b opened gate_n stack vdda sg13_hv_pmos w=0.3u l=4u ng=1   ; matched to xm3a
xm3c opened gate vss vss sg13_hv_nmos w=1u l=0.6u ng=1   ; strong, opened falls as soon as gate rises
xm3d opened gate_n vss vss sg13_hv_nmos w=1u l=0.6u ng=1   ; matched to xm3c
.ends
