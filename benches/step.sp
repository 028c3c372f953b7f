TerraceRail load step: 0 to 10 mA with 20 ns edges at 10 us, released at 30 us

.include ../spice/terracerail.spice
.include fixture.inc
.include bias.inc
.include pins.inc
.param vdd=3.3 vref=1.2 code=7 trim=8

vsupply vdd 0 {vdd}
iload load 0 pwl(0 0 10u 0 10.02u 10m 30u 10m 30.02u 0)

xdut vdd 0 vref ibias code0 code1 code2 trim0 trim1 trim2 trim3 out col terracerail

.control
save v(out) v(load) v(xdut.x)
tran 2n 50u 0 10n
wrdata step.dat v(out) v(load) v(xdut.x)
.endc
