# kadwakebuffer core layout: OTA, its MIM and the bias generator

set output [lindex $argv end]
if {![string match *.gds $output]} { set output build/layout/core.gds }

cellname create core
load core
box values 0 0 0 0

# geometry, um
# Units stand 1.5 um apart and rings 1.5 um off the diffusion, so that the thick-oxide markers,
# 0.27 um around each, keep the 0.86 um space of TGO.e.
set pitch_extra 0.38
set unit_gap 1.5
set ring_offset 1.7
set track_pitch 1.0
set track_width 0.3
set spine_pitch 1.0
set spine_width 0.4
set row_gap 2.0

# spines, left to right
set spines {ibias opened en_b en vinn vinp vbnc vbpc vbp vbn mirror tail fold_n fold_p outa vss vdda}
set spine_right -4.0
set spine_x [dict create]
set count [llength $spines]
for {set index 0} {$index < $count} {incr index} {
    dict set spine_x [lindex $spines $index] [expr {$spine_right - ($count - 1 - $index) * $spine_pitch}]
}
set spine_low [dict create]
set spine_high [dict create]

# drawing helpers

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via stack from one metal to another at a point, with 0.4 um pads on the metals between.
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        square via$level $x $y 0.15
        if {$level > $from} { square metal$level $x $y 0.2 }
    }
}

proc reach {name net x} {
    upvar $name extent
    if {[dict exists $extent $net]} {
        lassign [dict get $extent $net] low high
        dict set extent $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set extent $net [list $x $x]
    }
}

proc touch_spine {net y} {
    global spine_low spine_high
    if {![dict exists $spine_low $net] || $y < [dict get $spine_low $net]} { dict set spine_low $net $y }
    if {![dict exists $spine_high $net] || $y > [dict get $spine_high $net]} { dict set spine_high $net $y }
}

# Tie ring on its centre line: 0.4 um diffusion, so that its thick-oxide marker is wide enough (TGO.e).
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "nmos"} { set contact hvpsc; set diffusion hvpsd } else { set contact hvnsc; set diffusion hvnsd }
    foreach side [list [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2] [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2]] {
        lassign $side ax ay bx by
        rect $diffusion [expr {$ax - 0.2}] [expr {$ay - 0.2}] [expr {$bx + 0.2}] [expr {$by + 0.2}]
        if {$ax == $bx} {
            rect $contact [expr {$ax - 0.08}] [expr {$ay + 0.3}] [expr {$bx + 0.08}] [expr {$by - 0.3}]
        } else {
            rect $contact [expr {$ax + 0.3}] [expr {$ay - 0.08}] [expr {$bx - 0.3}] [expr {$by + 0.08}]
        }
        rect metal1 [expr {$ax - 0.08}] [expr {$ay - 0.08}] [expr {$bx + 0.08}] [expr {$by + 0.08}]
    }
    if {$kind eq "pmos"} {
        rect nwell [expr {$x1 - 0.82}] [expr {$y1 - 0.82}] [expr {$x2 + 0.82}] [expr {$y2 + 0.82}]
    }
}

# One device unit with its activ's left edge at x and its centre at y. Columns run
# drain, source, drain and so on from the left. Returns the right edge of the activ.
proc unit {kind name w l nf x y} {
    global pitch_extra
    set pitch [expr {$l + $pitch_extra}]
    set width [expr {$nf * $pitch + 0.3}]
    if {$kind eq "nmos"} {
        box values ${x}um [expr {$y - $w / 2.0 - 0.37}]um ${x}um [expr {$y - $w / 2.0 - 0.37}]um
    } else {
        box values [expr {$x - 0.62}]um [expr {$y - $w / 2.0 - 0.62}]um [expr {$x - 0.62}]um [expr {$y - $w / 2.0 - 0.62}]um
    }
    magic::gencell sg13g2::sg13_hv_$kind $name w $w l $l nf $nf guard 0 viagate 0 conn_gates 1
    lassign [box values] bx1 by1 bx2 by2
    set centre [expr {($bx1 + $bx2) / 2.0}]
    if {abs($centre - ($x + $width / 2.0)) > 0.01} { error "$name placed off its grid: $centre" }
    return [expr {$x + $width}]
}

