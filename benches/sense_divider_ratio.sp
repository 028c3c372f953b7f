TerraceRail pixel-rail feedback divider: DC ratio against 2/3 at the 1.0 V and 1.7 V levels

* out from the follower's output resistance, fb into one device of the error
* amplifier's input pair with its half of the tail current
vsupply vdd 0 {vdd}
vlevel level 0 1.7
rsource level out 160
xdut out fb 0 sense_divider
itail vdd tail 5u
xpair 0 fb tail tail sky130_fd_pr__pfet_g5v0d10v5 L=4 W=20 nf=1 m=4
+ ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0

.control
set num_threads=1
save v(out) v(fb)
dc vlevel 1.0 1.7 0.35
meas dc out_low find v(out) at=1.0
meas dc fb_low find v(fb) at=1.0
meas dc out_high find v(out) at=1.7
meas dc fb_high find v(fb) at=1.7
let error_low = (fb_low / out_low * 1.5 - 1) * 1e6
let error_high = (fb_high / out_high * 1.5 - 1) * 1e6
let error_ppm = max(abs(error_low), abs(error_high))
print error_ppm
.endc

.end
