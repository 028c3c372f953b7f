TerraceRail column rail outer loop: double injection between the column amplifier output and the column follower gates

.include ../spice/terracerail_open.spice
.include fixture.inc
.include bias.inc
.include pins.inc
.param vdd=3.3 vref=1.2 code=7 trim=8

vsupply vdd 0 {vdd}
iload load 0 0

* probe: vgc_core receives, vgc_amp drives
vprobe vgc_core vgc_amp dc 0 ac 1
iprobe 0 vgc_core dc 0 ac 0

xdut vdd 0 vref ibias code0 code1 code2 trim0 trim1 trim2 trim3 out vg vg x x vdd vdd col vgc_amp vgc_core xc xc vdd vdd terracerail_open

.control
op
ac dec 20 100 1g
wrdata col_loop_outer_v v(vgc_core) v(vgc_amp)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 100 1g
wrdata col_loop_outer_i i(vprobe)
.endc
