.subckt power_stage SET_HI RST_HI SET_LO RST_LO RDY_HI RDY_LO OUT PVDD PGND VPWR VDD VSS

* output devices
* one instance each, fingers as drawn, so that benches can read the channel currents of xmp and xmn
XMP OUT gate_p PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=1.8 as=2.025 pd=10.36 ps=11.655 mult=320 m=320 $ 3.2 mm in 10 um fingers, ron 2.35 ohm at 3 v
XMN OUT gate_n PGND VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.16 as=2.16 pd=12.432 ps=12.432 mult=100 m=100 $ 1 mm in 10 um fingers, ron 2.3 ohm at 3 v

* level shifters
XSHIFT_HI SET_HI RST_HI clear q_hi qb_hi VPWR VSS level_shifter
XSHIFT_LO SET_LO RST_LO clear q_lo qb_lo VPWR VSS level_shifter

* gate drivers
XDRIVE_HI q_hi gate_p VPWR VSS driver_hi
XDRIVE_LO q_lo gate_n VPWR VSS driver_lo

* ready sensors
XREADY_HI gate_p RDY_HI VPWR VDD VSS ready_hi
XREADY_LO gate_n RDY_LO VDD VSS ready_lo

* core supply monitor
XMON_P absent VSS VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, about 2 ua
XMON_N absent VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trips near 1 v of vdd
XMON_C absent VPWR sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ clamp on while vpwr rises
XMON_P1 present absent VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small
XMON_N1 present absent VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMON_P2 clear present VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both latch clears
XMON_N2 clear present VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives both latch clears

* gate clamps
XHOLD_P gate_p present VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ backs up the driver without vdd
XHOLD_N gate_n clear VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ backs up the driver without vdd

* mp's gate to its source below the driver's range
* no transistor conducts below about 1 v of vpwr, so a resistor holds the gate there in either supply order.
* 254 kohm in five units sets the lag on a 10 us ramp near 0.1 v and draws pvdd / 254 kohm while mp is on:
* 14 ua at tt, 11 ua at ss_cold and 24 ua at ff_hot, where the string is 273 and 231 kohm (block bench ps_timing).
XHOLD_R1 gate_p hold1 PVDD sky130_fd_pr__res_high_po w=0.35 l=50 $ first of five, in mp's well
XHOLD_R2 hold1 hold2 PVDD sky130_fd_pr__res_high_po w=0.35 l=50 $ unit
XHOLD_R3 hold2 hold3 PVDD sky130_fd_pr__res_high_po w=0.35 l=50 $ unit
XHOLD_R4 hold3 hold4 PVDD sky130_fd_pr__res_high_po w=0.35 l=50 $ unit
XHOLD_R5 hold4 PVDD PVDD sky130_fd_pr__res_high_po w=0.35 l=50 $ last unit, at mp's source
.ends
