TerraceRail output array: current sourced into out at the 1.7 V level, shunt node 0.15 V above it

* the array alone: 10 uA through each mirror reference, out held at 1.7 V,
* xg tied to xd at 1.85 V and vg at 1.85 V
vsupply vdd 0 {vdd}
iref_p ibp 0 10u
iref_n vdd ibn 10u
vvg vg 0 1.85
vxd xd 0 1.85
vxg xg xd 0
vout out 0 1.7

xdut vdd 0 vg out xd xg ibp ibn ssf_array

.control
set num_threads=1
save i(vout)
dc vout 1.65 1.75 0.05
* the current that the array sources into out flows into vout's positive node
meas dc isource_a find i(vout) at=1.7
let isource_ma = isource_a * 1000
print isource_ma
.endc

.end
