* whole-channel harness: supplies, sources, load, logic and the channel
* the deck drives nodes bat, core, inp_src, inn_src, en_src, rstn_src, fsel_src, dcb and dret

* solver settings, chosen per bench against reltol 1e-4 on the default solver
.options method=gear reltol=1e-2 klu chgtol=1e-13

* supplies and grounds, 0.2 ohm each
rbat_vpwr bat vpwr_pin 0.2
rbat_pvdd bat pvdd_rail 0.2
cpvdd pvdd_rail 0 1u
vi_pvdd pvdd_rail pvdd_pin 0
vi_pgnd pgnd_pin pgnd_ret 0
rpgnd pgnd_ret 0 0.2
rvss vss_pin 0 0.2
vi_vpwr vpwr_pin vpwr_dut 0
rcore core vdd_pin 0.2
vi_vdd vdd_pin vdd_dut 0
iref core ibias_pin 2u

* inputs, 1 kohm a side
rinp inp_src inp_pin 1k
rinn inn_src inn_pin 1k

* load: filter, damper, receiver, DC block
lfilt out_pin lx 100u
rfilt lx filt 0.3
cfilt filt 0 100n
rdamp filt damp 33
cdamp damp dret 470n
rrcv filt rcv 32
lrcv rcv rcvl 1m
cdcb rcvl dcb 47u

* trim pins, static levels from the SoC's registers
vtrim0 trim0_src 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 trim1_src 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2_src 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim3 trim3_src 0 {vdd*floor(trim/8)}
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k

* carousel in d_cosim; vector ports list the most significant bit first
* the logic's output delay equals the largest timestep (10 ns, set by each deck's tran line), so an
* output never truncates a step and the logic never runs ahead of a step that is then rejected
.model carousel_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/carousel_cosim.vvp"] delay=10n
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
xbcmp cmp vss_pin vss_pin vdd_dut vdd_dut cmp_buf sky130_fd_sc_hd__buf_2
xbrdh rdy_hi vss_pin vss_pin vdd_dut vdd_dut rdy_hi_buf sky130_fd_sc_hd__buf_2
xbrdl rdy_lo vss_pin vss_pin vdd_dut vdd_dut rdy_lo_buf sky130_fd_sc_hd__buf_2
ain [rdy_lo_buf rdy_hi_buf cmp_buf fsel_src en_src rstn_src] [d_rdy_lo d_rdy_hi d_cmp d_fsel d_en d_rstn] to_logic
alogic [d_rdy_lo d_rdy_hi d_cmp d_fsel d_en d_rstn] [d_preset d_range d_phase d_rst_lo d_set_lo d_rst_hi d_set_hi] carousel_logic
aout [d_preset d_range d_phase d_rst_lo d_set_lo d_rst_hi d_set_hi] [l_preset l_range l_phase l_rst_lo l_set_lo l_rst_hi l_set_hi] from_logic
xbpre l_preset vss_pin vss_pin vdd_dut vdd_dut preset sky130_fd_sc_hd__buf_2
xbrng l_range vss_pin vss_pin vdd_dut vdd_dut range sky130_fd_sc_hd__buf_2
xbph l_phase vss_pin vss_pin vdd_dut vdd_dut phase sky130_fd_sc_hd__buf_2
xbrl l_rst_lo vss_pin vss_pin vdd_dut vdd_dut rst_lo sky130_fd_sc_hd__buf_2
xbsl l_set_lo vss_pin vss_pin vdd_dut vdd_dut set_lo sky130_fd_sc_hd__buf_2
xbrh l_rst_hi vss_pin vss_pin vdd_dut vdd_dut rst_hi sky130_fd_sc_hd__buf_2
xbsh l_set_hi vss_pin vss_pin vdd_dut vdd_dut set_hi sky130_fd_sc_hd__buf_2

* the channel
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice
.include $ROOT/cells/receiver_driver.spice
xdut inp_pin inn_pin out_pin vdd_dut vss_pin vpwr_dut pvdd_pin pgnd_pin ibias_pin trim0 trim1 trim2 trim3
+ cmp rdy_hi rdy_lo set_hi rst_hi set_lo rst_lo phase range preset receiver_driver

* R1 and C1 of the first integrator again, with the same units, so that the output means are
* corrected with this corner's own time constant
vr1rep r1rep 0 1
xr1rep_1 r1rep r1rep_1 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_2 r1rep_1 r1rep_2 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_3 r1rep_2 r1rep_3 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_4 r1rep_3 r1rep_4 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_5 r1rep_4 r1rep_5 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_6 r1rep_5 r1rep_6 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_7 r1rep_6 r1rep_7 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_8 r1rep_7 r1rep_8 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_9 r1rep_8 r1rep_9 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_10 r1rep_9 r1rep_10 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_11 r1rep_10 r1rep_11 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_12 r1rep_11 r1rep_12 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_13 r1rep_12 r1rep_13 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_14 r1rep_13 r1rep_14 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_15 r1rep_14 r1rep_15 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_16 r1rep_15 r1rep_16 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_17 r1rep_16 r1rep_17 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_18 r1rep_17 r1rep_18 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_19 r1rep_18 r1rep_19 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_20 r1rep_19 r1rep_20 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_21 r1rep_20 r1rep_21 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_22 r1rep_21 r1rep_22 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_23 r1rep_22 r1rep_23 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_24 r1rep_23 r1rep_24 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_25 r1rep_24 r1rep_25 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_26 r1rep_25 r1rep_26 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_27 r1rep_26 r1rep_27 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_28 r1rep_27 r1rep_28 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_29 r1rep_28 r1rep_29 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_30 r1rep_29 r1rep_30 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_31 r1rep_30 r1rep_31 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_32 r1rep_31 r1rep_32 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_33 r1rep_32 r1rep_33 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_34 r1rep_33 r1rep_34 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_35 r1rep_34 r1rep_35 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_36 r1rep_35 r1rep_36 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_37 r1rep_36 r1rep_37 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_38 r1rep_37 r1rep_38 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_39 r1rep_38 r1rep_39 0 sky130_fd_pr__res_high_po w=1 l=75.8
xr1rep_40 r1rep_39 0 0 sky130_fd_pr__res_high_po w=1 l=75.8
vc1rep c1rep 0 pwl(0 0 0.2u 0 2.2u 1 1 1)
xc1rep c1rep 0 sky130_fd_pr__cap_mim_m3_1 w=104.7 l=104.7
