TerraceRail function: power-up, code walk and row-reset pulses

.include ../spice/terracerail.spice
.include fixture.inc
.include bias.inc
.param vdd=3.3 vref=1.2 icol=0 rcol=1.8k

* supply ramp, then a code every 12.5 us from 25 us with a 1 us row-reset pulse 6 us into each
vsupply vdd 0 pwl(0 0 10u {vdd})
vcode0 code0_drive 0 pulse(0 {vdd} 37.5u 2n 2n 12.498u 25u)
vcode1 code1_drive 0 pulse(0 {vdd} 50u 2n 2n 24.998u 50u)
vcode2 code2_drive 0 pulse(0 {vdd} 75u 2n 2n 60u 200u)
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k

* trim 8
vtrim3 trim3_drive 0 pwl(0 0 10u {vdd})
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3_drive trim3 1k

iload load 0 pulse(0 10m 31u 20n 20n 1u 12.5u)

xdut vdd 0 vref ibias code0 code1 code2 trim0 trim1 trim2 trim3 out col terracerail

.control
save v(out) v(load)
tran 10n 125u 0 20n
wrdata function.dat v(out) v(load)
.endc
