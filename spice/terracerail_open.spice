* TerraceRail with the loop break points of both rails and the supplies of their output cells and amplifiers brought out

.subckt terracerail_open vdd vss vref ibias code0 code1 code2 trim0 trim1 trim2 trim3 out vg_amp vg_core xd xg vdd_cells vdd_amp
+ col vgc_amp vgc_core xdc xgc vdd_col_cells vdd_col_amp

* pin drivers
xdrive_c0 vdd vss code0 c0 c0b switch_driver
xdrive_c1 vdd vss code1 c1 c1b switch_driver
xdrive_c2 vdd vss code2 c2 c2b switch_driver
xdrive_t0 vdd vss trim0 t0 t0b switch_driver
xdrive_t1 vdd vss trim1 t1 t1b switch_driver
xdrive_t2 vdd vss trim2 t2 t2b switch_driver
xdrive_t3 vdd vss trim3 t3 t3b switch_driver

* reference path
xtrim vss vref top t0 t1 t2 t3 gain_trim
xdac vss top tap tap17 c0 c0b c1 c1b c2 c2b string_dac

* loop
xdivider out fb vss sense_divider
xamp vdd_amp vss tap fb vg_amp ibp_amp ibn_amp ramp error_amp
xarray vdd_cells vss vg_core out xd xg ibp_core ibn_core ssf_array
xnetwork vdd_cells vss vg_core xg run hold ssf_network
xgood vdd vss tap17 ibp_core bias_low run hold ramp power_good
xbias vdd vss ibias ibp_core ibp_amp ibn_core ibn_amp ibp_col ibp_colamp ibn_col ibn_colamp bias_low bias_mirrors

* column rail, from the string's fixed tap 17
xcolfilter tap17 refc vref vss col_filter
xcoldivider col fbc vss col_divider
xcolamp vdd_col_amp vss refc fbc vgc_amp ibp_colamp ibn_colamp ramp col_amp
xcolarray vdd_col_cells vss vgc_core col xdc xgc ibp_col ibn_col col_array
xcolnetwork vdd_col_cells vss vgc_core xgc col run hold col_network

* estimated wire loads of the routes between blocks; the drawn leaves carry their
* own wiring from their extracted layouts (the output array's xd 0.35 pF and xg
* 0.73 pF among it), so only the routes from their ports are estimated here. The
* string and its gain trim abut as one array, so top has no route of its own.
cwire_tap tap vss 30f
cwire_fb fb vss 40f
cwire_vg_amp vg_amp vss 40f
cwire_vg_core vg_core vss 60f
* xd to xg tie and the route from xg to the network beside the array, about 200 um of metal2
cwire_xd xd vss 50f
cwire_xg xg vss 100f
* out from the array's port to the pin
cwire_out out vss 300f
* power-good detector beside the amplifier: its ramp to the amplifier, its holds to the network
cwire_ramp ramp vss 30f
cwire_run run vss 60f
cwire_hold hold vss 60f

* column rail: tap 17 to the filter beside the string, the filter and divider
* beside the column amplifier, and the array's routes, about 250 um of metal2 each
cwire_tap17 tap17 vss 30f
cwire_refc refc vss 30f
cwire_fbc fbc vss 40f
cwire_vgc_amp vgc_amp vss 60f
cwire_vgc_core vgc_core vss 100f
cwire_xdc xdc vss 100f
cwire_xgc xgc vss 200f
cwire_col col vss 400f
cwire_ibp_col ibp_col vss 50f
cwire_ibp_colamp ibp_colamp vss 50f

.ends terracerail_open
