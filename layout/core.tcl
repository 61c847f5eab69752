# kadwakebuffer core layout: OTA, its MIM and the bias generator

source [file join [file dirname [info script]] draw.tcl]

start core
spines {ibias opened en_b awake awake_b fast fast_b vinn vinp vbnc vbpc vbp vbn mirror tail fold_n fold_p outa vss vdda}

# folding sinks in a common centroid, fixed and added halves alike, the bias units inside the dummies
set units {{xd5 5.5 5 1 vss vss vss} {xmb0 5.5 5 5 vbn vss vbn} {xmb2 5.5 5 2 vbp vss vbn}}
set position 0
foreach device {xm3a xm4a xm3 xm4 xm4 xm3 xm4a xm3a} {
    set drain [expr {[string match xm3* $device] ? "fold_p" : "fold_n"}]
    set gate [expr {[string match *a $device] ? "vbn_add" : "vbn"}]
    lappend units [list ${device}_$position 5.5 5 11 $drain vss $gate]
    incr position
}
lappend units {xmb5 5.5 5 2 vbpc vss vbn} {xd6 5.5 5 1 vss vss vss}
lappend units {xs3 2 0.6 1 vbn vbn_add fast} {xc7 1 0.6 1 vbn_add vss fast_b}
row nmos $units vss {vss fold_p fold_n vbn vbn_add vbp vbpc fast fast_b}

# cascodes, the VBNC replica and the small NMOS
set units {}
for {set index 0} {$index < 4} {incr index} {
    lappend units [list xm5_$index 8.5 1 6 mirror fold_p vbnc] [list xm6_$index 8.5 1 6 outa fold_n vbnc]
    lappend units [list xm5a_$index 8.5 1 6 mirror fold_p vbnc_add] [list xm6a_$index 8.5 1 6 outa fold_n vbnc_add]
}
lappend units {xmb9 8.5 1 4 vbnc vbnc_m vbnc} {xmb10 1.25 3 1 vbnc_m vss vbnc}
lappend units {xs1 4 0.6 1 ibias vbn awake} {xc1 1 0.6 1 ibias vss awake_b} {xc2 1 0.6 1 vbn vss awake_b}
lappend units {xc3 1 0.6 1 vbnc vss awake_b} {xm13 2 0.6 1 outa clamp_mid awake_b} {xm14 2 0.6 1 clamp_mid vss opened}
lappend units {xh3 1 0.6 1 awake hold_mid en_b} {xh4 1 0.6 1 hold_mid vss opened} {xh5 1 0.6 1 awake_b vss awake}
lappend units {xs4 2 0.6 1 vbnc vbnc_add fast} {xc8 1 0.6 1 vbnc_add vss fast_b}
row nmos $units vss {vss fold_p fold_n mirror outa vbnc vbnc_add vbnc_m vbn ibias awake awake_b opened clamp_mid en_b hold_mid fast fast_b}

# low-voltage cascode mirror
set units {{xd7 7.5 1 1 vdda vdda vdda}}
for {set index 0} {$index < 5} {incr index} {
    set first [expr {$index % 2 == 0 ? "xm9" : "xm10"}]
    set second [expr {$index % 2 == 0 ? "xm10" : "xm9"}]
    foreach device [list $first $second] {
        set drain [expr {$device eq "xm9" ? "mirror_s" : "out_s"}]
        lappend units [list ${device}_$index 7.5 1 2 $drain vdda mirror]
    }
}
for {set index 0} {$index < 4} {incr index} {
    lappend units [list xm7_$index 7 0.5 4 mirror mirror_s vbpc] [list xm8_$index 7 0.5 4 outa out_s vbpc]
}
lappend units {xd8 7.5 1 1 vdda vdda vdda} {xm12 1 0.5 1 mirror vdda awake}
row pmos $units vdda {vdda mirror mirror_s out_s outa vbpc awake}

