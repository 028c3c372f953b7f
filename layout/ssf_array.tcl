# sizes, W in um over all fingers, L in um
set mf_w 200;  set mf_l 1;   set mf_nf 20   ;# native follower
set mb_w 65;   set mb_l 2;   set mb_nf 13   ;# bias source
set mp_w 750;  set mp_l 0.5; set mp_nf 30   ;# pass device
set ms_w 2;    set ms_l 2;   set ms_nf 1    ;# class-A sink
set mk_w 40;   set mk_l 1;   set mk_nf 4    ;# class-AB sink, and its diode Mkr
set mbr_w 10;  set mbr_l 2;  set mbr_nf 2   ;# each half of the reference of every Mb (net ibp)
set msr_w 2;   set msr_l 2;  set msr_nf 1   ;# each half of the reference of every Ms (net ibn)
set mkb_w 60;  set mkb_l 2;  set mkb_nf 12  ;# sink bias source, twelve fingers of Mb
set cc_w 20;   set cc_l 20                  ;# coupling capacitor
set rk_w 0.35; set rk_l 60;  set rk_parts 3 ;# sink bias resistor, in series parts
set dum_nf 2                                ;# fingers of each dummy, at its row's finger width

# current density
# DC average current density of metal1 and metal2, 2.8 mA per um of width at
# Tj = 90 C (DCCURRENTDENSITY AVERAGE of layers met1 and met2 in the kit's
# technology LEF for the sky130_fd_sc_hd library), 6.8 mA per um for metal3; one
# via1 cut carries 0.29 mA and one via2 cut 0.48 mA (layers via and via2 of the
# same LEF). out and vdd run along the pass-device row, and vss along the
# class-AB sink row, on metal2 straps sized for 10 mA at the port with 25%
# margin: 10 mA / 2.8 mA/um * 1.25 = 4.5 um. A slice feeds 1.25 mA into each
# strap through a via1 on each of its drain or source fingers, each a column of
# cuts across the strap, far more than the 6 cuts that 1.56 mA needs. The sink
# draws its 1.25 mA from the pass-device row through the 0.5 um metal3 out line
# of its slice (3.4 mA), with a via2 bar of 4 cuts at each end (1.92 mA).
set j_m12 2.8
set i_port 10.0
set i_slice 1.25
set i_via2 0.48
set strap_w [expr {ceil($i_port / $j_m12 * 1.25 * 10) / 10.0}]
set bar_cuts [expr {int(ceil($i_slice * 1.25 / $i_via2))}]
set bar_h [expr {0.4 * $bar_cuts - 0.1}]

# spacings in um
set gap_nn 0.0      ;# between the nfet rows
set gap_np 1.5      ;# between the follower row and the nwell of the bias row
set gap_pp 0.0      ;# between the two pfet rows: their wells merge
set mid_margin 3.0  ;# each side of the devices in a middle column
set m2_small 0.5    ;# straps that carry bias current only
set m2_xd 0.4       ;# xd straps, narrow to keep xd light
set m3_w 0.5        ;# vertical metal3 inside a slice
set m3_pitch 1.2
set cc_space 1.2    ;# capacitor plate to other metal3 (capm.2b)
set rk_gap 0.6      ;# between resistor parts

foreach {ref dev} {mbr mb msr ms mkb mb} {
    if {abs([set ${ref}_w] / [set ${ref}_nf] - [set ${dev}_w] / [set ${dev}_nf]) > 1e-9 ||
        [set ${ref}_l] != [set ${dev}_l]} {
        error "$ref must use the finger of $dev (same W/nf and L)"
    }
}

# helpers
source layout/common.tcl

# the array's via2 bars carry a slice's current, so this via23 takes a bar height
# a via2 of one cut, or a bar of h um for more
proc via23 {x y {h 0.3}} {
    set hh [expr {$h / 2.0}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - $hh - 0.05}] [expr {$x + 0.2}] [expr {$y + $hh + 0.05}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - $hh - 0.1}] [expr {$x + 0.25}] [expr {$y + $hh + 0.1}]
    rect via2 [expr {$x - 0.15}] [expr {$y - $hh}] [expr {$x + 0.15}] [expr {$y + $hh}]
}

