# helpers shared by the layout scripts

proc q {x} { return [format %.3f [expr {round($x / 0.005) * 0.005}]] }

proc rect {layer x0 y0 x1 y1} {
    box [q $x0] [q $y0] [q $x1] [q $y1]
    paint $layer
}

proc inst_bbox {name} {
    select clear
    select cell $name
    set b [select bbox]
    select clear
    return $b
}

# bounding box of one layer inside an area
proc layer_bbox {layer x0 y0 x1 y1} {
    select clear
    box [q $x0] [q $y0] [q $x1] [q $y1]
    select area $layer
    set b [select bbox]
    select clear
    return $b
}

# move an instance so that its bounding box starts at (x, y)
proc place_at {name x y} {
    lassign [inst_bbox $name] x0 y0
    set dx [q [expr {$x - $x0}]]
    set dy [q [expr {$y - $y0}]]
    select cell $name
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [q [expr {-$dx}]]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [q [expr {-$dy}]]um}
    select clear
}

# Each device is generated at its own spot below the cell, since the generator
# does not place a second use of a cell where an equal one already sits.
set ::spot 0
proc next_spot {} {
    incr ::spot
    box 0 [expr {-100 * $::spot}] 0 [expr {-100 * $::spot}]
}

# a kit device from its generator, named as the instance
proc generate {gen name args} {
    next_spot
    magic::gencell sky130::sky130_fd_pr__$gen $name {*}$args
}

proc mid {a b} { return [expr {($a + $b) / 2.0}] }

proc via12 {x y} {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.15}] [expr {$x + 0.18}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via23 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via34 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# the kit's guard ring around an area, as the device generators draw it
proc ring {family x0 y0 x1 y1 args} {
    if {$family eq "n"} {
        set kind {plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub}
    } else {
        set kind {plus_diff_type mvnsd plus_contact_type mvnsc sub_type nwell guard_sub_surround 0.33}
    }
    set p [dict merge $sky130::ruleset $kind \
        {diff_spacing 0.31 diff_tap_space 0.38 diff_gate_space 0.38 full_metal 1} $args]
    set inset [expr {0.38 + 0.06 + 0.085}]
    set gw [expr {$x1 - $x0 + 2 * $inset}]
    set gh [expr {$y1 - $y0 + 2 * $inset}]
    box [q [mid $x0 $x1]] [q [mid $y0 $y1]] [q [mid $x0 $x1]] [q [mid $y0 $y1]]
    # the ring's via rows measure the box in internal units
    set snap [snap]
    snap internal
    units internal
    sky130::guard_ring $gw $gh $p
    units microns
    snap $snap
    return [list [expr {$x0 - $inset}] [expr {$y0 - $inset}] [expr {$x1 + $inset}] [expr {$y1 + $inset}]]
}

# a labelled port on metal, in the order of the calls
proc port_label {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# the top cell's size, printed for the README, then the GDS
proc finish {cell} {
    select top cell
    lassign [select bbox] x0 y0 x1 y1
    select clear
    puts [format "%s: %.2f x %.2f um, %.0f um2" $cell [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
        [expr {($x1 - $x0) * ($y1 - $y0)}]]
    file mkdir build/layout
    gds write build/layout/$cell.gds
}
