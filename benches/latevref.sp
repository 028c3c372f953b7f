TerraceRail with the reference late: supply ramp from 0 in 10 us with static code and trim pins, the reference arriving at 30 us with a 1 us edge

.include ../spice/terracerail.spice
.include bias.inc
.include pins.inc
.param vdd=3.3 vref=1.2 code=7 trim=8

* the fixture's reference, held at 0 V until 30 us
vreference vref_source 0 pwl(0 0 30u 0 31u {vref})
rreference vref_source vref 1k
rwiring out load 2
cload load 0 1n
vsupply vdd 0 pwl(0 0 10u {vdd})
iload load 0 0

xdut vdd 0 vref ibias code0 code1 code2 trim0 trim1 trim2 trim3 out col terracerail

.control
save v(out) v(vref_source)
tran 10n 60u 0 20n
wrdata latevref.dat v(out) v(vref_source)
.endc
