# kadwakebuffer level shifter layout

source [file join [file dirname [info script]] draw.tcl]

start lvlshift
spines {in enable enable_b vddd lost latch latch_b out_b out vss vdda}

# pull-downs, enable, keeper, detector and output NMOS
set units {{xm1 3 0.6 1 latch_b set_s in} {xm2 3 0.6 1 reset_s in vddd} {xm15 3 0.6 2 set_s vss enable}}
lappend units {xm17 3 0.6 2 reset_s latch enable}
lappend units {xm16 1 0.6 1 latch vss enable_b} {xm5 0.3 2 1 latch vss latch_b}
lappend units {xm14 1 0.6 1 latch vss lost} {xm13 1 0.6 1 lost vss vddd}
lappend units {xm7 1 0.6 1 out vss latch_b} {xm9 1 0.6 1 out_b vss latch}
row nmos $units vss {vss latch latch_b set_s reset_s in vddd enable enable_b lost out out_b}

# latch, keeper, detector and output PMOS
set units {{xm3 0.3 2 1 latch vdda latch_b} {xm4 0.3 2 1 latch_b vdda latch} {xm6 4 0.5 1 latch_b vdda vdda}}
lappend units {xm11 0.3 10 1 sense out sense} {xm12 0.3 10 1 lost sense vddd}
lappend units {xm8 2 0.5 1 out vdda latch_b} {xm10 2 0.5 1 out_b vdda latch}
row pmos $units vdda {vdda latch latch_b sense out lost vddd out_b}

finish lvlshift {vdda vddd vss in out out_b enable enable_b}
