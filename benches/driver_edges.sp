TerraceRail switch driver: time from the pin edge to the switch gates, at the tree load and at the largest trim load

.param vdd=3.3 vref=1.2

vsupply vdd 0 {vdd}
vtaps taps 0 1.0
vtrimref trimref 0 {vref}

* each pin through 1 kohm with 20 ns edges
vpin_code pin_code 0 pwl(0 0 100n 0 120n {vdd} 1.1u {vdd} 1.12u 0)
rpin_code pin_code in 1k
vpin_trim pin_trim 0 pwl(0 0 100n 0 120n {vdd} 1.1u {vdd} 1.12u 0)
rpin_trim pin_trim in_trim 1k

* a code bit: out and outb each drive four tree switches at the taps
xcode vdd 0 in c cb switch_driver
xtree_c taps c taps 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=4 nf=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtree_cb taps cb taps 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=4 nf=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the trim bit of the group of eight: out drives its switch at the reference, outb is open
xtrim vdd 0 in_trim t tb switch_driver
xtrim_t trimref t trimref 0 sky130_fd_pr__nfet_05v0_nvt w=96 l=3 nf=8 m=8 ad=13.92 as=17.4 pd=98.32 ps=122.9

.control
set num_threads=1
save v(vdd) v(in) v(c) v(cb) v(in_trim) v(t)
op
let half = 0.5 * v(vdd)
let low = 0.1 * v(vdd)
let high = 0.9 * v(vdd)
set half = $&half
set low = $&low
set high = $&high
tran 0.2n 2.2u

* each gate: from the input's half swing to within 10% of the rail it goes to
let c_rise = -1
let c_fall = -1
let cb_rise = -1
let cb_fall = -1
let t_rise = -1
let t_fall = -1
meas tran c_rise trig v(in) val=$half rise=1 targ v(c) val=$high rise=1
meas tran c_fall trig v(in) val=$half fall=1 targ v(c) val=$low fall=1
meas tran cb_fall trig v(in) val=$half rise=1 targ v(cb) val=$low fall=1
meas tran cb_rise trig v(in) val=$half fall=1 targ v(cb) val=$high rise=1
meas tran t_rise trig v(in_trim) val=$half rise=1 targ v(t) val=$high rise=1
meas tran t_fall trig v(in_trim) val=$half fall=1 targ v(t) val=$low fall=1

* a measure that found no edge keeps -1, and then no figure is printed
let missing = (c_rise lt 0) + (c_fall lt 0) + (cb_rise lt 0) + (cb_fall lt 0) + (t_rise lt 0) + (t_fall lt 0)
print missing
if missing = 0
  compose code_edges values $&c_rise $&c_fall $&cb_rise $&cb_fall
  compose trim_edges values $&t_rise $&t_fall
  let edge_ns = 1e9 * vecmax(code_edges)
  let trim_edge_ns = 1e9 * vecmax(trim_edges)
  print edge_ns trim_edge_ns
end
.endc

.end
