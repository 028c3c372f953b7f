TerraceRail column rail supply rejection with its loops open at AC, 20 mA load: at 100 kHz and from 1 kHz to 10 MHz

.include ../spice/terracerail_open.spice
.include fixture.inc
.include bias.inc
.include pins.inc
.param vdd=3.3 vref=1.2 code=7 trim=8 icol=0.02

vsupply vdd 0 dc {vdd} ac 1
iload load 0 0

* the column amplifier sets vgc at DC through lhold, and chold holds it still at AC
lhold vgc_amp vgc_core 1meg
chold vgc_core 0 1

xdut vdd 0 vref ibias code0 code1 code2 trim0 trim1 trim2 trim3 out vg vg x x vdd vdd col vgc_amp vgc_core xc xc vdd vdd terracerail_open

.control
op
ac lin 1 100k 100k
let open_db = -db(v(colload))
print open_db
ac dec 10 1k 10meg
let rejection_db = -db(v(colload))
wrdata col_psrr_open rejection_db
.endc
