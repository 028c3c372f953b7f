TerraceRail output noise at the pin, 10 Hz to 1 MHz, every code

.include ../spice/terracerail.spice
.include fixture.inc
.include bias.inc
.include pins.inc
.param vdd=3.3 vref=1.2 code=0 trim=8

vsupply vdd 0 {vdd}
iload load 0 0

xdut vdd 0 vref ibias code0 code1 code2 trim0 trim1 trim2 trim3 out col terracerail

* no KLU here: it breaks .noise
.control
op
alter @vreference[acmag] = 1
let high = v(vdd)
set high = $&high
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $high * ($code % 2)
  let bit1 = $high * (floor($code / 2) % 2)
  let bit2 = $high * floor($code / 4)
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  noise v(out) vreference dec 20 10 1meg
  let vn_uvrms = onoise_total * 1e6
  print vn_uvrms
  * the density lies in the spectrum plot that noise made just before the totals
  setplot previous
  wrdata noise_$code onoise_spectrum
end
.endc
