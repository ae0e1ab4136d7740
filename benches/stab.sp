stab: phase margin of the integrator, follower and booster loops
.param vpwr=3.6 fsel=0
.param v1ref={vpwr*11/102} vcm={vdd/2}
* the transconductor's core is instantiated with its loops open, so its file is read in whole
.include $ROOT/cells/gm_input.spice
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice

* supplies and references
vdd vdd 0 {vdd}
vref v1ref 0 {v1ref}
vcm vcm 0 {vcm}
vpreset preset 0 0
vrange range 0 {fsel*vdd}
ib1 ib1 0 2u
ib2 ib2 0 2u
ib3 ib3 0 2u
ib4 ib4 0 2u
ib5 ib5 0 2u
ib6 ib6 0 2u

* transconductor on VG1, inputs at zero through 1k, boosters opened at their cascode gates
vsp sp 0 0.9
vsn sn 0 0.9
rsp sp inp 1k
rsn sn inn 1k
xgm inp inn gapp gapn gapp gapn vg1 vdd 0 ib3 foldamp foldgate sinkamp sinkgate gm_input_core
vprobe5 foldgate foldamp dc 0 ac 0
iinject5 0 foldgate dc 0 ac 0
vprobe6 sinkgate sinkamp dc 0 ac 0
iinject6 0 sinkgate dc 0 ac 0

* Both loops are opened at the amplifier's inverting input by a probe source and an injection
* source (Tian's method, two ac runs each). The probes carry no dc, so the operating point stays.
xint1 vg1 v1 out v1ref v2 preset vdd 0 ib1 sense1 amp1 integrator1_core
vprobe1 amp1 sense1 dc 0 ac 0
iinject1 0 amp1 dc 0 ac 0
xint2 vg2 v2 v1 vcm range preset vdd 0 ib2 amp2 integrator2_core
vprobe2 amp2 vg2 dc 0 ac 0
iinject2 0 amp2 dc 0 ac 0

* carrier, comparator and wires, as in the channel
xcarrier v1ref vg2 v2 phase trim0 trim1 trim2 trim3 vdd 0 ib5 carrier
vphase phase 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}
xcmp v1 v2 cmp vdd 0 ib6 comparator
xcmp_buf cmp 0 0 vdd vdd cmp_buf sky130_fd_sc_hd__buf_2
cw_vg1 vg1 0 30f
cw_vg2 vg2 0 30f
cw_v1 v1 0 40f
cw_v2 v2 0 30f

* output impedance of both integrators, for the comparator's bench
iout1 0 v1 dc 0 ac 0
iout2 0 v2 dc 0 ac 0

* The outer loop is replaced by dc paths that vanish at ac. OUT follows V1 through a slow servo
* and is shorted to ground at ac by a 1 F capacitor, and V2 is tied to VG2 by a 1 GH inductor.
ebuf v1buf 0 v1 0 1
rslow v1buf v1slow 1k
cslow v1slow 0 1
eout outset 0 vol='{vpwr/2}+100*(v(v1slow)-{vcm})'
rout outset out 1k
cout out 0 1
ldc v2 vg2 1e9

* follower loops of a second transconductor, opened at FBP and FBN
vtp tp 0 0.9
vtn tn 0 0.9
rtp tp tinp 1k
rtn tn tinn 1k
vtout tout 0 {v1ref}
vprobe3 fbp app dc 0 ac 0
iinject3 0 fbp dc 0 ac 0
vprobe4 fbn apn dc 0 ac 0
iinject4 0 fbn dc 0 ac 0
xgmopen tinp tinn fbp fbn app apn tout vdd 0 ib4 tfg tfg tsg tsg gm_input_core

.control
* integrator 1
alter @vprobe1[acmag]=1
ac dec 20 10 1g
alter @vprobe1[acmag]=0
alter @iinject1[acmag]=1
ac dec 20 10 1g
alter @iinject1[acmag]=0
let tv = -ac1.v(sense1)/ac1.v(amp1)
let ti = ac2.i(vprobe1)/(1-ac2.i(vprobe1))
let t1 = (tv*ti-1)/(tv+ti+2)
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
let a1 = db(-ac1.v(xint1.drive)/ac1.v(amp1))
let fc1 = -1e6
let ph1 = -999
let a0_1_db = -999
let g1 = -999
meas ac fc1 when t1db=0 fall=last
meas ac ph1 find t1ph when t1db=0 fall=last
meas ac a0_1_db find a1 at=20
meas ac g1 find a1 at=100k
let pm1_deg = 180+ph1
let gbw1_mhz = 0.1*10^(g1/20)
let fc1_mhz = fc1/1e6
print pm1_deg a0_1_db gbw1_mhz fc1_mhz

* integrator 2
alter @vprobe2[acmag]=1
ac dec 20 10 1g
alter @vprobe2[acmag]=0
alter @iinject2[acmag]=1
ac dec 20 10 1g
alter @iinject2[acmag]=0
let tv = -ac3.v(vg2)/ac3.v(amp2)
let ti = ac4.i(vprobe2)/(1-ac4.i(vprobe2))
let t2 = (tv*ti-1)/(tv+ti+2)
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
let a2 = db(-ac3.v(v2)/ac3.v(amp2))
let fc2 = -1e6
let ph2 = -999
let a0_2_db = -999
let g2 = -999
meas ac fc2 when t2db=0 fall=last
meas ac ph2 find t2ph when t2db=0 fall=last
meas ac a0_2_db find a2 at=20
meas ac g2 find a2 at=100k
let pm2_deg = 180+ph2
let gbw2_mhz = 0.1*10^(g2/20)
let fc2_mhz = fc2/1e6
print pm2_deg a0_2_db gbw2_mhz fc2_mhz

