TerraceRail outer loop: double injection between the amplifier output and the follower gates, every code

.include ../spice/terracerail_open.spice
.include fixture.inc
.include bias.inc
.include pins.inc
.param vdd=3.3 vref=1.2 iload=0 code=0 trim=8

vsupply vdd 0 {vdd}
iload load 0 {iload}

* probe: vg_core receives, vg_amp drives
vprobe vg_core vg_amp dc 0 ac 1
iprobe 0 vg_core dc 0 ac 0

xdut vdd 0 vref ibias code0 code1 code2 trim0 trim1 trim2 trim3 out vg_amp vg_core x x vdd vdd col vgc vgc xc xc vdd vdd terracerail_open

.control
op
let high = v(vdd)
set high = $&high
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $high * ($code % 2)
  let bit1 = $high * (floor($code / 2) % 2)
  let bit2 = $high * floor($code / 4)
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 20 100 1g
  wrdata loop_outer_v_$code v(vg_core) v(vg_amp)
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 100 1g
  wrdata loop_outer_i_$code i(vprobe)
end
.endc