# a generated transistor; flip 1 puts the gate contacts at the bottom
proc device {gen name w l nf flip {tie 0}} {
    next_spot
    set fw [expr {double($w) / $nf}]
    magic::gencell sky130::sky130_fd_pr__$gen $name w $fw l $l nf $nf \
        guard 1 full_metal 1 topc 1 botc 0 viagb 100 viagt [expr {$tie ? 100 : 0}]
    if {$flip} {
        select clear
        select cell $name
        upsidedown
        select clear
    }
}
# measured geometry of a placed device
proc devinfo {name chan diffc l nf flip} {
    lassign [inst_bbox $name] x0 y0 x1 y1
    lassign [layer_bbox $chan $x0 $y0 $x1 $y1] gx0 gy0 gx1 gy1
    lassign [layer_bbox $diffc $x0 $y0 $x1 $y1] cx0 cy0 cx1 cy1
    set pad [layer_bbox polycont $x0 $y0 $x1 $y1]
    if {$nf >= 2} {
        set p [expr {($gx1 - $gx0 - $l) / ($nf - 1)}]
        set cw [expr {($cx1 - $cx0) - $nf * $p}]
    } else {
        # one finger: the contact column left of the gate gives its width
        lassign [layer_bbox $diffc $cx0 $cy0 [expr {$gx0 - 0.01}] $cy1] lx0 - lx1 -
        set cw [expr {$lx1 - $lx0}]
        set p [expr {($cx1 - $cx0) - $cw}]
    }
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [q [expr {$gx0 + $l / 2.0 - $p / 2.0 + $i * $p}]]
    }
    # the ring contact row on the rail side, and on the gate side for a tied device
    if {$flip} {
        set rail [layer_bbox viali $x0 $gy1 $x1 $y1]
        set far [layer_bbox viali $x0 $y0 $x1 [expr {[lindex $pad 1] - 0.01}]]
    } else {
        set rail [layer_bbox viali $x0 $y0 $x1 $gy0]
        set far [layer_bbox viali $x0 [expr {[lindex $pad 3] + 0.01}] $x1 $y1]
    }
    return [dict create bb [list $x0 $y0 $x1 $y1] g [list $gx0 $gy0 $gx1 $gy1] \
        pad $pad rail $rail far $far strips $strips sw [expr {$cw + 0.06}] flip $flip]
}
proc width {info} { lassign [dict get $info bb] x0 y0 x1 y1; return [expr {$x1 - $x0}] }
proc height {info} { lassign [dict get $info bb] x0 y0 x1 y1; return [expr {$y1 - $y0}] }

