source layout/common.tcl

# sizes in um
# The corner is set by the absolute value of the string's own unit and of the
# MIM, so the units need no ratio match: they are string units in one row,
# with a dummy at each end to keep the end units' etch like the others.
set unit_w 1.41; set unit_l 107; set units 22
set cref_w 30; set cref_l 30; set cref_nx 7; set cref_ny 3   ;# 38 pF to ref
set cgnd_w 30; set cgnd_l 17; set cgnd_ny 2                  ;# 2.1 pF to vss

# current density
# The filter carries no DC current, since it feeds a gate.

# shield
# out runs on metal4 along the top edge of both capacitor arrays, between a
# vss metal4 line above it and a vss metal3 strip below it, and its riser from
# the last unit has a vss metal4 line on its free side. Metal is used, and not
# a substrate guard, because out's wiring sits three layers above the
# substrate, where a tap would not take the field lines from a neighbour's
# wires; the resistor bodies themselves sit inside the vss guard ring.
set bar_w 2.0
set shield_w 0.6
set shield_gap 0.6

load col_filter
units microns

# devices
generate res_high_po_1p41 R w $unit_w l $unit_l nx [expr {$units + 2}] guard 1 viagl 100 viagr 100
generate cap_mim_m3_1 Cref w $cref_w l $cref_l nx $cref_nx ny $cref_ny bconnect 0
generate cap_mim_m3_1 Cgnd w $cgnd_w l $cgnd_l nx 1 ny $cgnd_ny bconnect 0
place_at R 0 0
lassign [inst_bbox R] rx0 ry0 rx1 ry1

# heads, measured; place 0 and place 23 are the dummies
set hw [expr {$unit_w - 0.04}]
lassign [layer_bbox metal1 [expr {$rx0 + 0.6}] $ry0 [expr {$rx1 - 0.6}] [expr {$ry0 + 4}]] hx0 hy0 hx1 hy1
lassign [layer_bbox metal1 [expr {$rx0 + 0.6}] [expr {$ry1 - 4}] [expr {$rx1 - 0.6}] $ry1] - ty0 - ty1
set pitch [expr {($hx1 - $hx0 - $hw) / ($units + 1)}]
proc head {i side} {
    global hx0 hw pitch hy0 hy1 ty0 ty1
    set x [expr {$hx0 + $i * $pitch}]
    if {$side eq "top"} { return [list $x $ty0 [expr {$x + $hw}] $ty1] }
    return [list $x $hy0 [expr {$x + $hw}] $hy1]
}
proc head_mid {i side} {
    lassign [head $i $side] x0 y0 x1 y1
    return [list [mid $x0 $x1] [mid $y0 $y1]]
}
lassign [layer_bbox metal1 $rx0 $ry0 [expr {$rx0 + 0.5}] $ry1] lx0 ly0 lx1 ly1
lassign [layer_bbox metal1 [expr {$rx1 - 0.5}] $ry0 $rx1 $ry1] gx0 gy0 gx1 gy1

# the string, in at the top of unit 1 and out at the top of unit 22
for {set i 1} {$i < $units} {incr i} {
    set side [expr {$i % 2 ? "bottom" : "top"}]
    lassign [head $i $side] x0 y0 - y1
    lassign [head [expr {$i + 1}] $side] - - x1 -
    rect metal1 $x0 [expr {$y0 + 0.3}] $x1 [expr {$y1 - 0.3}]
}

# dummies to the ring on both ends
foreach side {top bottom} {
    lassign [head 0 $side] x0 y0 x1 y1
    rect metal1 $lx0 [expr {$y0 + 0.3}] $x1 [expr {$y1 - 0.3}]
    lassign [head [expr {$units + 1}] $side] x0 y0 x1 y1
    rect metal1 $x0 [expr {$y0 + 0.3}] $gx1 [expr {$y1 - 0.3}]
}

# capacitor arrays right of the ring, top edges level just above it
set cx [expr {$rx1 + 3.0}]
set y_top [expr {$ry1 + 1.0}]
foreach c {Cref Cgnd} {
    lassign [inst_bbox $c] a0 b0 a1 b1
    place_at $c $cx [expr {$y_top - ($b1 - $b0)}]
    lassign [inst_bbox $c] a0 b0 a1 b1
    set bb($c) [list $a0 $b0 $a1 $b1]
    # one bottom plate for each array
    set plate($c) [layer_bbox metal3 $a0 $b0 $a1 $b1]
    rect metal3 {*}$plate($c)
    set cx [expr {$a1 + 3.0}]
}
lassign $bb(Cgnd) - gb0 x_end -

