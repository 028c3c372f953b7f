String DAC tap ratios against the unit counts at every code and at tap 17

.param vdd=3.3 vref=1.2 code=0
.param code_bit0={code-2*floor(code/2)} code_bit1={floor(code/2)-2*floor(code/4)} code_bit2={floor(code/4)}

vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 1k

* the gain trim near its middle code, 7.5 units of the string
xtrim vref top 0 sky130_fd_pr__res_high_po W=1.41 L=48 mult=1 m=1

* code pins and their complements through 1 kohm
vc0 c0_drive 0 {vdd*code_bit0}
vc0b c0b_drive 0 {vdd*(1-code_bit0)}
vc1 c1_drive 0 {vdd*code_bit1}
vc1b c1b_drive 0 {vdd*(1-code_bit1)}
vc2 c2_drive 0 {vdd*code_bit2}
vc2b c2b_drive 0 {vdd*(1-code_bit2)}
rc0 c0_drive c0 1k
rc0b c0b_drive c0b 1k
rc1 c1_drive c1 1k
rc1b c1b_drive c1b 1k
rc2 c2_drive c2 1k
rc2b c2b_drive c2b 1k

xdut 0 top tap tap17 c0 c0b c1 c1b c2 c2b string_dac

* tap into the error amplifier's input gate, tap 17 into the column filter
xinput vdd tap vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=4 m=4
xfilter tap17 refc 0 sky130_fd_pr__res_high_po W=0.69 L=100 mult=1 m=1
cfilter refc 0 40p

.control
set num_threads=1
save v(top) v(tap) v(tap17)
let worst = 0
let code = 0
while code < 8
  alterparam code = $&code
  reset
  op
  let want = (170 + 17 * code) / 298
  let error = abs(v(tap) / v(top) / want - 1) * 1e6
  if error > worst
    let worst = error
  end
  let code = code + 1
end
let error = abs(v(tap17) / v(top) / (289 / 298) - 1) * 1e6
if error > worst
  let worst = error
end
let ratio_error_ppm = worst
print ratio_error_ppm
.endc

.end