# metal1 strap over the gate contacts, from x0 to x1
proc gate_strap {info x0 x1} {
    lassign [dict get $info pad] px0 py0 px1 py1
    rect metal1 $x0 [expr {$py0 - 0.03}] $x1 [expr {$py1 + 0.03}]
}
# metal1 band over the ring contact row on the rail side, from x0 to x1
proc rail_band {info x0 x1} {
    lassign [dict get $info rail] rx0 ry0 rx1 ry1
    rect metal1 $x0 [expr {$ry0 - 0.03}] $x1 [expr {$ry1 + 0.03}]
}
# metal1 from the fingers given by parity (0 even, 1 odd, 2 all) into the rail
proc tie_strips {info parity} {
    lassign [dict get $info g] gx0 gy0 gx1 gy1
    lassign [dict get $info rail] rx0 ry0 rx1 ry1
    set hw [expr {[dict get $info sw] / 2.0}]
    set i 0
    foreach x [dict get $info strips] {
        if {$parity == 2 || $i % 2 == $parity} {
            if {[dict get $info flip]} {
                rect metal1 [expr {$x - $hw}] [expr {$gy1 - 0.1}] [expr {$x + $hw}] $ry1
            } else {
                rect metal1 [expr {$x - $hw}] $ry0 [expr {$x + $hw}] [expr {$gy0 + 0.1}]
            }
        }
        incr i
    }
}
# metal1 from the odd fingers of an unflipped device up into its gate strap
proc tie_drains_to_gate {info} {
    lassign [dict get $info g] gx0 gy0 gx1 gy1
    lassign [dict get $info pad] px0 py0 px1 py1
    set hw [expr {[dict get $info sw] / 2.0}]
    set i 0
    foreach x [dict get $info strips] {
        if {$i % 2 == 1} {
            rect metal1 [expr {$x - $hw}] [expr {$gy1 - 0.1}] [expr {$x + $hw}] [expr {$py0 + 0.1}]
        }
        incr i
    }
}
# metal2 strap from x0 to x1 and y0 to y1, with via1 on the fingers of one parity
proc sd_strap {info parity x0 y0 x1 y1} {
    rect metal2 $x0 $y0 $x1 $y1
    set i 0
    foreach x [dict get $info strips] {
        if {$i % 2 == $parity} {
            # the finger's own metal1 is narrower than a via1 with its surround: widen it
            rect metal1 [expr {$x - 0.16}] [expr {$y0 + 0.02}] [expr {$x + 0.16}] [expr {$y1 - 0.02}]
            rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.05}] [expr {$x + 0.13}] [expr {$y1 - 0.05}]
        }
        incr i
    }
}
proc yrail {info} { lassign [dict get $info rail] a b c d; return [mid $b $d] }
proc pad_y {info} { lassign [dict get $info pad] a b c d; return [mid $b $d] }
proc m3_line {x ya yb} {
    global m3_w
    rect metal3 [expr {$x - $m3_w / 2}] [expr {min($ya, $yb) - 0.25}] [expr {$x + $m3_w / 2}] [expr {max($ya, $yb) + 0.25}]
}
proc m3_bar {xa xb y} {
    global m3_w
    rect metal3 [expr {min($xa, $xb) - 0.25}] [expr {$y - $m3_w / 2}] [expr {max($xa, $xb) + 0.25}] [expr {$y + $m3_w / 2}]
}
# a dummy: every finger, the gate and the ring on the rail
proc tie_dummy {info} {
    tie_strips $info 2
    lassign [dict get $info pad] px0 py0 px1 py1
    lassign [dict get $info far] fx0 fy0 fx1 fy1
    gate_strap $info [expr {$px0 - 0.06}] [expr {$px1 + 0.06}]
    set xs [mid $px0 $px1]
    rect metal1 [expr {$xs - 0.2}] [expr {min($py0, $fy0)}] [expr {$xs + 0.2}] [expr {max($py1, $fy1)}]
}

set chan_n mvnmos;  set diffc_n mvndiffc
set chan_f mvnnmos; set diffc_f mvndiffc
set chan_p mvpmos;  set diffc_p mvpdiffc

# the slice
load ssf_slice
units microns
device nfet_g5v0d10v5 Mk $mk_w $mk_l $mk_nf 0
device nfet_g5v0d10v5 Ms $ms_w $ms_l $ms_nf 0
device nfet_05v0_nvt Mf $mf_w $mf_l $mf_nf 0
device pfet_g5v0d10v5 Mb $mb_w $mb_l $mb_nf 1
device pfet_g5v0d10v5 Mp $mp_w $mp_l $mp_nf 1

