ref_settle: references and presets at enable after the core-first supply ramps
.param vpwr=3.6 fsel=0
.param tcore=1u tpwr={tcore+12u} trst={tpwr+12u} ten={trst+3u} tstop={ten+0.1u}
.csparam core_level={vdd}
.csparam rail_level={vpwr}
.csparam ten={ten}
.csparam tstop={tstop}
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice

* supplies, 0.2 ohm each, the core first
vcore core 0 pwl(0 0 {tcore} 0 {tcore+10u} {vdd})
vbat bat 0 pwl(0 0 {tpwr} 0 {tpwr+10u} {vpwr})
rcore core vdd 0.2
rbat bat vpwr 0.2
iref core ibias 2u

* the logic's outputs through kit buffers, PRESET released two clocks after EN
.param trelease={ten+39n}
vpreset_src preset_src 0 pwl(0 {vdd} {trelease} {vdd} {trelease+0.2n} 0)
vphase_src phase_src 0 0
vrange_src range_src 0 {vdd*fsel}
xbpre preset_src 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2
xbph phase_src 0 0 vdd vdd phase sky130_fd_sc_hd__buf_2
xbrng range_src 0 0 vdd vdd range sky130_fd_sc_hd__buf_2

* output node held by the load's DC block at half the rail
vout out_src 0 {vpwr/2}
rout out_src out 33

* the analog core of the channel
vinp inp_src 0 0.9
vinn inn_src 0 0.9
rinp inp_src inp 1k
rinn inn_src inn 1k
xbias ibias vdd 0 vpwr vcm v1ref ib_gm ib_ota1 ib_ota2 ib_cmp ib_car bias
xgm inp inn vg1 vdd 0 ib_gm gm_input
xint1 vg1 v1 out v1ref v2 preset vdd 0 ib_ota1 integrator1
xint2 vg2 v2 v1 vcm range preset vdd 0 ib_ota2 integrator2
xcarrier v1ref vg2 v2 phase trim0 trim1 trim2 trim3 vdd 0 ib_car carrier
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}
xcmp v1 v2 cmp vdd 0 ib_cmp comparator
xbcmp cmp 0 0 vdd vdd cmp_buf sky130_fd_sc_hd__buf_2
cw_vg1 vg1 0 30f
cw_vg2 vg2 0 30f
cw_v1 v1 0 40f
cw_v2 v2 0 30f
cw_v1ref v1ref 0 40f
cw_vcm vcm 0 40f

.control
save v(vcm) v(v1ref) v(v1) v(vg1) v(v2) v(vg2) v(vdd) v(vpwr) v(preset)
tran 10n $&tstop 0 10n
let vcm_target = core_level/2
let v1ref_target = rail_level*11/102
meas tran vcm_release find v(vcm) at=$&ten
meas tran v1ref_release find v(v1ref) at=$&ten
meas tran v1_release find v(v1) at=$&ten
meas tran vg1_release find v(vg1) at=$&ten
meas tran v2_release find v(v2) at=$&ten
let vcm_err_mv = (vcm_release - vcm_target)*1e3
let v1ref_err_mv = (v1ref_release - v1ref_target)*1e3
let v1_err_mv = (v1_release - vcm_target)*1e3
let vg1_err_mv = (vg1_release - v1ref_target)*1e3
let v2_err_mv = (v2_release - vcm_target)*1e3
echo "vcm_err_mv = $&vcm_err_mv"
echo "v1ref_err_mv = $&v1ref_err_mv"
echo "v1_err_mv = $&v1_err_mv"
echo "vg1_err_mv = $&vg1_err_mv"
echo "v2_err_mv = $&v2_err_mv"
wrdata ref_settle.txt v(vcm) v(v1ref) v(v1) v(vg1) v(v2) v(vdd) v(vpwr)
.endc
.end
