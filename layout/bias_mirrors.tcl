source layout/common.tcl

# sizes in um, each device of the schematic drawn as its own finger
set mn_w 5;  set mn_l 4     ;# XMN0 to XMN3, XMN6, XMN7: two devices each
set mp_w 10; set mp_l 4     ;# XMP0 to XMP3, XMP5, XMP6: two devices each
set mn4_w 0.42; set mn4_l 20  ;# XMN4
set inv_n_w 1; set inv_p_w 1; set inv_l 0.5   ;# XMN5, XMP4

# matching
# Each row holds its reference diode in the middle and the two halves of every
# copy placed symmetrically about it, so every device has its centroid at the
# row's centre and one half in each orientation. A dummy ends each row. The
# bias detector's three devices need no matching.
set n_order {dummy mn7 mn6 mn3 mn2 mn1 mn0 mn0 mn1 mn2 mn3 mn6 mn7 dummy}
set p_order {dummy mp6 mp5 mp3 mp2 mp1 mp0 mp0 mp1 mp2 mp3 mp5 mp6 dummy}
set n_drain {mn0 ibias mn1 ibp_core mn2 ibp_amp mn3 pref mn6 ibp_col mn7 ibp_colamp}
set p_drain {mp0 pref mp1 ibn_core mp2 ibn_amp mp3 bias_ok mp5 ibn_col mp6 ibn_colamp}

# metal2 tracks over the fingers, from the bottom of the diffusion
set n_tracks {ibp_colamp 0.55 ibp_col 1.5 ibp_amp 2.45 ibp_core 3.4 pref 4.35}
set p_tracks {ibn_colamp 1.0 ibn_col 2.9 ibn_amp 4.8 ibn_core 6.7 bias_ok 8.6}

# spacings in um
set gap 0.5          ;# between the devices of a row
set logic_gap 1.5    ;# around the bias detector's devices
set ring_gap 1.2     ;# from the nfet ring to the nwell of the pfet ring
set port_reach 1.5   ;# tracks run this far out of the ring for their ports

# measured geometry of a one-finger device
proc devinfo {name chan diffc} {
    lassign [inst_bbox $name] x0 y0 x1 y1
    lassign [layer_bbox $chan $x0 $y0 $x1 $y1] gx0 gy0 gx1 gy1
    lassign [layer_bbox $diffc $x0 $y0 [expr {$gx0 - 0.01}] $y1] lx0 - lx1 -
    lassign [layer_bbox $diffc [expr {$gx1 + 0.01}] $y0 $x1 $y1] rx0 - rx1 -
    lassign [layer_bbox polycont $x0 $y0 $x1 $y1] px0 py0 px1 py1
    return [dict create bb [list $x0 $y0 $x1 $y1] g [list $gx0 $gy0 $gx1 $gy1] \
        left [mid $lx0 $lx1] right [mid $rx0 $rx1] gate [mid $gx0 $gx1] \
        pad [list $px0 $py0 $px1 $py1] pad_y [mid $py0 $py1]]
}

# metal1 from a strip down into the rail band at y
proc tie {info side y} {
    lassign [dict get $info g] - gy0 - -
    set x [dict get $info $side]
    rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$gy0 + 0.1}]
}

# metal1 over the gate contacts from x0 to x1
proc gate_strap {info x0 x1} {
    lassign [dict get $info pad] - py0 - py1
    rect metal1 $x0 [expr {$py0 - 0.03}] $x1 [expr {$py1 + 0.03}]
}

# a dummy: both strips on the rail, the gate joined to its left strip
proc tie_dummy {info y} {
    tie $info left $y
    tie $info right $y
    lassign [dict get $info g] gx0 gy0 - -
    lassign [dict get $info pad] px0 - - py1
    set x [dict get $info left]
    rect metal1 [expr {$x - 0.115}] [expr {$gy0 + 0.1}] [expr {$px0 + 0.3}] [expr {$py1 + 0.03}]
}

# a drain strip joined to the strap above it, for the diodes
proc bridge {info side} {
    lassign [dict get $info g] - - - gy1
    lassign [dict get $info pad] - - - py1
    set x [dict get $info $side]
    rect metal1 [expr {$x - 0.115}] [expr {$gy1 - 0.1}] [expr {$x + 0.115}] [expr {$py1 + 0.03}]
}

proc stack {x y} {
    via12 $x $y
    via23 $x $y
}

proc track {y x0 x1} {
    rect metal2 [expr {min($x0, $x1) - 0.2}] [expr {$y - 0.2}] [expr {max($x0, $x1) + 0.2}] [expr {$y + 0.2}]
}

proc m3_wire {x0 y0 x1 y1} {
    rect metal3 [expr {min($x0, $x1) - 0.25}] [expr {min($y0, $y1) - 0.25}] \
        [expr {max($x0, $x1) + 0.25}] [expr {max($y0, $y1) + 0.25}]
}

