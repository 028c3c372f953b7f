TerraceRail column-rail feedback divider: DC ratio against 17/27 at the 1.8 V level

* col from the column follower's output resistance, fb into one device of the
* column amplifier's input pair with its half of the tail current
vsupply vdd 0 {vdd}
vlevel level 0 1.8
rsource level col 330
xdut col fbc 0 col_divider
itail vdd tail 10u
xpair 0 fbc tail tail sky130_fd_pr__pfet_g5v0d10v5 L=4 W=20 nf=1 m=8
+ ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0

.control
set num_threads=1
save v(col) v(fbc)
dc vlevel 1.75 1.85 0.05
meas dc col_level find v(col) at=1.8
meas dc fb_level find v(fbc) at=1.8
let error_ppm = abs(fb_level / col_level * 27 / 17 - 1) * 1e6
print error_ppm
.endc

.end