# rows

set rows {}
set row_base 0.0

# Each unit is {name w l nf drain source gate}. The row's nets run on Metal3 tracks above its
# tie ring, and a net that leaves the row goes on to its Metal4 spine at the left.
proc row {kind units ring_net tracks} {
    global row_base unit_gap ring_offset track_pitch track_width spine_x pitch_extra row_gap
    set tallest 0.0
    foreach item $units { set tallest [expr {max($tallest, [lindex $item 1])}] }
    set centre [expr {$row_base + $ring_offset + $tallest / 2.0}]
    set ring_top [expr {$row_base + 2 * $ring_offset + $tallest}]
    set track_base [expr {$ring_top + 1.5}]
    set track_y [dict create]
    set index 0
    foreach net $tracks {
        dict set track_y $net [expr {$track_base + $index * $track_pitch}]
        incr index
    }
    set track_end [dict create]

    set x 0.0
    foreach item $units {
        lassign $item name w l nf drain source gate
        set right [unit $kind $name $w $l $nf $x $centre]
        set pitch [expr {$l + $pitch_extra}]
        set top [expr {$centre + $w / 2.0 - 0.03}]

        # drains and sources
        for {set column 0} {$column <= $nf} {incr column} {
            set net [expr {$column % 2 == 0 ? $drain : $source}]
            set column_x [expr {$x + 0.15 + $column * $pitch}]
            set y [dict get $track_y $net]
            rect metal2 [expr {$column_x - 0.1}] $top [expr {$column_x + 0.1}] $y
            square via2 $column_x $y 0.15
            reach track_end $net $column_x
        }

        # gate, from the strap out to a pad left of the unit
        if {$gate ne ""} {
            set strap [expr {$centre + $w / 2.0 + 0.22}]
            set pad_x [expr {$x - 0.75}]
            rect metal1 $pad_x [expr {$strap - 0.08}] [expr {$x + 0.3}] [expr {$strap + 0.08}]
            square metal1 $pad_x $strap 0.2
            square via1 $pad_x $strap 0.15
            set y [dict get $track_y $gate]
            rect metal2 [expr {$pad_x - 0.15}] $strap [expr {$pad_x + 0.15}] $y
            square via2 $pad_x $y 0.15
            reach track_end $gate $pad_x
        }
        set x [expr {$right + $unit_gap}]
    }
    set row_right [expr {$x - $unit_gap}]

    # ring and its tie, up from a stub on the ring's top side
    set left [expr {-$ring_offset}]
    set right_ring [expr {$row_right + $ring_offset}]
    ring $kind $left $row_base $right_ring $ring_top
    set tie_x $left
    rect metal1 [expr {$tie_x - 0.2}] $ring_top [expr {$tie_x + 0.2}] [expr {$ring_top + 0.9}]
    square via1 $tie_x [expr {$ring_top + 0.7}] 0.15
    set y [dict get $track_y $ring_net]
    rect metal2 [expr {$tie_x - 0.15}] [expr {$ring_top + 0.55}] [expr {$tie_x + 0.15}] $y
    square via2 $tie_x $y 0.15
    reach track_end $ring_net $tie_x

    # tracks, to the spines where the net leaves the row
    foreach net $tracks {
        set y [dict get $track_y $net]
        lassign [dict get $track_end $net] start end
        if {[dict exists $spine_x $net]} {
            set start [dict get $spine_x $net]
            square via3 $start $y 0.15
            touch_spine $net $y
        }
        rect metal3 [expr {$start - 0.15}] [expr {$y - $track_width / 2}] [expr {$end + 0.15}] [expr {$y + $track_width / 2}]
    }

    set top [expr {$track_base + ([llength $tracks] - 1) * $track_pitch}]
    set well_clearance [expr {$kind eq "pmos" ? 2.0 : 0.0}]
    set row_base [expr {$top + $row_gap + $well_clearance}]
}

