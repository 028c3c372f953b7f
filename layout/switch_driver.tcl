source layout/common.tcl

# sizes in um; no matching, the two stages are equal
set n_w 1; set n_l 0.5   ;# M1, M3
set p_w 2; set p_l 0.5   ;# M2, M4
set gap 0.6              ;# between the diffusions of the two stages
set ring_gap 1.2         ;# from the nfet ring to the nwell of the pfet ring

# current density
# The stages carry no DC current. A bit changes only at power-up or between
# codes, and the gate of the largest trim switch (about 7 pF) then draws peaks
# under 1 mA through one via1 cut and the 0.4 um metal2 out line, so the
# average current stays far below the DC limits of 0.29 mA a via1 cut and
# 2.8 mA per um of metal2.

# measured geometry of a one-finger device
proc devinfo {name chan diffc} {
    lassign [inst_bbox $name] x0 y0 x1 y1
    lassign [layer_bbox $chan $x0 $y0 $x1 $y1] gx0 gy0 gx1 gy1
    lassign [layer_bbox $diffc $x0 $y0 [expr {$gx0 - 0.01}] $y1] lx0 - lx1 -
    lassign [layer_bbox $diffc [expr {$gx1 + 0.01}] $y0 $x1 $y1] rx0 - rx1 -
    lassign [layer_bbox polycont $x0 $y0 $x1 $y1] px0 py0 px1 py1
    return [dict create bb [list $x0 $y0 $x1 $y1] g [list $gx0 $gy0 $gx1 $gy1] \
        left [mid $lx0 $lx1] right [mid $rx0 $rx1] gate [mid $gx0 $gx1] pad [mid $py0 $py1]]
}

# metal1 from a strip into a rail band at y
proc tie {info side y} {
    lassign [dict get $info g] - gy0 - gy1
    set x [dict get $info $side]
    set inner [expr {$y < $gy0 ? $gy0 + 0.1 : $gy1 - 0.1}]
    rect metal1 [expr {$x - 0.115}] [expr {min($y, $inner)}] [expr {$x + 0.115}] [expr {max($y, $inner)}]
}

load switch_driver
units microns

# devices; the nfets have their gate contacts on top, the pfets below, so the
# gates of a stage face each other across the two rings
foreach k {1 3} {
    generate nfet_g5v0d10v5 M$k w $n_w l $n_l nf 1 guard 0 topc 1 botc 0
}
foreach k {2 4} {
    generate pfet_g5v0d10v5 M$k w $p_w l $p_l nf 1 guard 0 topc 0 botc 1
}

# nfet row
place_at M1 0 0
lassign [inst_bbox M1] - - x1 -
place_at M3 [expr {$x1 + $gap}] 0
set M1 [devinfo M1 mvnfet mvndiffc]
set M3 [devinfo M3 mvnfet mvndiffc]
lassign [inst_bbox M1] nx0 ny0 - ny1
lassign [inst_bbox M3] - - nx1 -
set nring [ring n $nx0 $ny0 $nx1 $ny1 viagb 100]
lassign $nring - n_rail - n_top
set ntap_top [expr {$n_top + 0.145}]

# pfet row, each gate above its nfet's
lassign [inst_bbox M2] x0 y0 x1 y1
set p_y0 [expr {$ntap_top + $ring_gap + 0.33 + 0.145 + 0.525}]
foreach {p n} {M2 M1 M4 M3} {
    set info [devinfo $p mvpfet mvpdiffc]
    lassign [dict get $info bb] bx0 - - -
    place_at $p [expr {$bx0 + [dict get [set $n] gate] - [dict get $info gate]}] $p_y0
    set $p [devinfo $p mvpfet mvpdiffc]
}
lassign [inst_bbox M2] px0 py0 - py1
lassign [inst_bbox M4] - - px1 -
set pring [ring p $px0 $py0 $px1 $py1 viagt 100]
lassign $pring rx0 ry0 rx1 p_rail
rect nwell [expr {$rx0 - 0.2}] [expr {$ry0 - 0.2}] [expr {$rx1 + 0.2}] [expr {$p_rail + 0.2}]

# sources on the rails, drains on the right
foreach d [list $M1 $M3] { tie $d left $n_rail }
foreach d [list $M2 $M4] { tie $d left $p_rail }

# each stage: gate line on metal1, drain line on metal2
foreach {n p} [list $M1 $M2 $M3 $M4] {
    set xg [dict get $n gate]
    rect metal1 [expr {$xg - 0.13}] [dict get $n pad] [expr {$xg + 0.13}] [dict get $p pad]
    set xd [dict get $n right]
    lassign [dict get $n g] - a - b
    set yn [mid $a $b]
    lassign [dict get $p g] - a - b
    set yp [mid $a $b]
    via12 $xd $yn
    via12 $xd $yp
    rect metal2 [expr {$xd - 0.2}] $yn [expr {$xd + 0.2}] $yp
}

# outb into the second gate, through a jog left of it that keeps clear of out
set y_link [mid $ntap_top [expr {$p_y0 - 0.5}]]
set x_link [expr {[dict get $M3 gate] - 0.5}]
rect metal1 $x_link [expr {$y_link - 0.15}] [dict get $M3 gate] [expr {$y_link + 0.15}]
via12 $x_link $y_link
rect metal2 [dict get $M1 right] [expr {$y_link - 0.2}] $x_link [expr {$y_link + 0.2}]

# ports, in the order of the schematic
set xa [expr {[dict get $M1 gate] - 0.13}]
set xb [expr {[dict get $M1 gate] + 0.13}]
port_label vdd metal1 $px0 [expr {$p_rail - 0.1}] [expr {$px0 + 0.6}] [expr {$p_rail + 0.1}]
port_label vss metal1 $nx0 [expr {$n_rail - 0.1}] [expr {$nx0 + 0.6}] [expr {$n_rail + 0.1}]
port_label in metal1 $xa [expr {$y_link - 0.15}] $xb [expr {$y_link + 0.15}]
set xo [dict get $M3 right]
port_label out metal2 [expr {$xo - 0.2}] [expr {$y_link - 0.2}] [expr {$xo + 0.2}] [expr {$y_link + 0.2}]
set xo [dict get $M1 right]
port_label outb metal2 [expr {$xo - 0.2}] [expr {$y_link - 0.2}] [expr {$xo + 0.2}] [expr {$y_link + 0.2}]

finish switch_driver
quit -noprompt
