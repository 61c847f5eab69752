# kadwakebuffer output gate layout

source [file join [file dirname [info script]] draw.tcl]

start tgate

# The load's spine stands apart and its tracks run under the rows, because any coupling to VOUT
# lands on the held load at sleep entry (about 0.11 mV a femtofarad from OUTA at 1.7 V).
spines {vout vss gate opened gate_nd gate_n gate_b outa vdda}

# NMOS switch with a dummy finger beside each of its fingers, then the drivers and the NOR's pull-downs
set units {}
for {set index 0} {$index < 5} {incr index} {
    lappend units [list xmn_$index 3 0.6 1 outa vout gate_n] [list xdn_$index 1.6 0.6 1 vout vout gate_b]
}
lappend units {xm1n 1 0.6 1 gate_b vss gate} {xm2n 2 0.6 2 gate_n vss gate_b} {xm2nd 2 0.6 2 gate_nd vss gate_b}
lappend units {xm3c 1 0.6 1 opened vss gate} {xm3d 1 0.6 1 opened vss gate_n}
row nmos $units vss {outa gate_n gate_b gate_nd gate opened vss} vout

# PMOS switch and its dummy, the drivers and the NOR's pull-ups
set units {{xmp 3 0.5 10 outa vout gate_b} {xdp 1.65 0.5 10 vout vout gate_nd}}
lappend units {xm1p 3 0.5 2 gate_b vdda gate} {xm2p 2 0.5 1 gate_n vdda gate_b} {xm2pd 2 0.5 1 gate_nd vdda gate_b}
lappend units {xm3a 0.3 4 1 stack vdda gate} {xm3b 0.3 4 1 opened stack gate_n}
row pmos $units vdda {outa vdda gate_b gate_nd gate gate_n stack opened} vout

finish tgate {vdda vss outa vout gate opened}
