source layout/common.tcl
source layout/string_unit.tcl

# sizes, W and L in um
set sw_w 1;  set sw_l 4     ;# tree switch, native; each carries gate current only
set m2_w 0.5
set m3_w 0.5
set tree_gap 1.7            ;# ring to the first tree column, and between columns

# Matching: the 298 units of the string lie in one array with the 15 of the gain
# trim, one code step of 17 units a row, so a tap ratio is a count of units that
# share the array's gradients. Every unit keeps its own contacts, so its
# mismatch draw is its own. The tree switches carry no DC current and need no
# matching. Every wire here carries the string's 2.6 uA or gate current only,
# far below the 2.8 mA per um of metal1 and metal2, so minimum widths serve.

load string_dac
units microns

# the array, string_dac's part
unit_rows R 19 0
lassign [ring_edges] xl yb xr -
set ys [split_y]
set ring_half 0.085

# chain, seventeen rows of one code step each from vss, then the nine fixed units
set units {}
for {set r 1} {$r <= 17} {incr r} {
    for {set i 1} {$i <= 17} {incr i} {
        if {$r % 2} { lappend units [list $i $r] } else { lappend units [list [expr {18 - $i}] $r] }
    }
}
set exits [chain $units 0]
set fixed {}
for {set c 9} {$c >= 1} {incr c -1} { lappend fixed [list $c 18] }
set fixed_exits [chain $fixed 0]

# dummies: the end columns, the bottom row, and the row's unused units beside
# the fixed part, all shorted to the tap ring
set reach [expr {$ring_off + $ring_half + 0.06}]
dummy_plate 0 0 18 0 [list s $reach w $reach e $reach]
set to_split [expr {$ys - (18 * $pitch_y + $unit_h - 0.03)}]
dummy_plate 0 1 0 18 [list w $reach n $to_split]
dummy_plate 18 1 18 18 [list e $reach n $to_split]
dummy_plate 10 18 18 18 [list n $to_split]

# the string's lower end to the bottom dummy row
lassign [head_xy 1 1 0] x y
rect metal1 [expr {$x - $link_w / 2}] [expr {$unit_h - 0.1}] [expr {$x + $link_w / 2}] $y

# tap ring on three sides; gain_trim closes it above the split
tap_strip [expr {$xl - $ring_half}] [expr {$yb - $ring_half}] [expr {$xr + $ring_half}] [expr {$yb + $ring_half}]
tap_strip [expr {$xl - $ring_half}] [expr {$yb - $ring_half}] [expr {$xl + $ring_half}] $ys
tap_strip [expr {$xr - $ring_half}] [expr {$yb - $ring_half}] [expr {$xr + $ring_half}] $ys

# tap lines
# Each tap leaves on metal2 along the end to end space above its row, since
# the row's own links fill its heads on metal1.
proc tap_head {k} {
    global exits
    return [lindex $exits [expr {17 * $k - 1}]]
}
proc boundary_y {k} {
    global pitch_y
    return [expr {($k + 1) * $pitch_y - 0.26}]
}
proc m2_run {xa xb y} {
    global m2_w
    rect metal2 [expr {min($xa, $xb) - 0.2}] [expr {$y - $m2_w / 2}] [expr {max($xa, $xb) + 0.2}] [expr {$y + $m2_w / 2}]
}
proc m2_drop {x ya yb} {
    global m2_w
    rect metal2 [expr {$x - $m2_w / 2}] [expr {min($ya, $yb)}] [expr {$x + $m2_w / 2}] [expr {max($ya, $yb)}]
}
proc m3_run {x ya yb} {
    global m3_w
    rect metal3 [expr {$x - $m3_w / 2}] [expr {min($ya, $yb) - 0.25}] [expr {$x + $m3_w / 2}] [expr {max($ya, $yb) + 0.25}]
}
proc head_via {c r side} {
    lassign [head_xy $c $r $side] x y
    via12 $x $y
    return [list $x $y]
}