set ws 0
foreach d {Mk Ms Mf Mb Mp} {
    lassign [inst_bbox $d] x0 y0 x1 y1
    set dw($d) [expr {$x1 - $x0}]
    set dh($d) [expr {$y1 - $y0}]
    set ws [expr {max($ws, $dw($d))}]
}
set ws [q $ws]
set y 0
foreach d {Mk Ms Mf Mb Mp} gap [list $gap_nn $gap_nn $gap_np $gap_pp 0] {
    place_at $d [q [expr {($ws - $dw($d)) / 2.0}]] $y
    set y [q [expr {$y + $dh($d) + $gap}]]
}
set Mk [devinfo Mk $chan_n $diffc_n $mk_l $mk_nf 0]
set Ms [devinfo Ms $chan_n $diffc_n $ms_l $ms_nf 0]
set Mf [devinfo Mf $chan_f $diffc_f $mf_l $mf_nf 0]
set Mb [devinfo Mb $chan_p $diffc_p $mb_l $mb_nf 1]
set Mp [devinfo Mp $chan_p $diffc_p $mp_l $mp_nf 1]

# gate straps and rails run from edge to edge, so that abutting slices join
foreach d [list $Mk $Ms $Mf $Mb $Mp] {
    gate_strap $d 0 $ws
    rail_band $d 0 $ws
}
# sources on their rails: Mk and Ms to vss, Mb and Mp to vdd (odd fingers are drains)
foreach d [list $Mk $Ms $Mb $Mp] { tie_strips $d 0 }

# metal3 columns, vss and out clear of Cc
set cx [expr {$ws / 2.0}]
set x_vss $m3_pitch
set x_out [expr {2 * $m3_pitch}]
set x_xd  [expr {$cx + 0.5 * $m3_pitch}]
set x_vdd [expr {$cx + 1.5 * $m3_pitch}]
set x_left [expr {$x_out - 0.3}]

# metal2 straps over the fingers
lassign [dict get $Mk bb] mkx0 - mkx1 -
lassign [dict get $Mk g] - gy0 - gy1
if {$gy1 - $gy0 < 2 * $strap_w + 1.0} {error "Mk fingers are too short for the out and vss straps"}
set mk_out [expr {$gy0 + 0.2 + $strap_w / 2}]
# The vss strap stops 0.3 um short of the channel top, so that a via12 on the
# gate strap stays 0.28 um off metal2 wider than 3 um.
set mk_vss [expr {$gy1 - 0.3 - $strap_w / 2}]
sd_strap $Mk 1 $x_left [expr {$mk_out - $strap_w / 2}] $mkx1 [expr {$mk_out + $strap_w / 2}]
sd_strap $Mk 0 0 [expr {$mk_vss - $strap_w / 2}] $ws [expr {$mk_vss + $strap_w / 2}]

lassign [dict get $Ms bb] msx0 - msx1 -
lassign [dict get $Ms g] - gy0 - gy1
set ms_out [mid $gy0 $gy1]
sd_strap $Ms 1 [expr {min($msx0, $x_left)}] [expr {$ms_out - $m2_small / 2}] $msx1 [expr {$ms_out + $m2_small / 2}]

lassign [dict get $Mf bb] mfx0 - mfx1 -
lassign [dict get $Mf g] - gy0 - gy1
set mf_out [expr {$gy0 + 0.2 + $m2_small / 2}]
set mf_xd [expr {$gy1 - 0.2 - $m2_xd / 2}]
sd_strap $Mf 0 [expr {min($mfx0, $x_left)}] [expr {$mf_out - $m2_small / 2}] $mfx1 [expr {$mf_out + $m2_small / 2}]
sd_strap $Mf 1 0 [expr {$mf_xd - $m2_xd / 2}] $ws [expr {$mf_xd + $m2_xd / 2}]

lassign [dict get $Mb bb] mbx0 - mbx1 -
lassign [dict get $Mb g] - gy0 - gy1
set mb_xd [expr {$gy0 + 0.2 + $m2_xd / 2}]
sd_strap $Mb 1 $mbx0 [expr {$mb_xd - $m2_xd / 2}] $mbx1 [expr {$mb_xd + $m2_xd / 2}]

