source layout/common.tcl
source layout/string_unit.tcl

# sizes, W in um over all fingers, L in um
# The switches are native, and each one's width is in proportion to its group,
# so that the on-resistance in proportion to the group keeps the steps equal.
# Fingers are 24 um, the longest that keeps every part of the diffusion within
# the 15 um of a substrate tap that latch-up asks (LU.2); the group of 1 is
# drawn as two halves in parallel to keep the stack as wide as the array.
set sw_l 3
set sw_finger 24
set stack_gap 1.0
set m3_w 0.5
set m2_w 0.5
# name, width, gate, nodes of its even and odd strips, strap heights in the finger, row
set switches {
    M7  96  t3 top g2 0.25 0.45 1
    M5  192 t2 g2 g1  0.65 0.85 1
    M3  384 t1 g1 g0  0.35 0.65 2
    M1a 384 t0 g0 vref 0.35 0.65 3
    M1b 384 t0 g0 vref 0.35 0.65 4
}

# Matching: the fifteen units are row 19 of the string's array, at its pitch and
# orientation, so a trim step tracks the string's unit; rows 18 and 19 are where
# string_dac and this cell meet. Wires carry the string's 2.6 uA and gate
# current only, so minimum widths serve.

load gain_trim
units microns

# the array, gain_trim's part: the trim row and the dummy row above it
unit_rows R 2 19
lassign [ring_edges] xl - xr yt
set ys [split_y]
set ring_half 0.085

# chain from top, above string_dac's top unit, to vref; unit c is R(16 - c)
set units {}
for {set c 1} {$c <= 15} {incr c} { lappend units [list $c 19] }
set exits [chain $units 0]
proc node_xy {index} {
    global exits
    lassign [lindex $exits $index] c r side
    set next [lindex $exits [expr {$index + 1}]]
    lassign [head_xy $c $r $side] x y
    if {$next ne {} && [lindex $next 1] == $r} {
        lassign [head_xy [lindex $next 0] $r $side] xn -
        set x [expr {($x + $xn) / 2.0}]
    }
    return [list $x $y]
}
set node(top) [head_xy 1 19 0]
set node(g2) [node_xy 7]
set node(g1) [node_xy 11]
set node(g0) [node_xy 13]
set node(vref) [node_xy 14]

# dummies, shorted to the tap ring and open to string_dac's below the split
set reach [expr {$ring_off + $ring_half + 0.06}]
set from_split [expr {19 * $pitch_y + 0.03 - $ys}]
set gap_up [expr {$pitch_y - $unit_h + 0.06}]
dummy_plate 0 19 0 19 [list w $reach s $from_split n $gap_up]
dummy_plate 16 19 18 19 [list e $reach s $from_split n $gap_up]
dummy_plate 0 20 18 20 [list w $reach e $reach n $reach]

# tap ring on three sides, closed below by string_dac's
tap_strip [expr {$xl - $ring_half}] [expr {$yt - $ring_half}] [expr {$xr + $ring_half}] [expr {$yt + $ring_half}]
tap_strip [expr {$xl - $ring_half}] $ys [expr {$xl + $ring_half}] [expr {$yt + $ring_half}]
tap_strip [expr {$xr - $ring_half}] $ys [expr {$xr + $ring_half}] [expr {$yt + $ring_half}]

# the switches in rows above the array; metal2 straps over the fingers meet the
# node lines, which run up from the heads on metal3
proc sd_strap {strips parity x0 x1 y} {
    global m2_w
    rect metal2 $x0 [expr {$y - $m2_w / 2}] $x1 [expr {$y + $m2_w / 2}]
    set i 0
    foreach x $strips {
        if {$i % 2 == $parity} {
            # the finger's own metal1 is narrower than a via1 with its surround: widen it
            rect metal1 [expr {$x - 0.16}] [expr {$y - $m2_w / 2 + 0.02}] [expr {$x + 0.16}] [expr {$y + $m2_w / 2 - 0.02}]
            rect via1 [expr {$x - 0.13}] [expr {$y - $m2_w / 2 + 0.05}] [expr {$x + 0.13}] [expr {$y + $m2_w / 2 - 0.05}]
        }
        incr i
    }
}
proc gate_pad {x0 y0 x1 y1} {
    lassign [layer_bbox polycont $x0 $y0 $x1 $y1] px0 py0 px1 py1
    rect metal1 [expr {$px0 - 0.06}] [expr {$py0 - 0.03}] [expr {$px1 + 0.06}] [expr {$py1 + 0.03}]
    return [list $px0 $py0 $px1 $py1]
}