# folding sinks, with their bias units at the ends
set units [list [list xd5 7 5 1 vss vss vss]]
lappend units [list xmb0 7 5 4 vbn vss vbn] [list xmb2 7 5 4 vbp vss vbn]
for {set index 0} {$index < 5} {incr index} {
    lappend units [list xm3_$index 7 5 4 fold_p vss vbn] [list xm4_$index 7 5 4 fold_n vss vbn]
}
lappend units [list xmb5 7 5 4 vbpc vss vbn] [list xd6 7 5 1 vss vss vss]
row nmos $units vss {vss fold_p fold_n vbn vbp vbpc}

# cascodes, the VBNC replica and the small NMOS
set units {}
for {set index 0} {$index < 4} {incr index} {
    lappend units [list xm5_$index 8 1 8 mirror fold_p vbnc] [list xm6_$index 8 1 8 outa fold_n vbnc]
}
lappend units {xmb9 7 1 12 vbnc vbnc_m vbnc} {xmb10 3.1 3 1 vbnc_m vss vbnc}
lappend units {xs1 4 0.6 1 ibias vbn en} {xc1 1 0.6 1 ibias vss en_b} {xc2 1 0.6 1 vbn vss en_b}
lappend units {xc3 1 0.6 1 vbnc vss en_b} {xm13 2 0.6 1 outa clamp_mid en_b} {xm14 2 0.6 1 clamp_mid vss opened}
row nmos $units vss {vss fold_p fold_n mirror outa vbnc vbnc_m vbn ibias en en_b opened clamp_mid}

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
lappend units {xd8 7.5 1 1 vdda vdda vdda} {xm12 1 0.5 1 mirror vdda en}
row pmos $units vdda {vdda mirror mirror_s out_s outa vbpc en}

# input pair, common centroid over two rows with a dummy at each end
foreach order {{xm1 xm2 xm2 xm1} {xm2 xm1 xm1 xm2}} dummies {{xd1 xd2} {xd3 xd4}} half {0 1} {
    set units [list [list [lindex $dummies 0] 8 1 1 tail tail tail]]
    set index 0
    foreach device $order {
        set drain [expr {$device eq "xm1" ? "fold_p" : "fold_n"}]
        set gate [expr {$device eq "xm1" ? "vinp" : "vinn"}]
        lappend units [list ${device}_${half}$index 8 1 2 $drain tail $gate]
        incr index
    }
    lappend units [list [lindex $dummies 1] 8 1 1 tail tail tail]
    row pmos $units tail {tail fold_p fold_n vinp vinn}
}

# tail, with the bias PMOS beside it
set units {{xmb3 6.5 1 6 vbp vdda vbp}}
for {set index 0} {$index < 4} {incr index} { lappend units [list xm11_$index 6.5 1 6 tail vdda vbp] }
lappend units {xmb8 6.5 1 6 vbnc vdda vbp} {xmb6 2 2 1 vbpc vdda vbpc}
lappend units {xc4 1 0.5 1 vbp vdda en} {xc5 1 0.5 1 vbpc vdda en}
row pmos $units vdda {vdda tail vbp vbnc vbpc en}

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

# spines and ports
foreach net $spines {
    set x [dict get $spine_x $net]
    set low [dict get $spine_low $net]
    set high [expr {[dict get $spine_high $net] + 2.0}]
    rect metal4 [expr {$x - $spine_width / 2}] [expr {$low - 0.2}] [expr {$x + $spine_width / 2}] $high
}
foreach net {vdda vss ibias vinp vinn outa en en_b opened} {
    set x [dict get $spine_x $net]
    set high [expr {[dict get $spine_high $net] + 2.0}]
    box values [expr {$x - 0.1}]um [expr {$high - 0.5}]um [expr {$x + 0.1}]um [expr {$high - 0.3}]um
    label $net c metal4
    select area label
    port make
    select clear
}

file mkdir [file dirname $output]
gds write $output
quit -noprompt
