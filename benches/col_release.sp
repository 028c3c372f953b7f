TerraceRail column rail release: column load from 20 mA to 0 with a 20 ns edge at 5 us

.include ../spice/terracerail.spice
.include fixture.inc
.include bias.inc
.include pins.inc
.param vdd=3.3 vref=1.2 code=7 trim=8 icol=0

vsupply vdd 0 {vdd}

* the fixture's column source held at 0, this one carrying the 20 mA until the release
icolstep colload 0 pwl(0 20m 5u 20m 5.02u 0)

xdut vdd 0 vref ibias code0 code1 code2 trim0 trim1 trim2 trim3 out col terracerail

.control
save v(col) v(colload)
tran 2n 25u 0 10n
wrdata col_release.dat v(col) v(colload)
.endc