set y_row [expr {$yt + $ring_half + 0.06 + $stack_gap}]
set x_next 0
set row 1
set row_top $y_row
foreach {name w gate even odd f_even f_odd r} $switches {
    if {$r != $row} {
        set row $r
        set y_row [expr {$row_top + $stack_gap}]
        set x_next 0
    }
    set nf [expr {int(round($w / $sw_finger))}]
    generate nfet_05v0_nvt $name w $sw_finger l $sw_l nf $nf guard 1 full_metal 1 viagl 100
    place_at $name $x_next $y_row
    lassign [inst_bbox $name] x0 y0 x1 y1
    set box($name) [list $x0 $y0 $x1 $y1]
    set x_next [expr {$x1 + 2.0}]
    set row_top [expr {max($row_top, $y1)}]
    lassign [layer_bbox mvnnmos $x0 $y0 $x1 $y1] gx0 gy0 gx1 gy1
    set pitch [expr {($gx1 - $gx0 - $sw_l) / ($nf - 1)}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$gx0 + $sw_l / 2.0 - $pitch / 2.0 + $i * $pitch}]
    }
    set ym [expr {($y0 + $y1) / 2}]
    set pad_top($name) [gate_pad $x0 $ym $x1 $y1]
    set pad_bottom($name) [gate_pad $x0 $y0 $x1 $ym]
    foreach n [list $even $odd] f [list $f_even $f_odd] parity {0 1} {
        set y [expr {$gy0 + $f * ($gy1 - $gy0)}]
        set xn [lindex $node($n) 0]
        sd_strap $strips $parity [expr {min([lindex $strips 0], $xn) - 0.3}] \
            [expr {max([lindex $strips end], $xn) + 0.3}] $y
        via23 $xn $y
        lappend meets($n) $y
    }
}
set y_stack $row_top

# node lines
foreach n {top g2 g1 g0 vref} {
    lassign $node($n) x yh
    via12 $x $yh
    via23 $x $yh
    set y_hi [tcl::mathfunc::max {*}$meets($n)]
    rect metal3 [expr {$x - $m3_w / 2}] [expr {$yh - 0.25}] [expr {$x + $m3_w / 2}] [expr {$y_hi + 0.25}]
}

# the two halves of the group of 1 share their gate
lassign $pad_top(M1a) px0 py0 px1 py1
lassign $pad_bottom(M1b) qx0 qy0 qx1 qy1
set xg [expr {$px1 - 0.5}]
via12 $xg [expr {($py0 + $py1) / 2}]
via12 $xg [expr {($qy0 + $qy1) / 2}]
rect metal2 [expr {$xg - 0.2}] [expr {($py0 + $py1) / 2}] [expr {$xg + 0.2}] [expr {($qy0 + $qy1) / 2}]

# the switches' rings to vss, down their left sides to the tap ring
lassign $box(M7) x0 - - -
lassign [layer_bbox viali $x0 $yt [expr {$x0 + 0.6}] $y_stack] rx0 - rx1 -
set x_ring [expr {($rx0 + $rx1) / 2}]
rect metal1 [expr {$x_ring - 0.115}] [expr {$yt - 0.15}] [expr {$x_ring + 0.115}] $y_stack

# ports, in the order of the schematic; each gate is labelled on its switch's gate contacts
lassign $node(top) x_top y_top
lassign $node(vref) x_vref y_vref
port_label vss metal1 [expr {$xl - 0.15}] [expr {$yt - 0.15}] [expr {$xl + 0.85}] [expr {$yt + 0.15}]
port_label vref metal3 [expr {$x_vref - 0.25}] [expr {$y_vref - 0.25}] [expr {$x_vref + 0.25}] [expr {$y_vref + 0.25}]
port_label top metal1 [expr {$x_top - 0.3}] [expr {$y_top - 0.3}] [expr {$x_top + 0.3}] [expr {$y_top + 0.3}]
foreach {name w gate even odd f_even f_odd r} $switches {
    if {$name eq "M1b"} { continue }
    lassign $pad_top($name) px0 py0 px1 py1
    set yc [expr {($py0 + $py1) / 2}]
    port_label $gate metal1 [expr {$px0 + 0.5}] [expr {$yc - 0.1}] [expr {$px0 + 1.5}] [expr {$yc + 0.1}]
}

finish gain_trim
quit -noprompt
