TerraceRail column rail at 20 mA while the pixel rail takes a row-reset step, its release, and code changes from 7 to 0, 0 to 7 and 7 to 0

.include ../spice/terracerail.spice
.include fixture.inc
.include bias.inc
.param vdd=3.3 vref=1.2 icol=20m

* pixel load step at 2 us, released at 6 us
vsupply vdd 0 {vdd}
iload load 0 pwl(0 0 2u 0 2.02u 10m 6u 10m 6.02u 0)

* code 7 until 10 us, 0 until 30 us, 7 until 50 us, then 0
vcode0 code0_drive 0 pwl(0 {vdd} 10u {vdd} 10.002u 0 30u 0 30.002u {vdd} 50u {vdd} 50.002u 0)
vcode1 code1_drive 0 pwl(0 {vdd} 10u {vdd} 10.002u 0 30u 0 30.002u {vdd} 50u {vdd} 50.002u 0)
vcode2 code2_drive 0 pwl(0 {vdd} 10u {vdd} 10.002u 0 30u 0 30.002u {vdd} 50u {vdd} 50.002u 0)
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k

* trim 8
vtrim3 trim3_drive 0 {vdd}
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3_drive trim3 1k

xdut vdd 0 vref ibias code0 code1 code2 trim0 trim1 trim2 trim3 out col terracerail

.control
save v(out) v(load) v(col) v(colload)
tran 2n 75u 0 10n
wrdata col_disturb.dat v(out) v(load) v(col) v(colload)
.endc