# the tree, three columns beside rows 10 to 17
proc tree_switch {name x yc} {
    global sw_w sw_l
    generate nfet_05v0_nvt $name w $sw_w l $sw_l nf 1 guard 1 full_metal 1 viagl 100
    lassign [inst_bbox $name] x0 y0 x1 y1
    place_at $name $x [expr {$yc - ($y1 - $y0) / 2.0}]
    lassign [inst_bbox $name] x0 y0 x1 y1
    set ym [expr {($y0 + $y1) / 2.0}]
    set xm [expr {($x0 + $x1) / 2.0}]
    lassign [layer_bbox mvndiffc $x0 $y0 $xm $y1] sx0 - sx1 -
    lassign [layer_bbox mvndiffc $xm $y0 $x1 $y1] dx0 - dx1 -
    lassign [layer_bbox polycont $x0 $ym $x1 $y1] px0 py0 px1 py1
    lassign [layer_bbox viali $x0 $y0 [expr {$x0 + 0.6}] $y1] rx0 - rx1 -
    return [dict create left [expr {($sx0 + $sx1) / 2}] right [expr {($dx0 + $dx1) / 2}] \
        gate_x0 $px0 gate_x1 $px1 gate_y [expr {($py0 + $py1) / 2}] ring_x [expr {($rx0 + $rx1) / 2}] \
        y0 $y0 y1 $y1 yc $ym]
}
proc gate_drop {info x} {
    via12 $x [dict get $info gate_y]
    via23 $x [dict get $info gate_y]
}

set x_a [expr {$xr + $ring_half + $tree_gap}]

# first level, one switch at the height of each tap: c0b takes the even taps
set first {10 M1 c0b 11 M3 c0 12 M5 c0b 13 M7 c0 14 M9 c0b 15 M11 c0 16 M13 c0b 17 M15 c0}
foreach {k name gate} $first {
    set A($k) [tree_switch $name $x_a [boundary_y $k]]
}
lassign [inst_bbox M1] bx0 - bx1 -
set col_w [expr {$bx1 - $bx0}]
set x_b [expr {$x_a + $col_w + $tree_gap}]
set x_c [expr {$x_b + $col_w + $tree_gap}]
set gx(c0b) [expr {[dict get $A(10) gate_x0] + 0.8}]
set gx(c0) [expr {[dict get $A(10) gate_x1] - 0.8}]

for {set j 0} {$j < 4} {incr j} {
    set y_pair($j) [expr {([boundary_y [expr {10 + 2 * $j}]] + [boundary_y [expr {11 + 2 * $j}]]) / 2.0}]
}
foreach j {0 1 2 3} name {M17 M19 M21 M23} {
    set B($j) [tree_switch $name $x_b $y_pair($j)]
}
set gx(c1b) [expr {[dict get $B(0) gate_x0] + 0.8}]
set gx(c1) [expr {[dict get $B(0) gate_x1] - 0.8}]
for {set i 0} {$i < 2} {incr i} {
    set y_half($i) [expr {($y_pair([expr {2 * $i}]) + $y_pair([expr {2 * $i + 1}])) / 2.0}]
}
foreach i {0 1} name {M25 M27} {
    set C($i) [tree_switch $name $x_c $y_half($i)]
}
set gx(c2b) [expr {[dict get $C(0) gate_x0] + 0.8}]
set gx(c2) [expr {[dict get $C(0) gate_x1] - 0.8}]

# taps into the first level; the even taps cross the array from its left end
foreach {k name gate} $first {
    lassign [tap_head $k] c r side
    lassign [head_via $c $r $side] x y
    set yk [boundary_y $k]
    m2_drop $x $y $yk
    m2_run $x [dict get $A($k) left] $yk
    via12 [dict get $A($k) left] $yk
    gate_drop $A($k) $gx($gate)
}

