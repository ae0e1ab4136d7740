.subckt integrator1_core VG1 V1 OUT V1REF HOLD PRESET VDD VSS IB SENSE AMPN

xota V1REF AMPN drive VDD VSS IB ota_p

* preset control
xinvn run PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xinvp run PRESET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter

* While PRESET is high the amplifier follows V1REF and drives VG1 through xsfb, and V1 is
* held at HOLD, so C1 charges to HOLD - V1REF while neither divider carries the R1 and R3 current.
* HOLD is V2, which ota_n then holds at VCM. C1 is charged from that output rather than from the
* VCM divider, which took microseconds to recover from the charge after a VPWR ramp.
xoutn drive run V1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 300 ohm inside the miller loop
xoutp drive PRESET V1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 300 ohm inside the miller loop
xsin VG1 run SENSE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only, normal vt for low leakage
xsbuf drive PRESET SENSE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only
xsfb drive PRESET VG1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1k, carries the R1 and R3 current
xvcmn V1 PRESET HOLD VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges C1 only
xvcmp V1 run HOLD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges C1 only

* integrator
xc1 VG1 V1 sky130_fd_pr__cap_mim_m3_1 w=104.7 l=104.7 $ 22 pF
xr1_1 OUT r1n1 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ R1, forty units
xr1_2 r1n1 r1n2 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_3 r1n2 r1n3 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_4 r1n3 r1n4 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_5 r1n4 r1n5 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_6 r1n5 r1n6 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_7 r1n6 r1n7 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_8 r1n7 r1n8 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_9 r1n8 r1n9 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_10 r1n9 r1n10 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_11 r1n10 r1n11 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_12 r1n11 r1n12 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_13 r1n12 r1n13 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_14 r1n13 r1n14 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_15 r1n14 r1n15 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_16 r1n15 r1n16 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_17 r1n16 r1n17 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_18 r1n17 r1n18 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_19 r1n18 r1n19 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_20 r1n19 r1n20 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_21 r1n20 r1n21 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_22 r1n21 r1n22 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_23 r1n22 r1n23 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_24 r1n23 r1n24 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_25 r1n24 r1n25 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_26 r1n25 r1n26 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_27 r1n26 r1n27 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_28 r1n27 r1n28 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_29 r1n28 r1n29 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_30 r1n29 r1n30 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_31 r1n30 r1n31 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_32 r1n31 r1n32 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_33 r1n32 r1n33 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_34 r1n33 r1n34 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_35 r1n34 r1n35 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_36 r1n35 r1n36 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_37 r1n36 r1n37 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_38 r1n37 r1n38 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_39 r1n38 r1n39 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr1_40 r1n39 VG1 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xr3a_1 VG1 r3a1 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ R3, three parallel strings of 33 units for matching, simulated as one string with m and mult of 3
xr3a_2 r3a1 r3a2 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_3 r3a2 r3a3 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_4 r3a3 r3a4 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_5 r3a4 r3a5 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_6 r3a5 r3a6 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_7 r3a6 r3a7 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_8 r3a7 r3a8 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_9 r3a8 r3a9 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_10 r3a9 r3a10 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_11 r3a10 r3a11 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_12 r3a11 r3a12 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_13 r3a12 r3a13 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_14 r3a13 r3a14 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_15 r3a14 r3a15 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_16 r3a15 r3a16 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_17 r3a16 r3a17 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_18 r3a17 r3a18 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_19 r3a18 r3a19 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_20 r3a19 r3a20 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_21 r3a20 r3a21 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_22 r3a21 r3a22 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_23 r3a22 r3a23 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_24 r3a23 r3a24 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_25 r3a24 r3a25 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_26 r3a25 r3a26 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_27 r3a26 r3a27 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_28 r3a27 r3a28 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_29 r3a28 r3a29 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_30 r3a29 r3a30 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_31 r3a30 r3a31 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_32 r3a31 r3a32 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit
xr3a_33 r3a32 VSS VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 $ unit

.ends integrator1_core

.subckt integrator1 VG1 V1 OUT V1REF HOLD PRESET VDD VSS IB
* the amplifier input is joined here so that bench stab can open the loop
xcore VG1 V1 OUT V1REF HOLD PRESET VDD VSS IB sense sense integrator1_core
.ends integrator1
