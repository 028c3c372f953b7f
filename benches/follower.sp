TerraceRail follower bandwidth: vg driven at AC with the outer loop closed at DC, no load, every code

.include ../spice/terracerail_open.spice
.include fixture.inc
.include bias.inc
.include pins.inc
.param vdd=3.3 vref=1.2 code=0 trim=8

vsupply vdd 0 {vdd}
iload load 0 0

* the amplifier sets vg at DC through lhold; vdrive moves the follower gates at AC
lhold vg_amp vg_hold 1meg
chold vg_hold 0 1
vdrive vg_core vg_hold dc 0 ac 1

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
  ac dec 50 1k 100meg
  let gain = vdb(out)
  let edge = gain[0] - 3
  meas ac bw_hz when gain = $&edge fall=1
  let bw_mhz = bw_hz / 1e6
  print bw_mhz
end
.endc