lassign [dict get $Mp g] - gy0 - gy1
if {$gy1 - $gy0 < 2 * $strap_w + 1.0} {error "Mp fingers are too short for the out and vdd straps"}
set mp_out [expr {$gy0 + 0.2 + $strap_w / 2}]
set mp_vdd [expr {$gy1 - 0.2 - $strap_w / 2}]
sd_strap $Mp 1 0 [expr {$mp_out - $strap_w / 2}] $ws [expr {$mp_out + $strap_w / 2}]
sd_strap $Mp 0 0 [expr {$mp_vdd - $strap_w / 2}] $ws [expr {$mp_vdd + $strap_w / 2}]

# metal3 inside the slice
m3_line $x_out $mk_out $mp_out
via23 $x_out $mk_out $bar_h
via23 $x_out $mp_out $bar_h
foreach yy [list $ms_out $mf_out] { via23 $x_out $yy }
m3_line $x_xd $mf_xd $mb_xd
foreach yy [list $mf_xd $mb_xd] { via23 $x_xd $yy }
m3_line $x_vdd [yrail $Mb] $mp_vdd
via12 $x_vdd [yrail $Mb]; via23 $x_vdd [yrail $Mb]; via23 $x_vdd $mp_vdd
m3_line $x_vss [yrail $Mk] [yrail $Mf]
foreach d [list $Mk $Ms $Mf] { via12 $x_vss [yrail $d]; via23 $x_vss [yrail $d] }

# coupling capacitor over the nfet rows
next_spot
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 Cc w $cc_w l $cc_l
lassign [inst_bbox Cc] x0 y0 x1 y1
set cc_top [expr {$mf_xd - 0.25 - $cc_space}]
place_at Cc [expr {$x_out + $m3_w / 2 + $cc_space}] [expr {$cc_top - ($y1 - $y0)}]
lassign [inst_bbox Cc] x0 y0 x1 y1
if {$x1 > $ws} {error "Cc is wider than the slice"}
lassign [layer_bbox mimcap $x0 $y0 $x1 $y1] capx0 capy0 capx1 capy1
# top plate to xd
via34 $x_xd $mf_xd
rect metal4 [expr {$x_xd - 0.25}] [expr {$capy1 - 1.0}] [expr {$x_xd + 0.25}] $mf_xd
# The ab via2 sits in the plate's margin beside the capm, since via2 must keep
# 0.1 um off it.
set x_ab [expr {$capx1 + 0.5}]
via12 $x_ab [pad_y $Mk]
via23 $x_ab [pad_y $Mk]

# the array
load ssf_array
units microns

# two reference columns, after slice 2 and after slice 6; each holds one half of
# each reference, in the row of the devices that it feeds
set wm 0
foreach c {1 2} {
    device pfet_g5v0d10v5 Mbr$c $mbr_w $mbr_l $mbr_nf 1
    device nfet_g5v0d10v5 Msr$c $msr_w $msr_l $msr_nf 0
    foreach d [list Mbr$c Msr$c] {
        lassign [inst_bbox $d] x0 y0 x1 y1
        set wm [expr {max($wm, $x1 - $x0 + 2 * $mid_margin)}]
    }
}
set wm [q $wm]

# sink bias column after slice 4
device nfet_g5v0d10v5 Mkr $mk_w $mk_l $mk_nf 0
device pfet_g5v0d10v5 Mkb $mkb_w $mkb_l $mkb_nf 1
# Rk is drawn in parts in series, since at full length it would cross the pfet
# wells; each part fits the height of the nfet rows.
for {set s 1} {$s <= $rk_parts} {incr s} {
    next_spot
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 Rk$s w $rk_w l [expr {double($rk_l) / $rk_parts}]
}
lassign [inst_bbox Mkr] x0 y0 x1 y1
set mkr_w [expr {$x1 - $x0}]
lassign [inst_bbox Mkb] x0 y0 x1 y1
# Mkb sits right-aligned above Mkr; where it is the wider, Mkr moves right by the difference
set mkr_lead [expr {max(0.0, ($x1 - $x0) - $mkr_w - 0.4)}]
lassign [inst_bbox Rk1] x0 y0 x1 y1
set rk_pitch [expr {$x1 - $x0 + $rk_gap}]
set wc [q [expr {2 * $mid_margin + $mkr_lead + $mkr_w + 2.0 + $rk_parts * $rk_pitch - $rk_gap}]]

