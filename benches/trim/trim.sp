triangle amplitude with carrier trim
.include ${header}
.include ${netlist}
${extra_includes}
.param vdd=${vdd} vpwr=${vpwr} fsel=${fsel}
.temp ${temp}
.option temp=${temp}

vdd vdd 0 {vdd}
vpwr vpwr 0 {vpwr}
ibias vdd ibias 2u
xbias ibias vdd 0 vpwr vcm v1ref vdd ib_ota1 ib_ota2 ib_cmp ib_car bias

* the first integrator stays in preset with its hold input at vcm, so v1 sits at the zero-input
* level through the cell's own switches, and out at its mean
xint1 vg1 v1 out v1ref vcm preset1 vdd 0 ib_ota1 integrator1
vpreset1 preset1 0 {vdd}
vout out 0 {vpwr/2}
xint2 vg2 v2 v1 vcm range preset vdd 0 ib_ota2 integrator2
vrange range 0 {vdd*fsel}
vpreset preset 0 pwl(0 {vdd} ${release} {vdd} ${release_end} 0)

* comparator and wires, as in the channel
xcmp v1 v2 cmp vdd 0 ib_cmp comparator
xcmp_buf cmp 0 0 vdd vdd cmp_buf sky130_fd_sc_hd__buf_2
cw_vg2 vg2 0 30f
cw_v2 v2 0 30f
cw_v1 v1 0 40f

xcarrier v1ref vg2 v2 phase trim0 trim1 trim2 trim3 vdd 0 ib_car carrier
vphase phase_source 0 pulse(0 {vdd} ${half_period} 1n 1n ${high_time} ${period})
xphase phase_source 0 0 vdd vdd phase sky130_fd_sc_hd__buf_2
vtrim0 trim0 0 {vdd*${bit0}}
vtrim1 trim1 0 {vdd*${bit1}}
vtrim2 trim2 0 {vdd*${bit2}}
vtrim3 trim3 0 {vdd*${bit3}}

.control
set num_threads=1
save v(v2) v(vdd) v(vpwr)
tran ${step} ${stop} 0 ${step}
set wr_singlescale
set wr_vecnames
wrdata ${waveform} v(v2) v(vdd) v(vpwr)
.endc
.end