# tap 17 also feeds the column rail: it leaves the tree at its own switch and
# runs back across the array to its port at the left end, with the ring and the
# dummy column (vss) between it and the switched lines of the tree
set y17 [boundary_y 17]
lassign [head_via 9 18 0] x y
m2_drop $x $y $y17
m2_run [expr {$xl - 1.5}] [dict get $A(17) left] $y17

# pair nodes
foreach j {0 1 2 3} gate {c1b c1 c1b c1} {
    set lo $A([expr {10 + 2 * $j}])
    set hi $A([expr {11 + 2 * $j}])
    set x [dict get $lo right]
    foreach d [list $lo $hi] {
        via12 $x [dict get $d yc]
        via23 $x [dict get $d yc]
    }
    m3_run $x [dict get $lo yc] [dict get $hi yc]
    via23 $x $y_pair($j)
    m2_run $x [dict get $B($j) left] $y_pair($j)
    via12 [dict get $B($j) left] $y_pair($j)
    gate_drop $B($j) $gx($gate)
}

# half nodes
foreach i {0 1} gate {c2b c2} {
    set lo $B([expr {2 * $i}])
    set hi $B([expr {2 * $i + 1}])
    set x [dict get $lo right]
    foreach d [list $lo $hi] {
        via12 $x [dict get $d yc]
        via23 $x [dict get $d yc]
    }
    m3_run $x [dict get $lo yc] [dict get $hi yc]
    via23 $x $y_half($i)
    m2_run $x [dict get $C($i) left] $y_half($i)
    via12 [dict get $C($i) left] $y_half($i)
    gate_drop $C($i) $gx($gate)
}

# tap, the tree's output
set x_tap [dict get $C(0) right]
foreach d [list $C(0) $C(1)] {
    via12 $x_tap [dict get $d yc]
    via23 $x_tap [dict get $d yc]
}
m3_run $x_tap [dict get $C(0) yc] [dict get $C(1) yc]

# code gate lines, from below the tree up to their last switch
set y_pins [expr {[dict get $A(10) y0] - 4.0}]
foreach {gate top_info} [list c0b $A(16) c0 $A(17) c1b $B(2) c1 $B(3) c2b $C(0) c2 $C(1)] {
    m3_run $gx($gate) $y_pins [dict get $top_info gate_y]
}

# vss to the switches' rings, below the tree
set y_vss [expr {$y_pins + 1.5}]
set x_end [expr {[dict get $C(0) right] + 2.0}]
rect metal1 [expr {$xr - 0.2}] [expr {$y_vss - 0.3}] $x_end [expr {$y_vss + 0.3}]
foreach {bottom top_info} [list $A(10) $A(17) $B(0) $B(3) $C(0) $C(1)] {
    set x [dict get $bottom ring_x]
    rect metal1 [expr {$x - 0.115}] [expr {$y_vss - 0.3}] [expr {$x + 0.115}] [dict get $top_info y1]
}

# ports, in the order of the schematic
lassign [head_xy 1 18 1] x_top y_top
port_label vss metal1 [expr {$xl - 0.15}] [expr {$yb - 0.15}] [expr {$xl + 0.85}] [expr {$yb + 0.15}]
port_label top metal1 [expr {$x_top - 0.3}] [expr {$y_top - 0.3}] [expr {$x_top + 0.3}] [expr {$y_top + 0.3}]
set ym [expr {([dict get $C(0) yc] + [dict get $C(1) yc]) / 2.0}]
port_label tap metal3 [expr {$x_tap - 0.25}] [expr {$ym - 0.5}] [expr {$x_tap + 0.25}] [expr {$ym + 0.5}]
port_label tap17 metal2 [expr {$xl - 1.7}] [expr {$y17 - 0.25}] [expr {$xl - 1.0}] [expr {$y17 + 0.25}]
foreach gate {c0 c0b c1 c1b c2 c2b} {
    port_label $gate metal3 [expr {$gx($gate) - 0.25}] [expr {$y_pins - 0.25}] [expr {$gx($gate) + 0.25}] [expr {$y_pins + 0.75}]
}

finish string_dac
quit -noprompt
