comparator delay at 0.2 V/us
.param vpwr=3.6 fsel=0
.csparam vdd={vdd}

vdd vdd 0 {vdd}
ib_low ib_low 0 2u
ib_mid ib_mid 0 2u
ib_high ib_high 0 2u

* one comparator per input common mode, each on its own supply meter
* every input is driven through 8k, the output impedance of either integrator at 20 MHz in bench stab
vm_low vdd vdd_low 0
vinn_low inn_low_src 0 0.5
vinp_low inp_low_src 0 pwl(0 0.45 500n 0.55 1000n 0.45)
rp_low inp_low_src inp_low 8k
rn_low inn_low_src inn_low 8k
xlow inp_low inn_low out_low vdd_low 0 ib_low comparator
xbuf_low out_low 0 0 vdd vdd x_low sky130_fd_sc_hd__buf_2

vm_mid vdd vdd_mid 0
vinn_mid inn_mid_src 0 0.9
vinp_mid inp_mid_src 0 pwl(0 0.85 500n 0.95 1000n 0.85)
rp_mid inp_mid_src inp_mid 8k
rn_mid inn_mid_src inn_mid 8k
xmid inp_mid inn_mid out_mid vdd_mid 0 ib_mid comparator
xbuf_mid out_mid 0 0 vdd vdd x_mid sky130_fd_sc_hd__buf_2

vm_high vdd vdd_high 0
vinn_high inn_high_src 0 1.3
vinp_high inp_high_src 0 pwl(0 1.25 500n 1.35 1000n 1.25)
rp_high inp_high_src inp_high 8k
rn_high inn_high_src inn_high 8k
xhigh inp_high inn_high out_high vdd_high 0 ib_high comparator
xbuf_high out_high 0 0 vdd vdd x_high sky130_fd_sc_hd__buf_2

* trip points at 1 mV/us for offset and hysteresis
ib_slow ib_slow 0 2u
vinn_slow inn_slow_src 0 0.9
vinp_slow inp_slow_src 0 pwl(0 0.89 20u 0.91 40u 0.89)
rp_slow inp_slow_src inp_slow 8k
rn_slow inn_slow_src inn_slow 8k
xslow inp_slow inn_slow out_slow vdd 0 ib_slow comparator
xbuf_slow out_slow 0 0 vdd vdd x_slow sky130_fd_sc_hd__buf_2

.control
tran 0.1n 1000n
let rise_worst = 0
let fall_worst = 0
let current_worst = 0
foreach cm low mid high
  meas tran cross_up when v(inp_$cm)=v(inn_$cm) rise=1
  meas tran out_up when v(out_$cm)={vdd/2} rise=1
  meas tran cross_down when v(inp_$cm)=v(inn_$cm) fall=1
  meas tran out_down when v(out_$cm)={vdd/2} fall=1
  if out_up < cross_up or out_down < cross_down
    echo "error: comparator $cm did not switch"
    quit 1
  end
  let rise = (out_up - cross_up)*1e9
  let fall = (out_down - cross_down)*1e9
  echo "tpd_rise_ns_$cm = $&rise"
  echo "tpd_fall_ns_$cm = $&fall"
  let rise_worst = max(rise_worst, rise)
  let fall_worst = max(fall_worst, fall)
  meas tran supply avg i(vm_$cm) from=0 to=1000n
  let current = supply*1e6
  let current_worst = max(current_worst, current)
end
echo "tpd_rise_ns = $&rise_worst"
echo "tpd_fall_ns = $&fall_worst"
echo "icmp_ua = $&current_worst"

tran 2n 40u
meas tran slow_up when v(out_slow)={vdd/2} rise=1
meas tran slow_down when v(out_slow)={vdd/2} fall=1
meas tran trip_up find v(inp_slow) at=slow_up
meas tran trip_down find v(inp_slow) at=slow_down
let hyst = (trip_up - trip_down)*1e3
let offset = ((trip_up + trip_down)/2 - 0.9)*1e3
echo "hyst_mv = $&hyst"
echo "offset_mv = $&offset"
.endc
.end
