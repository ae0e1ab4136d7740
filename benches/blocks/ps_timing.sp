power stage timing, drive and clamp bench
.param vpwr=3.6 fsel=0
.csparam vdd={vdd}
.csparam vpwr={vpwr}

* supplies
Vcore core_src 0 pwl(0 {vdd} 14u {vdd} 15u 0 20u 0 30u {vdd} 32u {vdd} 33u 0 57u 0 67u {vdd} 69u {vdd} 70u 0 82u 0 92u {vdd})
Rcore core_src core_feed 0.2
Vm_vdd core_feed vdd_pin 0
Vbat bat 0 pwl(0 {vpwr} 33u {vpwr} 43u 0 45u 0 55u {vpwr} 70u {vpwr} 80u 0 94u 0 104u {vpwr})
Rvpwr bat vpwr_feed 0.2
Vm_vpwr vpwr_feed vpwr_pin 0
Rpvdd bat pvdd_feed 0.2
Cpvdd pvdd_feed 0 1u
Vm_pvdd pvdd_feed pvdd_pin 0
Vm_pgnd pgnd_pin pgnd_feed 0
Rpgnd pgnd_feed 0 0.2

* logic inputs
* light cycles to 6 us, loaded edges at 7 and 9 us, vdd lost at 14 us, supply ramps from 32 us
Vset_hi in_set_hi 0 pwl(0 0 1.164u 0 1.165u {vdd} 2.375u {vdd} 2.376u 0 3.664u 0 3.665u {vdd} 4.875u {vdd} 4.876u 0 7.039u 0 7.04u {vdd} 9u {vdd} 9.001u 0 13.039u 0 13.04u {vdd} 15u {vdd} 15.001u 0)
Vrst_hi in_rst_hi 0 pwl(0 {vdd} 1.164u {vdd} 1.165u 0 2.375u 0 2.376u {vdd} 3.664u {vdd} 3.665u 0 4.875u 0 4.876u {vdd} 7.039u {vdd} 7.04u 0 9u 0 9.001u {vdd} 13.039u {vdd} 13.04u 0 31u 0 31.001u {vdd} 32u {vdd} 32.001u 0)
Vset_lo in_set_lo 0 pwl(0 0 0.5u 0 0.501u {vdd} 1.125u {vdd} 1.126u 0 2.414u 0 2.415u {vdd} 3.625u {vdd} 3.626u 0 4.914u 0 4.915u {vdd} 7u {vdd} 7.001u 0 9.039u 0 9.04u {vdd} 13u {vdd} 13.001u 0)
Vrst_lo in_rst_lo 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 1.125u 0 1.126u {vdd} 2.414u {vdd} 2.415u 0 3.625u 0 3.626u {vdd} 4.914u {vdd} 4.915u 0 7u 0 7.001u {vdd} 9.039u {vdd} 9.04u 0 13u 0 13.001u {vdd} 15u {vdd} 15.001u 0 31u 0 31.001u {vdd} 32u {vdd} 32.001u 0)
Xb_set_hi in_set_hi 0 0 core_feed core_feed set_hi sky130_fd_sc_hd__buf_2
Xb_rst_hi in_rst_hi 0 0 core_feed core_feed rst_hi sky130_fd_sc_hd__buf_2
Xb_set_lo in_set_lo 0 0 core_feed core_feed set_lo sky130_fd_sc_hd__buf_2
Xb_rst_lo in_rst_lo 0 0 core_feed core_feed rst_lo sky130_fd_sc_hd__buf_2

* device under test and ready loads
Xpower set_hi rst_hi set_lo rst_lo rdy_hi rdy_lo sw pvdd_pin pgnd_pin vpwr_pin vdd_pin 0 power_stage
Xl_rdy_hi rdy_hi 0 0 core_feed core_feed rdy_hi_load sky130_fd_sc_hd__buf_2
Xl_rdy_lo rdy_lo 0 0 core_feed core_feed rdy_lo_load sky130_fd_sc_hd__buf_2

* replicas for two figures of the cells' comments: mp's gate hold string across the rail, and ready_hi's
* bias device with its drain high, as when the sense pmos is on
Vm_hold_rep hold_rep 0 {vpwr}
Xhold_rep1 hold_rep hold_rep_1 hold_rep sky130_fd_pr__res_high_po w=0.35 l=50
Xhold_rep2 hold_rep_1 hold_rep_2 hold_rep sky130_fd_pr__res_high_po w=0.35 l=50
Xhold_rep3 hold_rep_2 hold_rep_3 hold_rep sky130_fd_pr__res_high_po w=0.35 l=50
Xhold_rep4 hold_rep_3 hold_rep_4 hold_rep sky130_fd_pr__res_high_po w=0.35 l=50
Xhold_rep5 hold_rep_4 0 hold_rep sky130_fd_pr__res_high_po w=0.35 l=50
Vm_bias_rep bias_rep 0 {vpwr}
Xbias_rep bias_rep core_feed 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* receiver filter and the dead-time current
Vm_out sw out 0
Lfilter out filt_l 100u
Rfilter filt_l filt 0.3
Cfilter filt 0 100n
Iload 0 out pwl(0 0 6u 0 6.5u -120m 8u -120m 8.5u 100m 10u 100m 10.5u 0)
* start the filter capacitor at mid-rail so that the inductor current stays near zero
.ic v(filt)={vpwr/2}

