source layout/common.tcl
source layout/divider_tracks.tcl

# sizes in um
# The tap at 17/27 is only as good as the match of 27 equal units. The ten
# upper units are spread through the row in mirror pairs about its middle
# unit, so both arms share one centroid, and a dummy closes each end.
set unit_w 5.73; set unit_l 64.7
set units 27
set upper {2 5 7 10 13 15 18 21 23 26}   ;# places of the upper arm, 1 to 27; the rest is the lower arm
set cff_w 27; set cff_l 27               ;# feed-forward, 2 x 2 units, 5.9 pF

# current density
# The divider carries about 20 uA, bias current, so every wire is drawn at
# the minimum width of its layer.

load col_divider
units microns

# devices
generate res_high_po_5p73 R w $unit_w l $unit_l nx [expr {$units + 2}] guard 1 viagl 100 viagr 100
generate cap_mim_m3_1 Cff w $cff_w l $cff_l nx 2 ny 2 bconnect 0
place_at R 0 0
lassign [inst_bbox R] rx0 ry0 rx1 ry1

# heads of the units, measured; place 0 and place 28 are the dummies
set hw [expr {$unit_w - 0.04}]
lassign [layer_bbox metal1 [expr {$rx0 + 0.6}] $ry0 [expr {$rx1 - 0.6}] [expr {$ry0 + 4}]] hx0 hy0 hx1 hy1
lassign [layer_bbox metal1 [expr {$rx0 + 0.6}] [expr {$ry1 - 4}] [expr {$rx1 - 0.6}] $ry1] - ty0 - ty1
set head_x0 [expr {$hx0 + $hw / 2}]
set head_pitch [expr {($hx1 - $hx0 - $hw) / ($units + 1)}]
set head_y [dict create top [expr {$ty1 - 0.1}] bottom [expr {$hy0 + 0.1}]]
lassign [layer_bbox metal1 $rx0 $ry0 [expr {$rx0 + 0.5}] $ry1] ring_x0 ring_y0 ring_x1 ring_y1
set ring_x [mid $ring_x0 $ring_x1]

# Both arms are chained head to head, the upper from the left from out on
# top, the lower from the right starting on the side where the upper one ended.
set top [dict create vss [list [head_x 0] [head_x [expr {$units + 1}]]]]
set bottom $top
set side top
set net out
set n 0
foreach place $upper {
    dict lappend $side $net [head_x $place]
    set side [expr {$side eq "top" ? "bottom" : "top"}]
    incr n
    set net [expr {$n == [llength $upper] ? "fb" : "u$n"}]
    dict lappend $side $net [head_x $place]
}
set fb_side $side
set n 0
for {set place $units} {$place >= 1} {incr place -1} {
    if {$place in $upper} continue
    dict lappend $side $net [head_x $place]
    set side [expr {$side eq "top" ? "bottom" : "top"}]
    incr n
    set net [expr {$n == $units - [llength $upper] ? "vss" : "d$n"}]
    dict lappend $side $net [head_x $place]
}

# feed-forward capacitor right of the ring, its top plates joined above
set cx0 [expr {$rx1 + 3.0}]
lassign [inst_bbox Cff] a0 b0 a1 b1
place_at Cff $cx0 [expr {[mid $ry0 $ry1] - ($b1 - $b0) / 2.0}]
lassign [inst_bbox Cff] cx0 cy0 cx1 cy1
lassign [layer_bbox metal3 $cx0 $cy0 $cx1 $cy1] px0 py0 px1 py1
rect metal3 $px0 $py0 $px1 $py1
rect metal4 [expr {$cx0 + 0.4}] [expr {$cy1 - 0.1}] [expr {$cx1 - 2.0}] [expr {$cy1 + 0.5}]
set x_out [expr {$cx0 + 2.0}]
set x_fb [expr {$cx0 + 1.0}]

# tracks, and the ring joined to vss on both sides
set tt [route_side top $top [dict create out $x_out vss $ring_x fb $x_fb]]
set bt [route_side bottom $bottom [dict create fb $x_fb vss $ring_x]]
foreach y [list [dict get $tt vss] [dict get $bt vss]] {
    rect metal1 [expr {$ring_x - 0.115}] [expr {min($y, $ring_y0 + 1)}] [expr {$ring_x + 0.115}] [expr {max($y, $ring_y1 - 1)}]
    via12 $ring_x $y
}

# out down to the top plates, fb to the bottom plates
set y_out [dict get $tt out]
via23 $x_out $y_out
via34 $x_out $y_out
rect metal4 [expr {$x_out - 0.3}] [expr {$cy1 - 0.1}] [expr {$x_out + 0.3}] [expr {$y_out + 0.3}]
if {$fb_side eq "top"} {
    set y_fb [dict get $tt fb]
    rect metal3 [expr {$x_fb - 0.25}] [expr {$py1 - 1.0}] [expr {$x_fb + 0.25}] [expr {$y_fb + 0.25}]
} else {
    set y_fb [dict get $bt fb]
    rect metal3 [expr {$x_fb - 0.25}] [expr {$y_fb - 0.25}] [expr {$x_fb + 0.25}] [expr {$py0 + 1.0}]
}
via23 $x_fb $y_fb

# ports
port_label out metal2 [expr {$x_out - 0.1}] [expr {$y_out - 0.25}] [expr {$x_out + 0.25}] [expr {$y_out + 0.25}]
port_label fb metal2 [expr {$x_fb - 0.25}] [expr {$y_fb - 0.25}] [expr {$x_fb + 0.1}] [expr {$y_fb + 0.25}]
set y [dict get $bt vss]
port_label vss metal2 [expr {$ring_x - 0.2}] [expr {$y - 0.25}] [expr {$ring_x + 0.8}] [expr {$y + 0.25}]

finish col_divider
quit -noprompt
