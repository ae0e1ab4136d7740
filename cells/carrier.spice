.subckt carrier V1REF VG2 V2 PHASE TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS IB

* bias
xmib IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; lvt keeps ib high for the bias cascode
xmtailb nref IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 ua into the nmos reference
xmnref nref nref VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; nmos reference
xmtail tail nref VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 1 ua tail

* v1ref across rc
* mirrors whose ratio sets ic are built from one unit size, because the kit scales its
* corner shift of vth with an instance's width. a group of units is one instance with
* m for its current and mult for its mismatch, which the kit divides by sqrt(mult)
* the input pair is native, so its tail keeps room at v1ref = 0.32 v and gn can reach a
* follower vgs above 0.6 v
xmin_ref mirror V1REF tail VSS sky130_fd_pr__nfet_05v0_nvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmin_rc gn rc tail VSS sky130_fd_pr__nfet_05v0_nvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmload mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long for gain
xmload_out gn mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the load diode
xcgn gn VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; dominant pole for phase margin
xmfollow pref gn rc VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; low vgs keeps gn in the ota range
xrc1 rc rc1 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; rc is 2 units plus 1 unit parallel 3
xrc2 rc1 rc2 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrc3 rc2 VSS VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrc4 rc2 rc4 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrc5 rc4 rc5 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrc6 rc5 VSS VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xmpref pref pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=55 m=55 ; 55 units put both ends of the r and c spread inside the trim range

* trim dac
xmfix dacsum pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=21 m=21 ; 21 fixed units, 29 at code 8
xmdac0 dac0 pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lsb, 3.4 % of code 8
xmdac1 dac1 pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 ; bit 1, 2 units
xmdac2 dac2 pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4 ; bit 2, 4 units
xmdac3 dac3 pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8 ; bit 3, 8 units
xminv0_p trim0_b TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
xminv0_n trim0_b TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
xminv1_p trim1_b TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
xminv1_n trim1_b TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
xminv2_p trim2_b TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
xminv2_n trim2_b TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
xminv3_p trim3_b TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
xminv3_n trim3_b TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
xmsw0 dacsum trim0_b dac0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt passes dacsum, long l stops hot leakage
xmsw1 dacsum trim1_b dac1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt passes dacsum, long l stops hot leakage
xmsw2 dacsum trim2_b dac2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt passes dacsum, long l stops hot leakage
xmsw3 dacsum trim3_b dac3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt passes dacsum, long l stops hot leakage

* up and down sources
xmndac dacsum dacsum VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2 ; two units carry ic/2, high vgs matches dac vds
xmdown sink dacsum VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4 ; four units sink ic
xmfeed pmir dacsum VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one unit feeds ic/4 up
xmpmir pmir pmir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one unit at ic/4
xmup source pmir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4 ; four units source ic

* complementary sources into v2
* an edge reverses ic at vg2 faster than ota_n can follow through c2, which stepped v2 by 90 to
* 190 mv. this pair injects the opposite current into v2, so ota_n's output current stays constant.
xmupf fsource pmir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4 ; four units source ic into v2
xmdownf fsink dacsum VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4 ; four units sink ic from v2

* steering
* both sources run all the time and the one not feeding vg2 is dumped to a rail,
* so an edge only moves current and starts nothing
xmphase_p phase_b PHASE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
xmphase_n phase_b PHASE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
xmup_on VG2 phase_b source VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small to keep injection low
xmup_off VSS PHASE source VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; dumps ic while sinking
xmdown_on VG2 phase_b sink VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small to keep injection low
xmdown_off VDD PHASE sink VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; draws ic from vdd while sourcing
xmupf_on V2 PHASE fsource VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sources into v2 while vg2 sinks
xmupf_off VSS phase_b fsource VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; dumps ic while vg2 sources
xmdownf_on V2 PHASE fsink VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sinks from v2 while vg2 sources
xmdownf_off VDD phase_b fsink VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; draws ic from vdd while vg2 sinks

.ends carrier
