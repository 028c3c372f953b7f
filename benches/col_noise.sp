TerraceRail column rail noise at the load node, 10 Hz to 1 MHz, 20 mA load

.include ../spice/terracerail.spice
.include fixture.inc
.include bias.inc
.include pins.inc
.param vdd=3.3 vref=1.2 code=7 trim=8 icol=0.02

vsupply vdd 0 {vdd}
iload load 0 0

xdut vdd 0 vref ibias code0 code1 code2 trim0 trim1 trim2 trim3 out col terracerail

* no KLU here: it breaks .noise
.control
op
alter @vreference[acmag] = 1
noise v(colload) vreference dec 20 10 1meg
let vn_uvrms = onoise_total * 1e6
print vn_uvrms
* the density lies in the spectrum plot that noise made just before the totals
setplot previous
wrdata col_noise onoise_spectrum
.endc
