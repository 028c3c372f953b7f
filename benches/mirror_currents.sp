TerraceRail bias mirrors: each output current against the current into ibias, every output on the reference diode that it feeds

.include bias.inc
.param vdd=3.3

vsupply vdd 0 {vdd}
vin ibias ibias_pin 0

xdut vdd 0 ibias_pin ibp_core ibp_amp ibn_core ibn_amp ibp_col ibp_colamp ibn_col ibn_colamp bias_low bias_mirrors

* each output through a 0 V source into a copy of the diode that takes it
vibp_core ibp_core_load ibp_core 0
xibp_core_1 ibp_core_load ibp_core_load vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xibp_core_2 ibp_core_load ibp_core_load vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
vibp_amp ibp_amp_load ibp_amp 0
xibp_amp ibp_amp_load ibp_amp_load vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=18 l=3 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
vibn_core ibn_core ibn_core_load 0
xibn_core_1 ibn_core_load ibn_core_load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xibn_core_2 ibn_core_load ibn_core_load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vibn_amp ibn_amp ibn_amp_load 0
xibn_amp ibn_amp_load ibn_amp_load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
vibp_col ibp_col_load ibp_col 0
xibp_col_1 ibp_col_load ibp_col_load vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xibp_col_2 ibp_col_load ibp_col_load vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
vibp_colamp ibp_colamp_load ibp_colamp 0
xibp_colamp ibp_colamp_load ibp_colamp_load vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=18 l=3 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
vibn_col ibn_col ibn_col_load 0
xibn_col_1 ibn_col_load ibn_col_load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xibn_col_2 ibn_col_load ibn_col_load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vibn_colamp ibn_colamp ibn_colamp_load 0
xibn_colamp ibn_colamp_load ibn_colamp_load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* the power-good detector's input gates
xgood_n good_n bias_low 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgood_p good_n bias_low vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save i(vin) i(vibp_core) i(vibp_amp) i(vibn_core) i(vibn_amp) i(vibp_col) i(vibp_colamp) i(vibn_col) i(vibn_colamp) v(bias_low)
op
let iin = i(vin)
let ratios = vector(8)
let ratios[0] = i(vibp_core) / iin
let ratios[1] = i(vibp_amp) / iin
let ratios[2] = i(vibn_core) / iin
let ratios[3] = i(vibn_amp) / iin
let ratios[4] = i(vibp_col) / iin
let ratios[5] = i(vibp_colamp) / iin
let ratios[6] = i(vibn_col) / iin
let ratios[7] = i(vibn_colamp) / iin
let iin_ua = iin * 1e6
let low_ratio_pct = 100 * (vecmin(ratios) - 1)
let high_ratio_pct = 100 * (vecmax(ratios) - 1)
let error_pct = 100 * vecmax(abs(ratios - 1))
let bias_low_v = v(bias_low)
print iin_ua low_ratio_pct high_ratio_pct error_pct bias_low_v
.endc

.end
