* kadwakebuffer PMOS-input folded-cascode OTA
.subckt ota vdda vss vinp vinn outa vbp vbpc vbnc vbn awake awake_b fast fast_b opened

* tail
* The added half takes its gate from vbp_add, which follows VBP only in the 1 us mode.
xm11 tail vbp vdda vdda sg13_hv_pmos w=150u l=1u ng=20   ; fixed half, ten times xmb3, 20 uA slews 17.5 pF by 1.2 V in 1.05 us
xm11a tail vbp_add vdda vdda sg13_hv_pmos w=150u l=1u ng=20   ; added half, 40 uA in the 1 us mode

* input pair, bulk on the common source
xm1 fold_p vinp tail tail sg13_hv_pmos w=256u l=1u ng=32   ; IC 1 at slow_hot on 20 uA for 275 uS, 256 um2 for a 0.4 mV offset share
xm2 fold_n vinn tail tail sg13_hv_pmos w=256u l=1u ng=32   ; matched to xm1
xd1 tail tail tail tail sg13_hv_pmos w=8u l=1u ng=1   ; row-end dummy of the pair's common centroid
xd2 tail tail tail tail sg13_hv_pmos w=8u l=1u ng=1   ; row-end dummy
xd3 tail tail tail tail sg13_hv_pmos w=8u l=1u ng=1   ; row-end dummy
xd4 tail tail tail tail sg13_hv_pmos w=8u l=1u ng=1   ; row-end dummy

* folding sinks
xm3 fold_p vbn vss vss sg13_hv_nmos w=121u l=5u ng=22   ; fixed half, 22 fingers of 1 uA, 1.1 times the tail, L of 5 um for the gain
xm4 fold_n vbn vss vss sg13_hv_nmos w=121u l=5u ng=22   ; matched to xm3
xm3a fold_p vbn_add vss vss sg13_hv_nmos w=121u l=5u ng=22   ; added half
xm4a fold_n vbn_add vss vss sg13_hv_nmos w=121u l=5u ng=22   ; matched to xm3a
xd5 vss vss vss vss sg13_hv_nmos w=5.5u l=5u ng=1   ; row-end dummy of the sinks
xd6 vss vss vss vss sg13_hv_nmos w=5.5u l=5u ng=1   ; row-end dummy

* cascodes, in halves so that each half keeps its density in both modes
xm5 mirror vbnc fold_p vss sg13_hv_nmos w=204u l=1u ng=24   ; 12 uA at IC 0.3 at slow_hot keeps the stack low at VOUT of 0.5 V
xm6 outa vbnc fold_n vss sg13_hv_nmos w=204u l=1u ng=24   ; matched to xm5
xm5a mirror vbnc_add fold_p vss sg13_hv_nmos w=204u l=1u ng=24   ; added half
xm6a outa vbnc_add fold_n vss sg13_hv_nmos w=204u l=1u ng=24   ; matched to xm5a

* low-voltage cascode mirror, whole in both modes
xm9 mirror_s mirror vdda vdda sg13_hv_pmos w=75u l=1u ng=10   ; IC 2.4 and 4.8 on 12 and 24 uA, small gate area keeps the mirror pole high
xm10 out_s mirror vdda vdda sg13_hv_pmos w=75u l=1u ng=10   ; matched to xm9
xm7 mirror vbpc mirror_s vdda sg13_hv_pmos w=112u l=0.5u ng=16   ; IC 1 at 15 uA, short L for the mirror pole
xm8 outa vbpc out_s vdda sg13_hv_pmos w=112u l=0.5u ng=16   ; matched to xm7
xd7 vdda vdda vdda vdda sg13_hv_pmos w=7.5u l=1u ng=1   ; row-end dummy of the mirror
xd8 vdda vdda vdda vdda sg13_hv_pmos w=7.5u l=1u ng=1   ; row-end dummy

* mode switches
* Each added half takes its gate line through a pass device in the 1 us mode, and a clamp holds
* the line at the off rail otherwise. An NMOS could not pass VBP, whose level is within a
* threshold of VDDA, so that line has a PMOS.
xs2 vbp fast_b vbp_add vdda sg13_hv_pmos w=2u l=0.5u ng=1   ; carries no DC current
xs3 vbn fast vbn_add vss sg13_hv_nmos w=2u l=0.6u ng=1   ; carries no DC current
xs4 vbnc fast vbnc_add vss sg13_hv_nmos w=2u l=0.6u ng=1   ; carries no DC current
xc6 vbp_add fast vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1   ; small, it only holds a line at VDDA
xc7 vbn_add fast_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1   ; small, it only holds a line at VSS
xc8 vbnc_add fast_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1   ; small, it only holds a line at VSS

* power-down clamps
xm12 mirror awake vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1   ; small, it only holds the mirror gate at VDDA
xm13 outa awake_b clamp_mid vss sg13_hv_nmos w=2u l=0.6u ng=1   ; series pair pulls OUTA down only once the gate is open
xm14 clamp_mid opened vss vss sg13_hv_nmos w=2u l=0.6u ng=1   ; matched to xm13

* compensation
* Four units, because the kit's Magic generator draws a MIM of at most 30 um a side.
xc1 outa vss cap_cmim w=18.25u l=18.25u   ; 0.5 pF, four make the 2 pF that holds the loop with the gate open
xc2 outa vss cap_cmim w=18.25u l=18.25u   ; matched to xc1
xc3 outa vss cap_cmim w=18.25u l=18.25u   ; matched to xc1
xc4 outa vss cap_cmim w=18.25u l=18.25u   ; matched to xc1

.ends ota
