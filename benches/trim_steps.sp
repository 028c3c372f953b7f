Gain trim resistance at every trim code, with the string's current through it

.param vdd=3.3 vref=1.2 trim=0
.param trim_bit0={trim-2*floor(trim/2)} trim_bit1={floor(trim/2)-2*floor(trim/4)}
.param trim_bit2={floor(trim/4)-2*floor(trim/8)} trim_bit3={floor(trim/8)}

vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
vsense vref_source vref 0

* trim pins through 1 kohm
vt0 t0_drive 0 {vdd*trim_bit0}
vt1 t1_drive 0 {vdd*trim_bit1}
vt2 t2_drive 0 {vdd*trim_bit2}
vt3 t3_drive 0 {vdd*trim_bit3}
rt0 t0_drive t0 1k
rt1 t1_drive t1 1k
rt2 t2_drive t2 1k
rt3 t3_drive t3 1k

xdut 0 vref top t0 t1 t2 t3 gain_trim

* the string, 298 units
xstring top 0 0 sky130_fd_pr__res_high_po W=1.41 L=1960 mult=1 m=1

.control
set num_threads=1
save v(vref) v(top) i(vsense)
let resistance = vector(16)
let trim = 0
while trim < 16
  alterparam trim = $&trim
  reset
  op
  let resistance[trim] = (v(vref) - v(top)) / i(vsense)
  let trim = trim + 1
end
let mean_step = (resistance[0] - resistance[15]) / 15
let worst = 0
let least = 1e9
let trim = 0
while trim < 15
  let step = (resistance[trim] - resistance[trim + 1]) / mean_step
  if abs(step - 1) > worst
    let worst = abs(step - 1)
  end
  if step < least
    let least = step
  end
  let trim = trim + 1
end
let trim_dnl_steps = worst
let least_step = least
let step_ohm = mean_step
let string_ua = i(vsense) * 1e6
print trim_dnl_steps least_step step_ohm string_ua
.endc

.end
