core: dead time of the extracted power stage switched by the carousel, 10% and 90% duty, load current each way
.param vpwr=3.6 fsel=0
.param fc={400k*(1+fsel)} tc={1/fc}
* four spans of ten cycles: 10% duty with the load current into and out of OUT, then 90% likewise
* the current settles in the first five cycles of a span (L/R = 3 us)
.param cycles=10 ten=2u tspan={cycles*tc}
.param t1={ten+tspan} t2={ten+2*tspan} t3={ten+3*tspan} tend={ten+4*tspan}
.param rload=33
.csparam ten={ten} t1={t1} t2={t2} t3={t3} tend={tend} tc={tc} cycles={cycles}

* solver settings, chosen against reltol 1e-4 on the default solver at each corner and carrier;
* gear at reltol 1e-2 read the least dead time at ss_cold 2.3 ns low, more than a tenth of its margin
.options method=trap reltol=1e-3 klu chgtol=1e-13

* supplies, 0.2 ohm each; the power rail ramps with the core already up, so both shifters start reset
vbat bat 0 pwl(0 0 0.2u 0 1.2u {vpwr})
rbat_vpwr bat vpwr_pin 0.2
rbat_pvdd bat pvdd_rail 0.2
cpvdd pvdd_rail 0 1u
vi_pvdd pvdd_rail pvdd_pin 0
vi_pgnd pgnd_pin pgnd_return 0
rpgnd pgnd_return 0 0.2
vcore core 0 {vdd}
rcore core vdd_pin 0.2

* control: reset released, then enabled
vrstn rstn_src 0 pwl(0 0 1.5u 0 1.501u {vdd})
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
vfsel fsel_src 0 {vdd*fsel}

* comparator square wave: a 10% pulse train through a kit xor whose other input inverts it for 90%
vpulse pulse_src 0 pulse(0 {vdd} {ten+0.3*tc} 2n 2n {0.1*tc-2n} {tc})
vinvert invert_src 0 pwl(0 0 {t2-0.5*tc} 0 {t2-0.5*tc+2n} {vdd})
xinvert pulse_src invert_src 0 0 vdd_pin vdd_pin cmp_raw sky130_fd_sc_hd__xor2_1
rcmp cmp_raw cmp_in 1k
xbcin cmp_in 0 0 vdd_pin vdd_pin cmp sky130_fd_sc_hd__buf_2

* load: the receiver filter into a held return, above and below the output mean in turn
lfilt out_pin lx 100u
rfilt lx filt 0.3
rret filt ret {rload}
vret ret 0 pwl(0 0 0.2u 0 1.2u {0.5*vpwr} {t1} {0.5*vpwr} {t1+0.2u} {-0.3*vpwr}
+ {t2} {-0.3*vpwr} {t2+0.2u} {1.3*vpwr} {t3} {1.3*vpwr} {t3+0.2u} {0.5*vpwr})

* carousel in d_cosim, kit buffers on its ports as in the whole-channel harness
.model carousel_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/carousel_cosim.vvp"] delay=10n
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
xbcmp cmp 0 0 vdd_pin vdd_pin cmp_buf sky130_fd_sc_hd__buf_2
xbrdh rdy_hi 0 0 vdd_pin vdd_pin rdy_hi_buf sky130_fd_sc_hd__buf_2
xbrdl rdy_lo 0 0 vdd_pin vdd_pin rdy_lo_buf sky130_fd_sc_hd__buf_2
ain [rdy_lo_buf rdy_hi_buf cmp_buf fsel_src en_src rstn_src] [d_rdy_lo d_rdy_hi d_cmp d_fsel d_en d_rstn] to_logic
alogic [d_rdy_lo d_rdy_hi d_cmp d_fsel d_en d_rstn] [d_preset d_range d_phase d_rst_lo d_set_lo d_rst_hi d_set_hi] carousel_logic
aout [d_rst_lo d_set_lo d_rst_hi d_set_hi] [l_rst_lo l_set_lo l_rst_hi l_set_hi] from_logic
xbrl l_rst_lo 0 0 vdd_pin vdd_pin rst_lo sky130_fd_sc_hd__buf_2
xbsl l_set_lo 0 0 vdd_pin vdd_pin set_lo sky130_fd_sc_hd__buf_2
xbrh l_rst_hi 0 0 vdd_pin vdd_pin rst_hi sky130_fd_sc_hd__buf_2
xbsh l_set_hi 0 0 vdd_pin vdd_pin set_hi sky130_fd_sc_hd__buf_2

* the drawn core
xcore set_hi rst_hi set_lo rst_lo rdy_hi rdy_lo out_pin pvdd_pin pgnd_pin vpwr_pin vdd_pin 0 power_stage

.save out_pin pvdd_pin pgnd_pin xcore.gate_p xcore.gate_n i(lfilt) i(vi_pvdd) i(vi_pgnd)

* post prints core.dt_ns twice, the smallest and the largest dead time over every edge of the four spans
.control
set num_threads=1
tran 0.5n $&tend 0 10n
write wave.raw
rusage time
echo "spans $&ten $&t1 $&t2 $&t3 $&tend $&tc $&cycles"
.endc
.end
