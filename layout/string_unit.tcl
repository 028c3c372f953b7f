# the resistor unit of the string and its gain trim, and the array they share

# Every resistor of both cells is this one unit, so every tap ratio and every
# trim step is a count of equal units. The string and its trim rows form one
# array of 19 columns (17 units and a dummy at each end of every row) at one
# pitch and orientation, drawn in common coordinates: string_dac holds the
# dummy row 0 and rows 1 to 18, gain_trim rows 19 and 20, and the array is split
# between rows 18 and 19, so both cells placed at one origin abut into it.
set unit_w 1.41;  set unit_l 5.4     ;# about 1.49 kohm
set cols 19
set pitch_x 1.89                     ;# unit width and the kit's 0.48 um poly resistor spacing
set pitch_y 10.08                    ;# unit length with its heads, and 0.52 um end to end
set ring_off 0.565                   ;# substrate tap centre line from the poly edge
set link_w 0.6

# a block of rows of units from the kit's generator, with the lower left poly
# corner of row row0 at (0, row0 * pitch_y); the generator leaves each unit its
# own contacts, and the units stay unconnected until the links are drawn
proc unit_rows {name rows row0} {
    global unit_w unit_l cols pitch_x pitch_y unit_h head
    generate res_high_po_1p41 $name w $unit_w l $unit_l nx $cols m $rows guard 0
    place_at $name 0 [expr {$row0 * $pitch_y}]
    lassign [inst_bbox $name] x0 y0 x1 y1
    lassign [layer_bbox xpc $x0 $y0 $x1 $y1] px0 py0 px1 py1
    if {abs($px1 - $px0 - (($cols - 1) * $pitch_x + $unit_w)) > 0.006} {
        error "the generator's column pitch is not $pitch_x um"
    }
    set yb [expr {$row0 * $pitch_y}]
    lassign [layer_bbox xpc 0 $yb $unit_w [expr {$yb + $pitch_y - 0.3}]] - uy0 - uy1
    set unit_h [expr {$uy1 - $uy0}]
    if {abs($py1 - $py0 - (($rows - 1) * $pitch_y + $unit_h)) > 0.006} {
        error "the generator's row pitch is not $pitch_y um"
    }
    # the head metal of the bottom left unit, relative to its poly corner
    lassign [layer_bbox metal1 0 $yb $unit_w [expr {$yb + $unit_h / 2}]] hx0 hy0 hx1 hy1
    set head [list $hx0 [expr {$hy0 - $yb}] $hx1 [expr {$hy1 - $yb}]]
}

# centre of a unit's head, side 0 at the bottom and 1 at the top
proc head_xy {c r side} {
    global pitch_x pitch_y unit_w unit_h head
    lassign $head hx0 hy0 hx1 hy1
    set x [expr {$c * $pitch_x + $unit_w / 2.0}]
    set yc [expr {($hy0 + $hy1) / 2.0}]
    if {$side} { set yc [expr {$unit_h - $yc}] }
    return [list $x [expr {$r * $pitch_y + $yc}]]
}

# the series chain through a list of units {c r}, entered at side entry of the
# first; each unit's exit head is returned, since the nodes sit there
proc chain {units entry} {
    global link_w
    set exits {}
    set prev {}
    set in $entry
    foreach u $units {
        lassign $u c r
        if {$prev ne {}} {
            lassign $prev pc pr pout
            lassign [head_xy $pc $pr $pout] xa ya
            if {$r == $pr && abs($c - $pc) == 1} {
                lassign [head_xy $c $r $pout] xb yb
                rect metal1 [expr {min($xa, $xb) - $link_w / 2}] [expr {$ya - $link_w / 2}] \
                    [expr {max($xa, $xb) + $link_w / 2}] [expr {$ya + $link_w / 2}]
                set in $pout
            } elseif {$c == $pc && $r == $pr + 1 && $pout == 1} {
                lassign [head_xy $c $r 0] xb yb
                rect metal1 [expr {$xa - $link_w / 2}] $ya [expr {$xa + $link_w / 2}] $yb
                set in 0
            } else {
                error "units $prev and $u do not join"
            }
        }
        set out [expr {1 - $in}]
        lappend exits [list $c $r $out]
        set prev [list $c $r $out]
    }
    return $exits
}

# metal1 over a block of dummy units, which shorts their heads; reach extends
# it by that much on the side named, out to the tap ring
proc dummy_plate {c0 r0 c1 r1 {reach {}}} {
    global pitch_x pitch_y unit_w unit_h
    set x0 [expr {$c0 * $pitch_x + 0.05}]
    set x1 [expr {$c1 * $pitch_x + $unit_w - 0.05}]
    set y0 [expr {$r0 * $pitch_y + 0.03}]
    set y1 [expr {$r1 * $pitch_y + $unit_h - 0.03}]
    foreach {side d} $reach {
        switch $side {
            w { set x0 [expr {$x0 - $d}] }
            e { set x1 [expr {$x1 + $d}] }
            s { set y0 [expr {$y0 - $d}] }
            n { set y1 [expr {$y1 + $d}] }
        }
    }
    rect metal1 $x0 $y0 $x1 $y1
}

# one straight piece of substrate tap with metal1 over it, as the kit's guard
# ring draws it: 0.17 um of tap and local interconnect, contacts 0.3 um short of
# the ends that meet another piece
proc tap_strip {x0 y0 x1 y1} {
    set horizontal [expr {($x1 - $x0) > ($y1 - $y0)}]
    rect psd $x0 $y0 $x1 $y1
    rect locali $x0 $y0 $x1 $y1
    if {$horizontal} {
        rect psc [expr {$x0 + 0.3}] $y0 [expr {$x1 - 0.3}] $y1
        rect viali [expr {$x0 + 0.3}] $y0 [expr {$x1 - 0.3}] $y1
        rect metal1 $x0 [expr {$y0 - 0.06}] $x1 [expr {$y1 + 0.06}]
    } else {
        rect psc $x0 [expr {$y0 + 0.3}] $x1 [expr {$y1 - 0.3}]
        rect viali $x0 [expr {$y0 + 0.3}] $x1 [expr {$y1 - 0.3}]
        rect metal1 [expr {$x0 - 0.06}] $y0 [expr {$x1 + 0.06}] $y1
    }
}

# edges of the array's tap ring: x of the left and right pieces, and y of the
# bottom piece (below row 0) and the top piece (above row 20)
proc ring_edges {} {
    global cols pitch_x pitch_y unit_w unit_h ring_off
    set xl [expr {-$ring_off}]
    set xr [expr {($cols - 1) * $pitch_x + $unit_w + $ring_off}]
    set yb [expr {-$ring_off}]
    set yt [expr {20 * $pitch_y + $unit_h + $ring_off}]
    return [list $xl $yb $xr $yt]
}

# the split between rows 18 and 19, half way across the end to end space
proc split_y {} {
    global pitch_y
    return [expr {19 * $pitch_y - 0.26}]
}