# input pair, common centroid over two rows with a dummy at each end
foreach order {{xm1 xm2 xm2 xm1} {xm2 xm1 xm1 xm2}} dummies {{xd1 xd2} {xd3 xd4}} half {0 1} {
    set units [list [list [lindex $dummies 0] 8 1 1 tail tail tail]]
    set index 0
    foreach device $order {
        set drain [expr {$device eq "xm1" ? "fold_p" : "fold_n"}]
        set gate [expr {$device eq "xm1" ? "vinp" : "vinn"}]
        lappend units [list ${device}_${half}$index 8 1 8 $drain tail $gate]
        incr index
    }
    lappend units [list [lindex $dummies 1] 8 1 1 tail tail tail]
    row pmos $units tail {tail fold_p fold_n vinp vinn}
}

# tail, fixed and added units in turn, with the bias PMOS and the bias hold beside it
set units {{xmb3 7.5 1 2 vbp vdda vbp}}
for {set index 0} {$index < 4} {incr index} {
    lappend units [list xm11_$index 7.5 1 5 tail vdda vbp] [list xm11a_$index 7.5 1 5 tail vdda vbp_add]
}
lappend units {xmb8 7.5 1 2 vbnc vdda vbp} {xmb6 2 2 1 vbpc vdda vbpc}
lappend units {xc4 1 0.5 1 vbp vdda awake} {xc5 1 0.5 1 vbpc vdda awake}
lappend units {xh1 1 0.5 1 awake vdda en_b} {xh2 1 0.5 1 awake vdda opened} {xh6 2 0.5 1 awake_b vdda awake}
lappend units {xs2 2 0.5 1 vbp vbp_add fast_b} {xc6 1 0.5 1 vbp_add vdda fast}
row pmos $units vdda {vdda tail vbp vbp_add vbnc vbpc awake awake_b en_b opened fast fast_b}

# MIM, four units left of the spines: bottom plates on VSS through Metal5, top plates on OUTA through TopMetal1
set mim_size 18.25
set mim_right [expr {[dict get $spine_x ibias] - 4.0}]
set mim_left [expr {$mim_right - 2 * ($mim_size + 1.2) - 2.0}]
set index 0
foreach column {0 1} {
    foreach level {0 1} {
        set x [expr {$mim_left + $column * ($mim_size + 3.2)}]
        set y [expr {10.0 + $level * ($mim_size + 6.0)}]
        box values ${x}um ${y}um ${x}um ${y}um
        magic::gencell sg13g2::cap_cmim mim[expr {$index + 1}] w $mim_size l $mim_size
        lassign [box values] cx1 cy1 cx2 cy2
        set middle [expr {($cy1 + $cy2) / 2.0}]

        # bottom plate
        set below [expr {$cy1 - 1.5}]
        rect metal5 [expr {$cx1 + 2}] [expr {$below - 0.3}] [expr {$cx1 + 3}] $cy1
        rect metal5 [expr {$cx1 + 2}] [expr {$below - 0.3}] [expr {[dict get $spine_x vss] + 0.3}] [expr {$below + 0.3}]
        square via4 [dict get $spine_x vss] $below 0.15
        touch_spine vss $below

        # top plate
        set above [expr {$cy2 + 2.0}]
        rect metal6 [expr {$cx2 - 4}] [expr {$cy2 - 3}] [expr {$cx2 - 2.36}] [expr {$above + 0.82}]
        square via5 [expr {$cx2 - 3.18}] $above 0.31
        square metal5 [expr {$cx2 - 3.18}] $above 0.5
        rect metal5 [expr {$cx2 - 3.18}] [expr {$above - 0.3}] [expr {[dict get $spine_x outa] + 0.3}] [expr {$above + 0.3}]
        square via4 [dict get $spine_x outa] $above 0.15
        touch_spine outa $above
        incr index
    }
}

finish core {vdda vss ibias vinp vinn outa en_b fast fast_b opened awake awake_b}