for {set k 1} {$k <= 8} {incr k} {
    set sx($k) [q [expr {($k - 1) * $ws + ($k > 2 ? $wm : 0) + ($k > 4 ? $wc : 0) + ($k > 6 ? $wm : 0)}]]
    box $sx($k) 0 $sx($k) 0
    getcell ssf_slice
    identify slice$k
    place_at slice$k $sx($k) 0
}
set cx0(1) [expr {2 * $ws}]
set cx0(2) [expr {6 * $ws + $wm + $wc}]
set kx0 [expr {4 * $ws + $wm}]
set kx1 [expr {$kx0 + $wc}]
set ax1 [expr {8 * $ws + 2 * $wm + $wc}]

proc align_row {name info row_info x0} {
    lassign [inst_bbox $name] bx0 by0 bx1 by1
    set dy [expr {[yrail $row_info] - [yrail $info]}]
    place_at $name $x0 [expr {$by0 + $dy}]
}
# straps that cross every middle column
proc bridge {x0 x1} {
    global Ms Mf Mb Mp Mk mf_xd m2_xd mp_out mp_vdd mk_vss strap_w
    foreach d [list $Ms $Mf $Mb $Mp] {
        gate_strap $d $x0 $x1
        rail_band $d $x0 $x1
    }
    rail_band $Mk $x0 $x1
    rect metal2 $x0 [expr {$mf_xd - $m2_xd / 2}] $x1 [expr {$mf_xd + $m2_xd / 2}]
    rect metal2 $x0 [expr {$mp_out - $strap_w / 2}] $x1 [expr {$mp_out + $strap_w / 2}]
    rect metal2 $x0 [expr {$mp_vdd - $strap_w / 2}] $x1 [expr {$mp_vdd + $strap_w / 2}]
    rect metal2 $x0 [expr {$mk_vss - $strap_w / 2}] $x1 [expr {$mk_vss + $strap_w / 2}]
}

# the reference columns
foreach c {1 2} {
    set mx0 $cx0($c)
    set mx1 [expr {$mx0 + $wm}]
    # the references, each on its row's rail
    foreach {d row chan diffc l nf flip} [list Mbr$c $Mb $chan_p $diffc_p $mbr_l $mbr_nf 1 \
                                              Msr$c $Ms $chan_n $diffc_n $msr_l $msr_nf 0] {
        set info [devinfo $d $chan $diffc $l $nf $flip]
        align_row $d $info $row [expr {$mx0 + ($wm - [width $info]) / 2.0}]
        set R($d) [devinfo $d $chan $diffc $l $nf $flip]
    }
    bridge $mx0 $mx1
    gate_strap $Mk $mx0 $mx1
    # each reference: sources on the rail, drain strap to its own gate outside the ring
    foreach d [list Mbr$c Msr$c] {
        set info $R($d)
        tie_strips $info 0
        lassign [dict get $info bb] bx0 - bx1 -
        lassign [dict get $info g] - gy0 - gy1
        lassign [dict get $info pad] - py0 - py1
        set yd [mid $gy0 $gy1]
        set xj [expr {$bx1 + $mid_margin / 2}]
        sd_strap $info 1 $bx0 [expr {$yd - $m2_small / 2}] [expr {$xj + 0.2}] [expr {$yd + $m2_small / 2}]
        rect metal2 [expr {$xj - 0.2}] [expr {min($yd, [mid $py0 $py1])}] [expr {$xj + 0.2}] [expr {max($yd, [mid $py0 $py1])}]
        via12 $xj [mid $py0 $py1]
    }
}

