TerraceRail quiescent supply current, no load, every code, with the shares of the output cells and the amplifier

.include ../spice/terracerail_open.spice
.include fixture.inc
.include bias.inc
.include pins.inc
.param vdd=3.3 vref=1.2 code=0 trim=8 icol=0

* one supply, split five ways so that each share can be read
vsupply vdd 0 {vdd}
vcells vdd_cells 0 {vdd}
vamp vdd_amp 0 {vdd}
vcolcells vdd_col_cells 0 {vdd}
vcolamp vdd_col_amp 0 {vdd}
iload load 0 0

xdut vdd 0 vref ibias code0 code1 code2 trim0 trim1 trim2 trim3 out vg vg x x vdd_cells vdd_amp col vgc vgc xc xc vdd_col_cells vdd_col_amp terracerail_open

* a failed operating point would quietly fall back to a transient one, so the current is read from a transient
.control
save i(vsupply) i(vcells) i(vamp) i(vcolcells) i(vcolamp) v(out) v(vdd)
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
  tran 10n 20u 0 50n
  meas tran rest avg i(vsupply) from=18u to=20u
  meas tran cells avg i(vcells) from=18u to=20u
  meas tran amplifier avg i(vamp) from=18u to=20u
  meas tran column_cells avg i(vcolcells) from=18u to=20u
  meas tran column_amplifier avg i(vcolamp) from=18u to=20u
  let iq_ua = -(rest + cells + amplifier + column_cells + column_amplifier) * 1e6
  let cells_ua = -cells * 1e6
  let amp_ua = -amplifier * 1e6
  let rest_ua = -rest * 1e6
  let col_cells_ua = -column_cells * 1e6
  let col_amp_ua = -column_amplifier * 1e6
  print iq_ua cells_ua amp_ua rest_ua col_cells_ua col_amp_ua
end
.endc
