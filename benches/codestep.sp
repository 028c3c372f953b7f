TerraceRail adjacent code changes, no load: 0 up to 7 and back, a change every 3 us from 5 us

.include ../spice/terracerail.spice
.include fixture.inc
.include bias.inc
.param vdd=3.3 vref=1.2

vsupply vdd 0 {vdd}
vcode0 code0_drive 0 pwl(0 0 5u 0 5.002u {vdd} 8u {vdd} 8.002u 0 11u 0 11.002u {vdd} 14u {vdd} 14.002u 0 17u 0 17.002u {vdd} 20u {vdd} 20.002u 0 23u 0 23.002u {vdd} 26u {vdd} 26.002u 0 29u 0 29.002u {vdd} 32u {vdd} 32.002u 0 35u 0 35.002u {vdd} 38u {vdd} 38.002u 0 41u 0 41.002u {vdd} 44u {vdd} 44.002u 0)
vcode1 code1_drive 0 pwl(0 0 8u 0 8.002u {vdd} 14u {vdd} 14.002u 0 20u 0 20.002u {vdd} 29u {vdd} 29.002u 0 35u 0 35.002u {vdd} 41u {vdd} 41.002u 0)
vcode2 code2_drive 0 pwl(0 0 14u 0 14.002u {vdd} 35u {vdd} 35.002u 0)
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
save v(out)
tran 2n 47u 0 10n
wrdata codestep.dat v(out)
.endc
