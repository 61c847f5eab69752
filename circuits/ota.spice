* kadwakebuffer PMOS-input folded-cascode OTA
.subckt ota vdda vss vinp vinn outa vbp vbpc vbnc vbn en en_b opened

* tail
xm11 tail vbp vdda vdda sg13_hv_pmos w=156u l=1u ng=24   ; four tail units, 20 uA slews 17.5 pF by 1.2 V in 1.1 us

* input pair, bulk on the common source
xm1 fold_p vinp tail tail sg13_hv_pmos w=64u l=1u ng=8   ; IC 1.9 at slow_hot for 100 uS, 64 um2 for a 0.8 mV offset share
xm2 fold_n vinn tail tail sg13_hv_pmos w=64u l=1u ng=8   ; matched to xm1
xd1 tail tail tail tail sg13_hv_pmos w=8u l=1u ng=1   ; row-end dummy of the pair's common centroid
xd2 tail tail tail tail sg13_hv_pmos w=8u l=1u ng=1   ; row-end dummy
xd3 tail tail tail tail sg13_hv_pmos w=8u l=1u ng=1   ; row-end dummy
xd4 tail tail tail tail sg13_hv_pmos w=8u l=1u ng=1   ; row-end dummy

* folding sinks
xm3 fold_p vbn vss vss sg13_hv_nmos w=140u l=5u ng=20   ; five sink units, 25 uA at IC 5 hot, L of 5 um for the gain
xm4 fold_n vbn vss vss sg13_hv_nmos w=140u l=5u ng=20   ; matched to xm3
xd5 vss vss vss vss sg13_hv_nmos w=7u l=5u ng=1   ; row-end dummy of the sinks
xd6 vss vss vss vss sg13_hv_nmos w=7u l=5u ng=1   ; row-end dummy

* cascodes
xm5 mirror vbnc fold_p vss sg13_hv_nmos w=256u l=1u ng=32   ; IC 0.3 at slow_hot keeps the stack low at VOUT of 0.5 V, L of 1 um for the gain
xm6 outa vbnc fold_n vss sg13_hv_nmos w=256u l=1u ng=32   ; matched to xm5

* low-voltage cascode mirror
xm9 mirror_s mirror vdda vdda sg13_hv_pmos w=75u l=1u ng=10   ; IC 3, small gate area keeps the mirror pole high
xm10 out_s mirror vdda vdda sg13_hv_pmos w=75u l=1u ng=10   ; matched to xm9
xm7 mirror vbpc mirror_s vdda sg13_hv_pmos w=112u l=0.5u ng=16   ; IC 1, short L for the mirror pole
xm8 outa vbpc out_s vdda sg13_hv_pmos w=112u l=0.5u ng=16   ; matched to xm7
xd7 vdda vdda vdda vdda sg13_hv_pmos w=7.5u l=1u ng=1   ; row-end dummy of the mirror
xd8 vdda vdda vdda vdda sg13_hv_pmos w=7.5u l=1u ng=1   ; row-end dummy

* power-down clamps
xm12 mirror en vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1   ; small, it only holds the mirror gate at VDDA
xm13 outa en_b clamp_mid vss sg13_hv_nmos w=2u l=0.6u ng=1   ; series pair pulls OUTA down only once the gate is open
xm14 clamp_mid opened vss vss sg13_hv_nmos w=2u l=0.6u ng=1   ; matched to xm13

* compensation
* Four units, because the kit's Magic generator draws a MIM of at most 30 um a side.
xc1 outa vss cap_cmim w=18.25u l=18.25u   ; 0.5 pF, four make the 2 pF that holds the loop with the gate open
xc2 outa vss cap_cmim w=18.25u l=18.25u   ; matched to xc1
xc3 outa vss cap_cmim w=18.25u l=18.25u   ; matched to xc1
xc4 outa vss cap_cmim w=18.25u l=18.25u   ; matched to xc1

.ends ota