# the sink bias column
set info [devinfo Mkr $chan_n $diffc_n $mk_l $mk_nf 0]
align_row Mkr $info $Mk [expr {$kx0 + $mid_margin + $mkr_lead}]
set Mkr [devinfo Mkr $chan_n $diffc_n $mk_l $mk_nf 0]
lassign [dict get $Mkr bb] - - mkr_x1 -
set x_kref [expr {$mkr_x1 + 1.0}]
tie_strips $Mkr 0
tie_drains_to_gate $Mkr
sd_strap $Mkr 0 $kx0 [expr {$mk_vss - $strap_w / 2}] $kx1 [expr {$mk_vss + $strap_w / 2}]
lassign [dict get $Mkr pad] px0 - - -
gate_strap $Mkr [expr {$px0 - 0.06}] [expr {$x_kref + 0.2}]
via12 $x_kref [pad_y $Mkr]
via23 $x_kref [pad_y $Mkr]

set info [devinfo Mkb $chan_p $diffc_p $mkb_l $mkb_nf 1]
align_row Mkb $info $Mb [expr {$x_kref - 0.6 - [width $info]}]
set Mkb [devinfo Mkb $chan_p $diffc_p $mkb_l $mkb_nf 1]
tie_strips $Mkb 0
lassign [dict get $Mkb bb] bx0 - - -
lassign [dict get $Mkb g] - gy0 - gy1
set y_mkb [mid $gy0 $gy1]
sd_strap $Mkb 1 $bx0 [expr {$y_mkb - $m2_small / 2}] [expr {$x_kref + 0.2}] [expr {$y_mkb + $m2_small / 2}]
via23 $x_kref $y_mkb

# Rk parts, kref to ab
set y_rk [mid [yrail $Mk] [pad_y $Mf]]
for {set s 1} {$s <= $rk_parts} {incr s} {
    lassign [inst_bbox Rk$s] x0 y0 x1 y1
    place_at Rk$s [expr {$x_kref + 1.0 + ($s - 1) * $rk_pitch}] [expr {$y_rk - ($y1 - $y0) / 2.0}]
    lassign [inst_bbox Rk$s] x0 y0 x1 y1
    set ym [mid $y0 $y1]
    set head($s,0) [layer_bbox metal1 $x0 $y0 $x1 $ym]
    set head($s,1) [layer_bbox metal1 $x0 $ym $x1 $y1]
}
# The bridges are drawn only after the heads are measured, since their metal1
# crosses the parts.
bridge $kx0 $kx1
proc head_xy {box} { lassign $box a b c d; return [list [mid $a $c] [mid $b $d]] }
for {set s 1} {$s < $rk_parts} {incr s} {
    # odd links at the top, even ones at the bottom
    set side [expr {$s % 2}]
    lassign [head_xy $head($s,$side)] xa ya
    lassign [head_xy $head([expr {$s + 1}],$side)] xb -
    rect metal1 [expr {$xa - 0.125}] [expr {$ya - 0.25}] [expr {$xb + 0.125}] [expr {$ya + 0.25}]
}
lassign [head_xy $head(1,0)] xa ya
rect metal1 $x_kref [expr {$ya - 0.25}] [expr {$xa + 0.125}] [expr {$ya + 0.25}]
via12 $x_kref $ya; via23 $x_kref $ya
m3_line $x_kref [pad_y $Mkr] $y_mkb
m3_line $x_kref [pad_y $Mkr] $ya
set end [expr {$rk_parts % 2}]
lassign [head_xy $head($rk_parts,$end)] x_ab_end y_ab_end
via12 $x_ab_end $y_ab_end; via23 $x_ab_end $y_ab_end

# ab crosses the column on metal3 below the kref line, since the gate of Mkr
# sits on the track of the ab strap.
set y_ab [expr {$ya - 1.2}]
foreach xs [list [expr {$kx0 + 0.45}] [expr {$kx1 - 0.45}]] {
    via12 $xs [pad_y $Mk]; via23 $xs [pad_y $Mk]
    m3_line $xs [pad_y $Mk] $y_ab
}
gate_strap $Mk $kx0 [expr {$kx0 + 0.7}]
gate_strap $Mk [expr {$kx1 - 0.7}] $kx1
m3_bar [expr {$kx0 + 0.45}] [expr {$kx1 - 0.45}] $y_ab
m3_line $x_ab_end $y_ab_end $y_ab

