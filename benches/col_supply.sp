TerraceRail column rail through a supply step: 3.135 to 3.465 V in 1 us at 5 us and back in 1 us at 30 us, column load at 1 mA

.include ../spice/terracerail.spice
.include fixture.inc
.include bias.inc
.param vdd=3.3 vref=1.2

* the same step at every corner, so the supply ignores the corner's vdd; the pins follow the supply
vsupply vdd 0 pwl(0 3.135 5u 3.135 6u 3.465 30u 3.465 31u 3.135)
iload load 0 0

* code 7, trim 8
rcode0 vdd code0 1k
rcode1 vdd code1 1k
rcode2 vdd code2 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 vdd trim3 1k

xdut vdd 0 vref ibias code0 code1 code2 trim0 trim1 trim2 trim3 out col terracerail

.control
save v(col) v(colload) v(vdd)
tran 10n 55u 0 20n
wrdata col_supply.dat v(col) v(colload) v(vdd)
.endc
