TerraceRail column rail supply rejection at 100 kHz, 20 mA load, at the load node

.include ../spice/terracerail.spice
.include fixture.inc
.include bias.inc
.include pins.inc
.param vdd=3.3 vref=1.2 code=7 trim=8 icol=0.02

vsupply vdd 0 dc {vdd} ac 1
iload load 0 0

xdut vdd 0 vref ibias code0 code1 code2 trim0 trim1 trim2 trim3 out col terracerail

.control
op
ac lin 1 100k 100k
let psrr_db = -db(v(colload))
print psrr_db
.endc
