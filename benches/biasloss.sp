TerraceRail bias loss: supply up with no bias current, then the 10 uA arrives late

.include ../spice/terracerail.spice
.include fixture.inc
.include pins.inc
.param vdd=3.3 vref=1.2 code=7 trim=8 icol=0 rcol=1.8k

* supply ramp, bias absent until 40 us, then a 2 us edge
vsupply vdd 0 pwl(0 0 10u {vdd})
ibias 0 ibias pwl(0 0 40u 0 42u 10u)
rbias ibias 0 10meg
iload load 0 0

xdut vdd 0 vref ibias code0 code1 code2 trim0 trim1 trim2 trim3 out col terracerail

.control
save v(out) v(col)
tran 10n 80u 0 20n
wrdata biasloss.dat v(out) v(col)
.endc