# dummies at both ends of each row, one row gap away from the end device
set i 0
foreach {row gen chan diffc w l nf flip} [list \
        $Mk nfet_g5v0d10v5 $chan_n $diffc_n $mk_w $mk_l $mk_nf 0 \
        $Ms nfet_g5v0d10v5 $chan_n $diffc_n $ms_w $ms_l $ms_nf 0 \
        $Mf nfet_05v0_nvt $chan_f $diffc_f $mf_w $mf_l $mf_nf 0 \
        $Mb pfet_g5v0d10v5 $chan_p $diffc_p $mb_w $mb_l $mb_nf 1 \
        $Mp pfet_g5v0d10v5 $chan_p $diffc_p $mp_w $mp_l $mp_nf 1] {
    incr i
    set edge [expr {($ws - [width $row]) / 2.0}]
    foreach side {1 2} {
        set d Md${i}_$side
        device $gen $d [expr {double($w) / $nf * $dum_nf}] $l $dum_nf $flip 1
        set info [devinfo $d $chan $diffc $l $dum_nf $flip]
        if {$side == 1} {
            set x0 [expr {-$edge - [width $info]}]
        } else {
            set x0 [expr {$ax1 + $edge}]
        }
        align_row $d $info $row $x0
        set info [devinfo $d $chan $diffc $l $dum_nf $flip]
        tie_dummy $info
        lassign [dict get $info bb] bx0 - bx1 -
        if {$side == 1} { rail_band $row $bx0 0 } else { rail_band $row $ax1 $bx1 }
    }
}

# one nwell over both pfet rows from end to end: every pfet body is vdd, and a
# single well leaves no well-to-well spacing between dummies, slices and references
lassign [layer_bbox nwell -1000 -1000 2000 1000] nx0 ny0 nx1 ny1
rect nwell $nx0 $ny0 $nx1 $ny1

# ports, in the order of the schematic, on the bridges of the first reference column
set mx0 $cx0(1)
set lx0 [expr {$mx0 + 0.5}]
set lx1 [expr {$mx0 + 1.5}]
port_label vdd metal2 $lx0 [expr {$mp_vdd - 0.5}] $lx1 [expr {$mp_vdd + 0.5}]
port_label vss metal2 $lx0 [expr {$mk_vss - 0.5}] $lx1 [expr {$mk_vss + 0.5}]
port_label vg metal1 $lx0 [expr {[pad_y $Mf] - 0.08}] $lx1 [expr {[pad_y $Mf] + 0.08}]
port_label out metal2 $lx0 [expr {$mp_out - 0.5}] $lx1 [expr {$mp_out + 0.5}]
port_label xd metal2 $lx0 [expr {$mf_xd - 0.15}] $lx1 [expr {$mf_xd + 0.15}]
port_label xg metal1 $lx0 [expr {[pad_y $Mp] - 0.08}] $lx1 [expr {[pad_y $Mp] + 0.08}]
port_label ibp metal1 $lx0 [expr {[pad_y $Mb] - 0.08}] $lx1 [expr {[pad_y $Mb] + 0.08}]
port_label ibn metal1 $lx0 [expr {[pad_y $Ms] - 0.08}] $lx1 [expr {[pad_y $Ms] + 0.08}]

select top cell
lassign [select bbox] ax0 ay0 ax1 ay1
select clear
puts [format "ssf_array: %.2f x %.2f um, %.0f um2" [expr {$ax1 - $ax0}] [expr {$ay1 - $ay0}] \
    [expr {($ax1 - $ax0) * ($ay1 - $ay0)}]]

file mkdir build/layout
gds write build/layout/ssf_array.gds
quit -noprompt
