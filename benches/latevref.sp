TerraceRail with the reference late: supply ramp from 0 in 10 us with static code and trim pins, the reference arriving at 30 us with a 1 us edge

.include ../spice/terracerail.spice
.include bias.inc
.include pins.inc
.param vdd=3.3 vref=1.2 code=7 trim=8

* the fixture's reference, held at 0 V until 30 us
* its corner at 60 us puts a time point on the end of the output's window, so the output's figures do not move
* with the length of the run
vreference vref_source 0 pwl(0 0 30u 0 31u {vref} 60u {vref})
rreference vref_source vref 1k
rwiring out load 2
cload load 0 1n
vsupply vdd 0 pwl(0 0 10u {vdd})
iload load 0 0

* the fixture's column load, 1 mA at the level, drawn in proportion to the rail as it comes up
rcolwiring col colload 1
ccolload colload 0 2n
rcolumn colload 0 1.8k

xdut vdd 0 vref ibias code0 code1 code2 trim0 trim1 trim2 trim3 out col terracerail

* the run goes on to 160 us, as the column filter settles with about 11 us time constant after the reference
.control
save v(out) v(vref_source) v(col) v(colload)
tran 10n 160u 0 20n
wrdata latevref.dat v(out) v(vref_source) v(col) v(colload)
.endc