load bias_mirrors
units microns

# devices, every gate contact on top
set k 0
foreach name $n_order {
    generate nfet_g5v0d10v5 N$k w $mn_w l $mn_l nf 1 guard 0 topc 1 botc 0
    incr k
}
set k 0
foreach name $p_order {
    generate pfet_g5v0d10v5 P$k w $mp_w l $mp_l nf 1 guard 0 topc 1 botc 0
    incr k
}
generate nfet_g5v0d10v5 MN5 w $inv_n_w l $inv_l nf 1 guard 0 topc 1 botc 0
generate nfet_g5v0d10v5 MN4 w $mn4_w l $mn4_l nf 1 guard 0 topc 1 botc 0
generate pfet_g5v0d10v5 MP4 w $inv_p_w l $inv_l nf 1 guard 0 topc 1 botc 0
set count [llength $n_order]

# the rows, centred on x = 0
proc place_row {prefix count y} {
    global gap
    lassign [inst_bbox ${prefix}0] x0 - x1 -
    set pitch [expr {$x1 - $x0 + $gap}]
    set start [expr {-($count * $pitch - $gap) / 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        place_at $prefix$k [expr {$start + $k * $pitch}] $y
    }
}
place_row N $count 0
for {set k 0} {$k < $count} {incr k} { set N($k) [devinfo N$k mvnfet mvndiffc] }
lassign [dict get $N(0) bb] - n_y0 - n_y1
lassign [inst_bbox MP4] - y0 - y1

# the pfet row sits one ring gap above the nfet ring
set n_ring_top [expr {$n_y1 + 0.525 + 0.145}]
set p_y0 [expr {$n_ring_top + $ring_gap + 0.33 + 0.145 + 0.525}]
place_row P $count $p_y0
for {set k 0} {$k < $count} {incr k} { set P($k) [devinfo P$k mvpfet mvpdiffc] }
lassign [dict get $P(0) bb] - - - p_y1

# the bias detector beyond the right dummies: the inverter in a column, XMN4 after it
lassign [dict get $N([expr {$count - 1}]) bb] - - nx1 -
lassign [dict get $P([expr {$count - 1}]) bb] - - px1 -
place_at MP4 [expr {max($nx1, $px1) + $logic_gap}] $p_y0
set MP4 [devinfo MP4 mvpfet mvpdiffc]
set info [devinfo MN5 mvnfet mvndiffc]
lassign [dict get $info bb] bx0 - - -
place_at MN5 [expr {$bx0 + [dict get $MP4 gate] - [dict get $info gate]}] 0
set MN5 [devinfo MN5 mvnfet mvndiffc]
lassign [dict get $MN5 bb] - - x1 -
place_at MN4 [expr {$x1 + $logic_gap}] 0
set MN4 [devinfo MN4 mvnfet mvndiffc]

# rings: the rail band of each row at its bottom
lassign [dict get $N(0) bb] nx0 - - -
lassign [dict get $MN4 bb] - - nx1 -
lassign [ring n $nx0 $n_y0 $nx1 $n_y1 viagb 100] nrx0 n_rail nrx1 -
lassign [dict get $P(0) bb] px0 - - -
lassign [dict get $MP4 bb] - - px1 -
lassign [ring p $px0 $p_y0 $px1 $p_y1 viagb 100] prx0 p_rail prx1 p_top
# one nwell over the whole pfet row and its ring
rect nwell [expr {$prx0 - 0.2}] [expr {$p_rail - 0.2}] [expr {$prx1 + 0.2}] [expr {$p_top + 0.2}]

# the mirror rows: sources on the rails, drains to their tracks
foreach row {N P} order [list $n_order $p_order] drains [list $n_drain $p_drain] \
        tracks [list $n_tracks $p_tracks] rail [list $n_rail $p_rail] {
    set last [expr {$count - 1}]
    tie_dummy [set ${row}(0)] $rail
    tie_dummy [set ${row}($last)] $rail
    lassign [dict get [set ${row}(1)] pad] sx0 - - -
    lassign [dict get [set ${row}([expr {$last - 1}])] pad] - - sx1 -
    gate_strap [set ${row}(1)] $sx0 $sx1
    lassign [dict get [set ${row}(1)] g] - dy0 - -
    for {set k 1} {$k < $last} {incr k} {
        set info [set ${row}($k)]
        set net [dict get $drains [lindex $order $k]]
        # left of the centre the source is the left strip, right of it the right one
        if {$k < $count / 2} {
            set src left; set drn right
        } else {
            set src right; set drn left
        }
        tie $info $src $rail
        if {$net eq "ibias" || ($row eq "P" && $net eq "pref")} {
            bridge $info $drn
        } else {
            set y [expr {$dy0 + [dict get $tracks $net]}]
            via12 [dict get $info $drn] $y
            lappend reach($row,$net) [dict get $info $drn]
        }
    }
    foreach {net offset} $tracks {
        set xs $reach($row,$net)
        set y [expr {$dy0 + $offset}]
        set ${row}_y($net) $y
        track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}

# output tracks out of the ring to the left, where their ports are
set x_port [expr {min($nrx0, $prx0) - $port_reach}]
foreach {net -} $n_tracks {
    if {$net ne "pref"} { track $N_y($net) $x_port [tcl::mathfunc::min {*}$reach(N,$net)] }
}
foreach {net -} $p_tracks {
    if {$net ne "bias_ok"} { track $P_y($net) $x_port [tcl::mathfunc::min {*}$reach(P,$net)] }
}

# pref from the nfet copy up to the pfet gates, at the centre
via23 0 $N_y(pref)
set p_pad [dict get $P(6) pad_y]
stack 0 $p_pad
m3_wire 0 $N_y(pref) 0 $p_pad

# the bias detector
tie $MN5 left $n_rail
tie $MN4 right $n_rail
tie $MP4 left $p_rail

# bias_low: the inverter's drains on metal2
set x_low [dict get $MN5 right]
lassign [dict get $MN5 g] - a - b
set y_low_n [mid $a $b]
lassign [dict get $MP4 g] - a - b
set y_low_p [mid $a $b]
via12 $x_low $y_low_n
via12 $x_low $y_low_p
rect metal2 [expr {$x_low - 0.2}] $y_low_n [expr {$x_low + 0.2}] $y_low_p

# bias_ok: the inverter's gates, the XMP3 track and the XMN4 drain, on metal3
# left of the inverter
set x_ok [expr {[dict get $MN5 gate] - 0.9}]
foreach info [list $MN5 $MP4] {
    lassign [dict get $info pad] px0 py0 - py1
    rect metal1 $x_ok [expr {$py0 - 0.03}] [expr {$px0 + 0.1}] [expr {$py1 + 0.03}]
    stack $x_ok [dict get $info pad_y]
}
track $P_y(bias_ok) [tcl::mathfunc::max {*}$reach(P,bias_ok)] $x_ok
via23 $x_ok $P_y(bias_ok)
lassign [dict get $MN4 g] - a - b
set y_mn4 [mid $a $b]
set x_mn4 [dict get $MN4 left]
stack $x_mn4 $y_mn4
m3_wire $x_mn4 $y_mn4 $x_ok $y_mn4
m3_wire $x_ok $y_mn4 $x_ok $P_y(bias_ok)

# the gate of XMN4 on vdd, through the pfet rail band carried out past its ring
set x_vdd [dict get $MN4 gate]
rect metal1 [expr {$prx1 - 0.5}] [expr {$p_rail - 0.115}] [expr {$x_vdd + 0.2}] [expr {$p_rail + 0.115}]
via12 $x_vdd $p_rail
via12 $x_vdd [dict get $MN4 pad_y]
rect metal2 [expr {$x_vdd - 0.2}] [dict get $MN4 pad_y] [expr {$x_vdd + 0.2}] $p_rail

# ports, in the order of the schematic
set lx1 [expr {$x_port + 1.0}]
port_label vdd metal1 $prx0 [expr {$p_rail - 0.1}] [expr {$prx0 + 1.0}] [expr {$p_rail + 0.1}]
port_label vss metal1 $nrx0 [expr {$n_rail - 0.1}] [expr {$nrx0 + 1.0}] [expr {$n_rail + 0.1}]
lassign [dict get $N(1) pad] px0 py0 - py1
port_label ibias metal1 $px0 $py0 [expr {$px0 + 1.0}] $py1
foreach net {ibp_core ibp_amp} {
    port_label $net metal2 $x_port [expr {$N_y($net) - 0.2}] $lx1 [expr {$N_y($net) + 0.2}]
}
foreach net {ibn_core ibn_amp} {
    port_label $net metal2 $x_port [expr {$P_y($net) - 0.2}] $lx1 [expr {$P_y($net) + 0.2}]
}
foreach net {ibp_col ibp_colamp} {
    port_label $net metal2 $x_port [expr {$N_y($net) - 0.2}] $lx1 [expr {$N_y($net) + 0.2}]
}
foreach net {ibn_col ibn_colamp} {
    port_label $net metal2 $x_port [expr {$P_y($net) - 0.2}] $lx1 [expr {$P_y($net) + 0.2}]
}
set y_port [mid $n_ring_top [expr {$p_rail - 0.5}]]
port_label bias_low metal2 [expr {$x_low - 0.2}] [expr {$y_port - 0.2}] [expr {$x_low + 0.2}] [expr {$y_port + 0.2}]

finish bias_mirrors
quit -noprompt
