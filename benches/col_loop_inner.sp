TerraceRail column rail inner loop: double injection between the column follower drains and pass gates, follower gates held at AC

.include ../spice/terracerail_open.spice
.include fixture.inc
.include bias.inc
.include pins.inc
.param vdd=3.3 vref=1.2 code=7 trim=8

vsupply vdd 0 {vdd}
iload load 0 0

* probe: xgc receives, xdc drives; vgc held at AC, closed at DC
vprobe xgc xdc dc 0 ac 1
iprobe 0 xgc dc 0 ac 0
lhold vgc_amp vgc_core 1meg
chold vgc_core 0 1

xdut vdd 0 vref ibias code0 code1 code2 trim0 trim1 trim2 trim3 out vg vg x x vdd vdd col vgc_amp vgc_core xdc xgc vdd vdd terracerail_open

.control
op
ac dec 20 100 1g
wrdata col_loop_inner_v v(xgc) v(xdc)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 100 1g
wrdata col_loop_inner_i i(vprobe)
.endc
