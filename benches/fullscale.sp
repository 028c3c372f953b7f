TerraceRail full-scale code change, no load: code 0 to 7 at 5 us and back to 0 at 10 us

.include ../spice/terracerail.spice
.include fixture.inc
.include bias.inc
.param vdd=3.3 vref=1.2

vsupply vdd 0 {vdd}
vcode0 code0_drive 0 pwl(0 0 5u 0 5.002u {vdd} 10u {vdd} 10.002u 0)
vcode1 code1_drive 0 pwl(0 0 5u 0 5.002u {vdd} 10u {vdd} 10.002u 0)
vcode2 code2_drive 0 pwl(0 0 5u 0 5.002u {vdd} 10u {vdd} 10.002u 0)
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k

* trim 8
vtrim3 trim3_drive 0 {vdd}
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3_drive trim3 1k
iload load 0 0

xdut vdd 0 vref ibias code0 code1 code2 trim0 trim1 trim2 trim3 out col terracerail

.control
save v(out)
tran 2n 15u 0 10n
wrdata fullscale.dat v(out)
.endc