.control
save v(set_hi) v(rst_hi) v(set_lo) v(rst_lo) v(rdy_hi) v(rdy_lo) v(sw) v(pvdd_pin) v(pgnd_pin) v(vdd_pin) v(vpwr_pin)
save v(xpower.gate_p) v(xpower.gate_n) v(xpower.q_hi) v(xpower.q_lo) v(xpower.clear)
save i(vm_pvdd) i(vm_pgnd) i(vm_vpwr) i(vm_vdd) i(vm_out) i(vm_hold_rep) i(vm_bias_rep)
tran 0.1n 106u 0 10n
let drive_p = v(pvdd_pin) - v(xpower.gate_p)
let drive_n = v(xpower.gate_n) - v(pgnd_pin)
let half = vdd / 2
let low = 0.1 * vpwr
let high = 0.9 * vpwr

* light load, second cycle
meas tran lo_off_a trig v(rst_lo) val=$&half rise=1 td=3.6u targ v(rdy_lo) val=$&half rise=1 td=3.6u
meas tran hi_on_a trig v(set_hi) val=$&half rise=1 td=3.6u targ v(rdy_hi) val=$&half fall=1 td=3.6u
meas tran hi_off_a trig v(rst_hi) val=$&half rise=1 td=4.8u targ v(rdy_hi) val=$&half rise=1 td=4.8u
meas tran lo_on_a trig v(set_lo) val=$&half rise=1 td=4.8u targ v(rdy_lo) val=$&half fall=1 td=4.8u
meas tran dt_rise_a trig drive_n val=1 fall=1 td=3.6u targ drive_p val=1 rise=1 td=3.6u
meas tran dt_fall_a trig drive_p val=1 fall=1 td=4.8u targ drive_n val=1 rise=1 td=4.8u
meas tran rise_p trig drive_p val=$&low rise=1 td=3.6u targ drive_p val=$&high rise=1 td=3.6u
meas tran fall_p trig drive_p val=$&high fall=1 td=4.8u targ drive_p val=$&low fall=1 td=4.8u
meas tran rise_n trig drive_n val=$&low rise=1 td=4.8u targ drive_n val=$&high rise=1 td=4.8u
meas tran fall_n trig drive_n val=$&high fall=1 td=3.6u targ drive_n val=$&low fall=1 td=3.6u

* load current through the dead time, rising edge at 7 us and falling edge at 9 us
meas tran lo_off_b trig v(rst_lo) val=$&half rise=1 td=6.9u targ v(rdy_lo) val=$&half rise=1 td=6.9u
meas tran hi_on_b trig v(set_hi) val=$&half rise=1 td=6.9u targ v(rdy_hi) val=$&half fall=1 td=6.9u
meas tran hi_off_b trig v(rst_hi) val=$&half rise=1 td=8.9u targ v(rdy_hi) val=$&half rise=1 td=8.9u
meas tran lo_on_b trig v(set_lo) val=$&half rise=1 td=8.9u targ v(rdy_lo) val=$&half fall=1 td=8.9u
meas tran dt_rise_b trig drive_n val=1 fall=1 td=6.9u targ drive_p val=1 rise=1 td=6.9u
meas tran dt_fall_b trig drive_p val=1 fall=1 td=8.9u targ drive_n val=1 rise=1 td=8.9u
meas tran rise_p_b trig drive_p val=$&low rise=1 td=6.9u targ drive_p val=$&high rise=1 td=6.9u
meas tran fall_p_b trig drive_p val=$&high fall=1 td=8.9u targ drive_p val=$&low fall=1 td=8.9u
meas tran rise_n_b trig drive_n val=$&low rise=1 td=8.9u targ drive_n val=$&high rise=1 td=8.9u
meas tran fall_n_b trig drive_n val=$&high fall=1 td=6.9u targ drive_n val=$&low fall=1 td=6.9u
meas tran hold_n max drive_n from=7.03u to=7.5u
meas tran hold_p max drive_p from=9.03u to=9.5u
meas tran i_rise find i(vm_out) at=7.02u
meas tran i_fall find i(vm_out) at=9.02u

