# Drawing helpers for the block scripts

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
set spine_right -4.0
set row_gap 2.0

proc start {cell} {
    global row_base
    cellname create $cell
    load $cell
    box values 0 0 0 0
    set row_base 0.0
}

# Spines run left to right, the last one nearest the rows.
proc spines {nets} {
    global spine_names spine_x spine_low spine_high spine_right spine_pitch
    set spine_names $nets
    set spine_x [dict create]
    set count [llength $nets]
    for {set index 0} {$index < $count} {incr index} {
        dict set spine_x [lindex $nets $index] [expr {$spine_right - ($count - 1 - $index) * $spine_pitch}]
    }
    set spine_low [dict create]
    set spine_high [dict create]
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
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
# A split unit has contacts on the middle half of each column and no Via1 strip, so
# that its columns can be left from either end.
proc unit {kind name w l nf x y {split 0}} {
    global pitch_extra
    set pitch [expr {$l + $pitch_extra}]
    set width [expr {$nf * $pitch + 0.3}]
    if {$kind eq "nmos"} {
        box values ${x}um [expr {$y - $w / 2.0 - 0.37}]um ${x}um [expr {$y - $w / 2.0 - 0.37}]um
    } else {
        box values [expr {$x - 0.62}]um [expr {$y - $w / 2.0 - 0.62}]um [expr {$x - 0.62}]um [expr {$y - $w / 2.0 - 0.62}]um
    }
    if {$split} {
        set columns {viasrc 0 viadrn 0 diffcov 50}
    } else {
        set columns {}
    }
    magic::gencell sg13g2::sg13_hv_$kind $name w $w l $l nf $nf guard 0 viagate 0 conn_gates 1 {*}$columns
    lassign [box values] bx1 by1 bx2 by2
    set centre [expr {($bx1 + $bx2) / 2.0}]
    if {abs($centre - ($x + $width / 2.0)) > 0.01} { error "$name placed off its grid: $centre" }
    return [expr {$x + $width}]
}

# Each unit is {name w l nf drain source gate}. The row's nets run on Metal3 tracks above its
# tie ring, and a net that leaves the row goes on to its Metal4 spine at the left. Nets listed
# in below run on tracks under the ring instead.
proc row {kind units ring_net tracks {below {}}} {
    global row_base unit_gap ring_offset track_pitch track_width spine_x pitch_extra row_gap
    set tallest 0.0
    foreach item $units { set tallest [expr {max($tallest, [lindex $item 1])}] }
    set track_y [dict create]
    set index 0
    foreach net $below {
        dict set track_y $net [expr {$row_base + $index * $track_pitch}]
        incr index
    }
    if {$index > 0} { set row_base [expr {$row_base + ($index - 1) * $track_pitch + 1.5}] }
    set centre [expr {$row_base + $ring_offset + $tallest / 2.0}]
    set ring_top [expr {$row_base + 2 * $ring_offset + $tallest}]
    set track_base [expr {$ring_top + 1.5}]
    set index 0
    foreach net $tracks {
        dict set track_y $net [expr {$track_base + $index * $track_pitch}]
        incr index
    }
    set track_end [dict create]

    set x 0.0
    foreach item $units {
        lassign $item name w l nf drain source gate
        # A unit with a net on each side of its ring is split, so that the two never run side by side.
        set split [expr {$drain in $below || $source in $below}]
        set right [unit $kind $name $w $l $nf $x $centre $split]
        set pitch [expr {$l + $pitch_extra}]
        set top [expr {$centre + $w / 2.0 - 0.03}]
        set bottom [expr {$centre - $w / 2.0 + 0.03}]
        set via_offset [expr {$w / 4.0 - 0.185}]

        # drains and sources
        for {set column 0} {$column <= $nf} {incr column} {
            set net [expr {$column % 2 == 0 ? $drain : $source}]
            set column_x [expr {$x + 0.15 + $column * $pitch}]
            set y [dict get $track_y $net]
            set end [expr {$net in $below ? $bottom : $top}]
            if {$split} {
                set end [expr {$net in $below ? $centre - $via_offset : $centre + $via_offset}]
                square via1 $column_x $end 0.15
            }
            if {$w < 0.4} {
                # The generator's Metal1 on a finger this narrow is under the 0.09 um2 of M1.d, so it is widened.
                rect metal1 [expr {$column_x - 0.25}] [expr {$centre - $w / 2.0 + 0.045}] [expr {$column_x + 0.25}] [expr {$centre + $w / 2.0 - 0.045}]
            }
            rect metal2 [expr {$column_x - 0.1}] [expr {min($end, $y)}] [expr {$column_x + 0.1}] [expr {max($end, $y)}]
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
    foreach net [concat $below $tracks] {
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

# Spines up to 2 um over their last track, each port labelled at its spine's top, then the GDS
# named last on the command line.
proc finish {cell ports} {
    global argv spine_names spine_x spine_low spine_high spine_width
    foreach net $spine_names {
        set x [dict get $spine_x $net]
        set low [dict get $spine_low $net]
        set high [expr {[dict get $spine_high $net] + 2.0}]
        rect metal4 [expr {$x - $spine_width / 2}] [expr {$low - 0.2}] [expr {$x + $spine_width / 2}] $high
    }
    foreach net $ports {
        set x [dict get $spine_x $net]
        set high [expr {[dict get $spine_high $net] + 2.0}]
        box values [expr {$x - 0.1}]um [expr {$high - 0.5}]um [expr {$x + 0.1}]um [expr {$high - 0.3}]um
        label $net c metal4
        select area label
        port make
        select clear
    }

    set output [lindex $argv end]
    if {![string match *.gds $output]} { set output build/layout/$cell.gds }
    file mkdir [file dirname $output]
    gds write $output
    quit -noprompt
}
