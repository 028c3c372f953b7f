source layout/common.tcl
source layout/divider_tracks.tcl

# sizes in um
# The ratio of 2/3 comes from three equal units, so it holds only as well as
# they match: the lower arm sits either side of the upper unit, which puts both
# arms on one centroid, and a dummy closes each end of the row.
set unit_w 1.41; set unit_l 115
set cff_w 30; set cff_l 16; set cff_units 2   ;# feed-forward, 1.9 pF in all

# current density
# The divider carries about 20 uA, bias current, so every wire is drawn at
# the minimum width of its layer.

# units from left to right: name, top net, bottom net
set row {
    D1 vss vss
    R3 mid vss
    R1 out fb
    R2 mid fb
    D2 vss vss
}

load sense_divider
units microns

# devices
set units [expr {[llength $row] / 3}]
generate res_high_po_1p41 R w $unit_w l $unit_l nx $units guard 1 viagl 100 viagr 100
generate cap_mim_m3_1 Cff w $cff_w l $cff_l nx 1 ny $cff_units bconnect 0
place_at R 0 0
lassign [inst_bbox R] rx0 ry0 rx1 ry1

# heads of the units, measured
set hw [expr {$unit_w - 0.04}]
lassign [layer_bbox metal1 [expr {$rx0 + 0.6}] $ry0 [expr {$rx1 - 0.6}] [expr {$ry0 + 4}]] hx0 hy0 hx1 hy1
lassign [layer_bbox metal1 [expr {$rx0 + 0.6}] [expr {$ry1 - 4}] [expr {$rx1 - 0.6}] $ry1] - ty0 - ty1
set head_x0 [expr {$hx0 + $hw / 2}]
set head_pitch [expr {($hx1 - $hx0 - $hw) / ($units - 1)}]
set head_y [dict create top [expr {$ty1 - 0.1}] bottom [expr {$hy0 + 0.1}]]
lassign [layer_bbox metal1 $rx0 $ry0 [expr {$rx0 + 0.5}] $ry1] ring_x0 ring_y0 ring_x1 ring_y1
set ring_x [mid $ring_x0 $ring_x1]

# nets on each side
set top {}
set bottom {}
set i 0
foreach {name t b} $row {
    dict lappend top $t [head_x $i]
    dict lappend bottom $b [head_x $i]
    incr i
}

# feed-forward capacitor right of the ring: top plate to out, bottom plate to fb
set cx0 [expr {$rx1 + 3.0}]
lassign [inst_bbox Cff] a0 b0 a1 b1
place_at Cff $cx0 [expr {[mid $ry0 $ry1] - ($b1 - $b0) / 2.0}]
lassign [inst_bbox Cff] cx0 cy0 cx1 cy1
lassign [layer_bbox metal3 $cx0 $cy0 $cx1 $cy1] px0 py0 px1 py1
rect metal3 $px0 $py0 $px1 $py1
set x_top [expr {$cx0 + 2.0}]
set x_bottom [expr {$cx0 + 2.0}]

# tracks, and the ring joined to vss on both sides
set tt [route_side top $top [dict create out $x_top vss $ring_x]]
set bt [route_side bottom $bottom [dict create fb $x_bottom vss $ring_x]]
foreach y [list [dict get $tt vss] [dict get $bt vss]] {
    rect metal1 [expr {$ring_x - 0.115}] [expr {min($y, $ring_y0 + 1)}] [expr {$ring_x + 0.115}] [expr {max($y, $ring_y1 - 1)}]
    via12 $ring_x $y
}

# out down to the top plate, fb up to the bottom plate
set y [dict get $tt out]
via23 $x_top $y
via34 $x_top $y
rect metal4 [expr {$x_top - 0.3}] [expr {$cy1 - 1.0}] [expr {$x_top + 0.3}] [expr {$y + 0.3}]
set y [dict get $bt fb]
via23 $x_bottom $y
rect metal3 [expr {$x_bottom - 0.25}] [expr {$y - 0.25}] [expr {$x_bottom + 0.25}] [expr {$py0 + 1.0}]

# ports
set y [dict get $tt out]
port_label out metal2 [expr {$x_top - 1.0}] [expr {$y - 0.25}] [expr {$x_top - 0.3}] [expr {$y + 0.25}]
set y [dict get $bt fb]
port_label fb metal2 [expr {$x_bottom - 1.0}] [expr {$y - 0.25}] [expr {$x_bottom - 0.3}] [expr {$y + 0.25}]
set y [dict get $bt vss]
port_label vss metal2 [expr {$ring_x - 0.2}] [expr {$y - 0.25}] [expr {$ring_x + 0.8}] [expr {$y + 0.25}]

finish sense_divider
quit -noprompt
