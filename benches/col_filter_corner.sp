TerraceRail column filter: -3 dB corner from tap 17 to the column amplifier's input

* tap 17 through the string's 22 kohm output resistance, the reference pin
* from its 1 kohm source, out into one device of the column amplifier's input
* pair with its half of the tail current
vsupply vdd 0 {vdd}
vtap tap 0 1.133 ac 1
xstring tap tap17 0 sky130_fd_pr__res_high_po W=1.41 L=94.3
vreference reference 0 {vref}
rreference reference vref 1k
xdut tap17 refc vref 0 col_filter
itail vdd tail 10u
xpair 0 refc tail tail sky130_fd_pr__pfet_g5v0d10v5 L=4 W=20 nf=1 m=8
+ ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0

.control
set num_threads=1
save v(refc)
ac dec 100 100 1meg
* the gain is taken against its value at 100 Hz, and a corner that is not
* found leaves corner_hz at -1, which fails the row
let gain_db = vdb(refc) - vdb(refc)[0]
let corner_hz = -1
meas ac corner_hz when gain_db=-3.0103 fall=1
let corner_khz = corner_hz / 1000
print corner_khz
.endc

.end
