# metal2 tracks over the heads of a divider's row

set m1_stub 0.5
set m2_track 0.5
set track_pitch 1.0
set track_gap 1.2   ;# from the ring to the first track

# helpers
proc head_x {i} {
    global head_x0 head_pitch
    return [expr {$head_x0 + $i * $head_pitch}]
}

# Each net of one side gets a metal2 track, shared with nets whose spans do
# not overlap; metal1 stubs rise from the heads across the nearer tracks.
proc route_side {side heads extra} {
    global ry0 ry1 track_gap track_pitch m1_stub m2_track head_y
    set spans {}
    dict for {net xs} $heads {
        set xs [concat $xs [expr {[dict exists $extra $net] ? [dict get $extra $net] : {}}]]
        lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set spans [lsort -real -index 1 $spans]
    set ends {}
    set tracks {}
    foreach span $spans {
        lassign $span net xa xb
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] > $xa - 1.0} { incr k }
        if {$k == [llength $ends]} { lappend ends $xb } else { lset ends $k $xb }
        if {$side eq "top"} {
            set y [expr {$ry1 + $track_gap + $k * $track_pitch}]
        } else {
            set y [expr {$ry0 - $track_gap - $k * $track_pitch}]
        }
        rect metal2 [expr {$xa - 0.25}] [expr {$y - $m2_track / 2}] [expr {$xb + 0.25}] [expr {$y + $m2_track / 2}]
        foreach x [dict get $heads $net] {
            set yh [dict get $head_y $side]
            rect metal1 [expr {$x - $m1_stub / 2}] [expr {min($y, $yh)}] [expr {$x + $m1_stub / 2}] [expr {max($y, $yh)}]
            via12 $x $y
        }
        dict set tracks $net $y
    }
    return $tracks
}
