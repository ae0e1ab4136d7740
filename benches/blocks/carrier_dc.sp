carrier current, trim and converter loop
.param vpwr=3.6 fsel=0
.csparam vpwr={vpwr}
.csparam vdd={vdd}

vdd vdd 0 {vdd}
vref v1ref 0 dc {vpwr*11/102} ac 1
ib ib 0 2u
vg2 vg2 0 {vdd/2}
vv2 v2 0 {vdd/2}
vphase phase 0 0
xdut v1ref vg2 v2 phase trim0 trim1 trim2 trim3 vdd 0 ib carrier

* trim code as one swept source
vcode code 0 8
btrim0 trim0 0 v = {vdd}*(v(code) - 2*floor(v(code)/2 + 0.25))
btrim1 trim1 0 v = {vdd}*(floor(v(code)/2 + 0.25) - 2*floor(v(code)/4 + 0.125))
btrim2 trim2 0 v = {vdd}*(floor(v(code)/4 + 0.125) - 2*floor(v(code)/8 + 0.0625))
btrim3 trim3 0 v = {vdd}*floor(v(code)/8 + 0.0625)

.control
* up and down at code 8
dc vphase 0 $&vdd $&vdd
let down = -i(vg2)[0]
let up = i(vg2)[1]
let ic8 = (up + down)/2
let up_ua = up*1e6
let down_ua = down*1e6
let ic8_ua = ic8*1e6
let mismatch = (up - down)/ic8*100
let ic8_err = (ic8/(1.6e-6*vpwr) - 1)*100
let ff_down = -i(vv2)[1]
let ff_up = i(vv2)[0]
let ff_match = ((ff_up + ff_down)/(up + down) - 1)*100
let icar = -mean(i(vdd))*1e6
echo "iup_ua = $&up_ua"
echo "idown_ua = $&down_ua"
echo "ic8_ua = $&ic8_ua"
echo "updown_mismatch_pct = $&mismatch"
echo "ic8_err_pct = $&ic8_err"
echo "ff_match_pct = $&ff_match"
echo "icar_ua = $&icar"

* converter inside its input range: tail source headroom and rc against v1ref
let conv_tail_mv = v(xdut.tail)[0]*1e3
let conv_err_mv = (v(xdut.rc)[0] - v(v1ref)[0])*1e3
echo "conv_tail_mv = $&conv_tail_mv"
echo "conv_err_mv = $&conv_err_mv"

* every trim code, sourcing
alter vphase dc = $&vdd
dc vcode 0 15 1
let current = i(vg2)
let span_low = (current[0]/current[8] - 1)*100
let span_high = (current[15]/current[8] - 1)*100
let ic0_ua = current[0]*1e6
let ic15_ua = current[15]*1e6
let steps = (current[1,15] - current[0,14])/current[8]*100
let step_max = vecmax(steps)
let step_min = vecmin(steps)
echo "ic0_ua = $&ic0_ua"
echo "ic15_ua = $&ic15_ua"
echo "trim_span_low_pct = $&span_low"
echo "trim_span_high_pct = $&span_high"
echo "trim_step_max_pct = $&step_max"
echo "trim_step_min_pct = $&step_min"

* converter loop, from its closed-loop response with unity feedback
alter vcode dc = 8
ac dec 50 1k 1g
let loop = v(xdut.rc)/(1 - v(xdut.rc))
let loop_mag = abs(loop)
let loop_phase = 180/pi*cph(loop)
meas ac f_unity when loop_mag=1 fall=1
meas ac phase_unity find loop_phase when loop_mag=1 fall=1
let pm = 180 + phase_unity
let fu_mhz = f_unity/1e6
echo "fu_car_mhz = $&fu_mhz"
echo "pm_car_deg = $&pm"
.endc
.end
