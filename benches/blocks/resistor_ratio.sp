resistor ratio: V1REF divider against R1 over R3
.param vpwr=3.6 fsel=0
.csparam vpwr={vpwr}
.include $ROOT/cells/integrator1.spice

vdd vdd 0 {vdd}
vpwr vpwr 0 {vpwr}
ibias vdd ibias 2u
xbias ibias vdd 0 vpwr vcm v1ref vdd ib_ota1 vdd vdd vdd bias

* OUT held at VPWR/2 and VG1 left to the R1 and R3 string. The loop would move OUT until VG1
* met V1REF, so the mean of OUT is VPWR/2 times V1REF over VG1 here.
vout out 0 {vpwr/2}
vpreset preset 0 0
xint1 vg1 v1 out v1ref vcm preset vdd 0 ib_ota1 integrator1

.control
op
let divider_err_pct = (v(v1ref)/(vpwr*11/102) - 1)*100
let string_err_pct = (v(vg1)/(vpwr*11/102) - 1)*100
let ratio_err_pct = (v(v1ref)/v(vg1) - 1)*100
let step_error_uv = 0.15*ratio_err_pct*1e4
echo "divider_err_pct = $&divider_err_pct"
echo "string_err_pct = $&string_err_pct"
echo "ratio_err_pct = $&ratio_err_pct"
echo "step_error_uv = $&step_error_uv"
.endc
.end
