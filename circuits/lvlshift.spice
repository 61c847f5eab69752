* kadwakebuffer 1.2 V to 3.3 V level shifter
.subckt lvlshift vdda vddd vss in out out_b enable enable_b

* pull-downs
* The reset device takes VDDD on its gate and the input on its source, so no inverter is needed on VDDD.
xm1 latch_b in set_s vss sg13_hv_nmos w=3u l=0.6u ng=1      ; still flips at skewed_cold down to 0.8 um, so about 4x margin
xm2 reset_s vddd in vss sg13_hv_nmos w=3u l=0.6u ng=1     ; matched to xm1

* enable
* Both pull-downs reach the latch through a device on enable. With enable low, xm16 holds latch at
* VSS, and a high input would otherwise drive xm2 into it, so that side is cut too. Disabled, the
* shifter is off whatever its input, and the input pin draws leakage only.
xm15 set_s enable vss vss sg13_hv_nmos w=6u l=0.6u ng=2     ; on 3.3 V, twice xm1 so that it adds little to the pull-down
xm17 reset_s enable latch vss sg13_hv_nmos w=6u l=0.6u ng=2 ; matched to xm15
xm16 latch enable_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1   ; several times xm3, as xm14

* latch
xm3 latch latch_b vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1   ; weak, so 1.08 V on xm1 or xm2 wins against 3.6 V here
xm4 latch_b latch vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1   ; matched to xm3

* keepers
* With VDDD absent both pull-downs are off, and xm5 makes the latch power up off.
xm5 latch latch_b vss vss sg13_hv_nmos w=0.3u l=2u ng=1     ; only conducts in the off state, so it never fights
xm6 latch_b vdda vdda vdda sg13_hv_pmos w=4u l=0.5u ng=1    ; off device, its leakage outweighs that of xm1

* VDDD-loss detector
* A latch that was on when VDDD went away would hold for milliseconds, and forever when cold.
* Static CMOS can't tell VDDD absent from a low input, so a ratioed detector does it. It runs
* from out, so it draws only while the shifter is on. Once VDDD falls to about 0.45 to 0.65 V,
* xm12 outweighs xm13, lost rises and xm14 clears the latch to its off state.
xm11 sense sense out vdda sg13_hv_pmos w=0.3u l=10u ng=1    ; diode drop, cuts the on-state draw to 30 nA typical
xm12 lost vddd sense vdda sg13_hv_pmos w=0.3u l=10u ng=1    ; longest fitted L, the weak side of the ratio
xm13 lost vddd vss vss sg13_hv_nmos w=1u l=0.6u ng=1        ; holds lost under 1 mV on 1.08 V at skewed_cold
xm14 latch lost vss vss sg13_hv_nmos w=1u l=0.6u ng=1       ; several times xm3, so the latch clears in nanoseconds

* output drivers
xm7 out latch_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1   ; 2 to 1 against xm8 for a mid-rail trip
xm8 out latch_b vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1     ; 100 fF in a few ns
xm9 out_b latch vss vss sg13_hv_nmos w=1u l=0.6u ng=1   ; matched to xm7
xm10 out_b latch vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1   ; matched to xm8
.ends