# out: riser from unit 22 and the bar over the top plates
lassign [head_mid $units top] x_out y_head
via12 $x_out $y_head
via23 $x_out $y_head
via34 $x_out $y_head
set y_bar [expr {$y_top + $bar_w / 2 - 0.1}]
rect metal4 [expr {$x_out - 0.3}] $y_head [expr {$x_out + 0.3}] $y_bar
rect metal4 [expr {$x_out - 0.3}] [expr {$y_bar - $bar_w / 2}] [expr {$x_end - 2.0}] [expr {$y_bar + $bar_w / 2}]

# the shield: metal4 above and left, metal3 below, tied at the right end to
# the bottom plate contacts of Cgnd
set y_line [expr {$y_bar + $bar_w / 2 + $shield_gap + $shield_w / 2}]
set x_left [expr {$x_out - 0.3 - $shield_gap - $shield_w / 2}]
rect metal4 [expr {$x_left - $shield_w / 2}] [expr {$y_line - $shield_w / 2}] $x_end [expr {$y_line + $shield_w / 2}]
rect metal4 [expr {$x_left - $shield_w / 2}] [expr {$y_head - 1.0}] [expr {$x_left + $shield_w / 2}] $y_line
lassign [layer_bbox metal4 [expr {$x_end - 0.6}] $gb0 $x_end [expr {$y_top - 0.3}]] sx0 sy0 sx1 sy1
rect metal4 $sx0 $sy0 $x_end $y_line
# capm.11 and capm.2b keep the strip 1.34 um from the MIM and 1.2 um from its plate
set y_strip0 [expr {$y_top + 0.8}]
rect metal3 [expr {[lindex $bb(Cref) 0] + 0.3}] $y_strip0 [expr {$x_end - 1.0}] [expr {$y_line + 0.25}]
for {set x [expr {[lindex $bb(Cref) 0] + 1.0}]} {$x < $x_end - 1.5} {set x [expr {$x + 10.0}]} {
    via34 $x $y_line
}

# vss: the ring and the bottom plate of Cgnd joined under the arrays
set y_vss [expr {min($ry0, [lindex $bb(Cref) 1]) - 1.5}]
set x_ring [mid $gx0 $gx1]
via12 $x_ring [expr {$gy0 + 0.5}]
rect metal2 [expr {$x_ring - 0.25}] [expr {$y_vss - 0.25}] [expr {$x_ring + 0.25}] [expr {$gy0 + 0.5}]
lassign $plate(Cgnd) px0 py0 px1 py1
set x_g [expr {$px0 + 1.0}]
rect metal2 [expr {$x_ring - 0.25}] [expr {$y_vss - 0.25}] [expr {$x_g + 0.25}] [expr {$y_vss + 0.25}]
rect metal2 [expr {$x_g - 0.25}] [expr {$y_vss - 0.25}] [expr {$x_g + 0.25}] [expr {$py0 - 1.0}]
rect metal3 [expr {$x_g - 0.25}] [expr {$py0 - 1.5}] [expr {$x_g + 0.25}] [expr {$py0 + 0.5}]
via23 $x_g [expr {$py0 - 1.2}]

# ports
lassign [head 1 top] x0 y0 x1 y1
port_label in metal1 $x0 [expr {$y0 + 0.3}] $x1 [expr {$y1 - 0.3}]
port_label out metal4 [expr {$x_out + 0.5}] [expr {$y_bar - 0.3}] [expr {$x_out + 1.5}] [expr {$y_bar + 0.3}]
lassign $plate(Cref) px0 py0 px1 py1
port_label ref metal3 [expr {$px0 + 0.2}] [expr {$py0 + 0.2}] [expr {$px0 + 1.2}] [expr {$py0 + 1.2}]
port_label vss metal2 [expr {$x_ring + 1.0}] [expr {$y_vss - 0.25}] [expr {$x_ring + 2.0}] [expr {$y_vss + 0.25}]

finish col_filter
quit -noprompt