* on-resistance with the load current flowing
meas tran ip_on find i(vm_pvdd) at=7.8u
meas tran vs_p find v(pvdd_pin) at=7.8u
meas tran vd_p find v(sw) at=7.8u
meas tran in_on find i(vm_pgnd) at=9.8u
meas tran vd_n find v(sw) at=9.8u
meas tran vs_n find v(pgnd_pin) at=9.8u

* idle supply currents, low side on and high side on
meas tran iq_vpwr_lo avg i(vm_vpwr) from=5.4u to=5.9u
meas tran iq_vdd_lo avg i(vm_vdd) from=5.4u to=5.9u
meas tran iq_vpwr_hi avg i(vm_vpwr) from=7.4u to=7.9u
meas tran iq_vdd_hi avg i(vm_vdd) from=7.4u to=7.9u

* the replicas, with the core supply up
meas tran i_hold_rep find i(vm_hold_rep) at=5u
meas tran i_bias_rep find i(vm_bias_rep) at=5u

* core supply lost with mp on, then both orders of supply ramp
meas tran off_p_a max drive_p from=15u to=31u
meas tran off_n_a max drive_n from=15u to=31u
meas tran off_p_b max drive_p from=32u to=106u
meas tran off_n_b max drive_n from=32u to=106u
meas tran latch_hi_a find v(xpower.q_hi) at=30.9u
meas tran latch_lo_a find v(xpower.q_lo) at=30.9u
meas tran latch_hi_b find v(xpower.q_hi) at=105.9u
meas tran latch_lo_b find v(xpower.q_lo) at=105.9u

* through-current while both drives exceed 0.5 v
let both = (drive_p gt 0.5) and (drive_n gt 0.5)
let ipv = i(vm_pvdd)
let ipg = i(vm_pgnd)
let ismall = 0.5 * (ipv + ipg - abs(ipv - ipg))
let ithrough = vecmax(both * ismall)

* a measure that misses its event leaves its name undefined, so the let that uses it fails and voids the run
let x = 1e9 * max(hi_off_a, hi_off_b)
echo "t_hi_off_ns = $&x"
let x = 1e9 * max(hi_on_a, hi_on_b)
echo "t_hi_on_ns = $&x"
let x = 1e9 * max(lo_off_a, lo_off_b)
echo "t_lo_off_ns = $&x"
let x = 1e9 * max(lo_on_a, lo_on_b)
echo "t_lo_on_ns = $&x"
* the handshake waits two clocks for each of these
let x = 1e9 * max(max(max(hi_off_a, hi_off_b), max(hi_on_a, hi_on_b)), max(max(lo_off_a, lo_off_b), max(lo_on_a, lo_on_b)))
echo "ready_ns = $&x"
let x = 1e9 * dt_rise_a
echo "dt_rise_ns = $&x"
let x = 1e9 * dt_fall_a
echo "dt_fall_ns = $&x"
let x = 1e9 * dt_rise_b
echo "dt_rise_load_ns = $&x"
let x = 1e9 * dt_fall_b
echo "dt_fall_load_ns = $&x"
let x = 1e9 * rise_p
echo "rise_p_ns = $&x"
let x = 1e9 * fall_p
echo "fall_p_ns = $&x"
let x = 1e9 * rise_n
echo "rise_n_ns = $&x"
let x = 1e9 * fall_n
echo "fall_n_ns = $&x"
let x = 1e9 * rise_p_b
echo "rise_p_load_ns = $&x"
let x = 1e9 * fall_p_b
echo "fall_p_load_ns = $&x"
let x = 1e9 * rise_n_b
echo "rise_n_load_ns = $&x"
let x = 1e9 * fall_n_b
echo "fall_n_load_ns = $&x"
let x = (vs_p - vd_p) / ip_on
echo "ron_p_ohm = $&x"
let x = (vd_n - vs_n) / in_on
echo "ron_n_ohm = $&x"
let x = 1e3 * i_rise
echo "i_dead_rise_ma = $&x"
let x = -1e3 * i_fall
echo "i_dead_fall_ma = $&x"
echo "hold_p_v = $&hold_p"
echo "hold_n_v = $&hold_n"
let x = 1e3 * ithrough
echo "ithrough_ma = $&x"
let x = 1e6 * max(iq_vpwr_lo, iq_vpwr_hi)
echo "iq_vpwr_ua = $&x"
let x = 1e6 * max(iq_vdd_lo, iq_vdd_hi)
echo "iq_vdd_ua = $&x"
let x = max(max(off_p_a, off_n_a), max(off_p_b, off_n_b))
echo "off_drive_v = $&x"
let x = max(latch_hi_a, latch_hi_b)
echo "latch_hi_v = $&x"
let x = max(latch_lo_a, latch_lo_b)
echo "latch_lo_v = $&x"
let x = -1e-3 * vpwr / i_hold_rep
echo "hold_string_kohm = $&x"
let x = -1e6 * i_bias_rep
echo "sense_bias_ua = $&x"
.endc
.end