* transconductor, both sides
alter @vprobe3[acmag]=1
ac dec 20 1k 1g
alter @vprobe3[acmag]=0
alter @iinject3[acmag]=1
ac dec 20 1k 1g
alter @iinject3[acmag]=0
alter @vprobe4[acmag]=1
ac dec 20 1k 1g
alter @vprobe4[acmag]=0
alter @iinject4[acmag]=1
ac dec 20 1k 1g
alter @iinject4[acmag]=0
let tv = -ac5.v(app)/ac5.v(fbp)
let ti = ac6.i(vprobe3)/(1-ac6.i(vprobe3))
let tp = (tv*ti-1)/(tv+ti+2)
let tpdb = db(tp)
let tpph = 180/pi*cph(tp)
let tv = -ac7.v(apn)/ac7.v(fbn)
let ti = ac8.i(vprobe4)/(1-ac8.i(vprobe4))
let tn = (tv*ti-1)/(tv+ti+2)
let tndb = db(tn)
let tnph = 180/pi*cph(tn)
let php = -999
let phn = -999
meas ac php find tpph when tpdb=0 fall=last
meas ac phn find tnph when tndb=0 fall=last
let pm_gm_deg = 180+php
if phn < php
  let pm_gm_deg = 180+phn
end
print pm_gm_deg

* transconductor boosters, folding node and output sink
alter @vprobe5[acmag]=1
ac dec 20 1k 1g
alter @vprobe5[acmag]=0
alter @iinject5[acmag]=1
ac dec 20 1k 1g
alter @iinject5[acmag]=0
alter @vprobe6[acmag]=1
ac dec 20 1k 1g
alter @vprobe6[acmag]=0
alter @iinject6[acmag]=1
ac dec 20 1k 1g
alter @iinject6[acmag]=0
let tv = -ac9.v(foldamp)/ac9.v(foldgate)
let ti = ac10.i(vprobe5)/(1-ac10.i(vprobe5))
let tf = (tv*ti-1)/(tv+ti+2)
let tfdb = db(tf)
let tfph = 180/pi*cph(tf)
let tv = -ac11.v(sinkamp)/ac11.v(sinkgate)
let ti = ac12.i(vprobe6)/(1-ac12.i(vprobe6))
let ts = (tv*ti-1)/(tv+ti+2)
let tsdb = db(ts)
let tsph = 180/pi*cph(ts)
let phf = -999
let phs = -999
let fcf = -1e6
let fcs = -1e6
meas ac fcf when tfdb=0 fall=last
meas ac phf find tfph when tfdb=0 fall=last
meas ac fcs when tsdb=0 fall=last
meas ac phs find tsph when tsdb=0 fall=last
let pm_fold_boost_deg = 180+phf
let pm_sink_boost_deg = 180+phs
let fc_fold_boost_mhz = fcf/1e6
let fc_sink_boost_mhz = fcs/1e6
print pm_fold_boost_deg fc_fold_boost_mhz pm_sink_boost_deg fc_sink_boost_mhz

* closed-loop output impedance of both integrators at 20 MHz
alter @iout1[acmag]=1
alter @iout2[acmag]=0
ac lin 1 20meg 20meg
set impedance_run = $curplot
alter @iout1[acmag]=0
alter @iout2[acmag]=1
ac lin 1 20meg 20meg
let zout2_kohm = abs(v(v2))/1e3
let zout1_kohm = abs({$impedance_run}.v(v1))/1e3
alter @iout2[acmag]=0
print zout1_kohm zout2_kohm

* preset followers: ota_p drives VG1 through its switch, ota_n has V2 tied to VG2
op
let supply = v(vdd)
alter @vpreset[dc]=$&supply
alter @vprobe1[acmag]=1
ac dec 20 10 1g
set voltage_run = $curplot
alter @vprobe1[acmag]=0
alter @iinject1[acmag]=1
ac dec 20 10 1g
set current_run = $curplot
alter @iinject1[acmag]=0
let tv = -{$voltage_run}.v(sense1)/{$voltage_run}.v(amp1)
let ti = {$current_run}.i(vprobe1)/(1-{$current_run}.i(vprobe1))
let tpre1 = (tv*ti-1)/(tv+ti+2)
set preset1_run = $curplot
alter @vprobe2[acmag]=1
ac dec 20 10 1g
set voltage_run = $curplot
alter @vprobe2[acmag]=0
alter @iinject2[acmag]=1
ac dec 20 10 1g
set current_run = $curplot
alter @iinject2[acmag]=0
let tv = -{$voltage_run}.v(vg2)/{$voltage_run}.v(amp2)
let ti = {$current_run}.i(vprobe2)/(1-{$current_run}.i(vprobe2))
let tpre2 = (tv*ti-1)/(tv+ti+2)
let tpre1 = {$preset1_run}.tpre1
let tpre1db = db(tpre1)
let tpre1ph = 180/pi*cph(tpre1)
let tpre2db = db(tpre2)
let tpre2ph = 180/pi*cph(tpre2)
let phpre1 = -999
let phpre2 = -999
let fcpre1 = -1e6
let fcpre2 = -1e6
meas ac fcpre1 when tpre1db=0 fall=last
meas ac phpre1 find tpre1ph when tpre1db=0 fall=last
meas ac fcpre2 when tpre2db=0 fall=last
meas ac phpre2 find tpre2ph when tpre2db=0 fall=last
let pm_preset1_deg = 180+phpre1
let pm_preset2_deg = 180+phpre2
let fc_preset1_mhz = fcpre1/1e6
let fc_preset2_mhz = fcpre2/1e6
print pm_preset1_deg fc_preset1_mhz pm_preset2_deg fc_preset2_mhz
.endc
.end
