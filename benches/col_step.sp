TerraceRail column rail load step: 18 mA steady, 2 mA more with 20 ns edges at 2 us, released at 8 us

.include ../spice/terracerail.spice
.include fixture.inc
.include bias.inc
.include pins.inc
.param vdd=3.3 vref=1.2 code=7 trim=8 icol=0.018

vsupply vdd 0 {vdd}
iload load 0 0
icolstep colload 0 pwl(0 0 2u 0 2.02u 2m 8u 2m 8.02u 0)

xdut vdd 0 vref ibias code0 code1 code2 trim0 trim1 trim2 trim3 out col terracerail

* the run starts from the operating point, as the column filter's 11 us time constant would outlast a supply ramp
* the time step is held at 2 ns throughout, because 10 ns clips the peak after the release by 0.1 mV
.control
save v(colload) v(col) v(xdut.xc)
tran 2n 14u 0 2n
wrdata col_step.dat v(colload) v(col) v(xdut.xc)
.endc
