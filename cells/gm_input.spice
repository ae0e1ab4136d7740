.subckt gm_input_core INP INN FBP FBN APP APN IOUT VDD VSS IB FOLDAMP FOLDGATE SINKAMP SINKGATE

* bias
xref IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA reference diode, low vt for headroom
xpb vci IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feeds the nmos reference
xnb nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ nmos unit, 2 uA, large and normal vt for matching
xri_1 vci rin1 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ sink cascode gate 0.3 V above nb
xri_2 rin1 rin2 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xri_3 rin2 rin3 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xri_4 rin3 rin4 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xri_5 rin4 rin5 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xri_6 rin5 nb VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xpl vcn IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA for the low-voltage cascode gate
xnl nl nl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same density as the sink cascodes
xrn_1 vcn rnn1 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ sink bottoms get 0.15 V
xrn_2 rnn1 rnn2 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrn_3 rnn2 rnn3 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrn_4 rnn3 rnn4 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrn_5 rnn4 rnn5 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrn_6 rnn5 rnn6 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrn_7 rnn6 rnn7 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrn_8 rnn7 nl VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xpd pref pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 1 uA, density of the replica cascode
xrp_1 pref rpn1 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ pmos units run at 0.22 V vds
xrp_2 rpn1 rpn2 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrp_3 rpn2 rpn3 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrp_4 rpn3 rpn4 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrp_5 rpn4 rpn5 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrp_6 rpn5 rpn6 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrp_7 rpn6 rpn7 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrp_8 rpn7 rpn8 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrp_9 rpn8 rpn9 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrp_10 rpn9 rpn10 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrp_11 rpn10 rpn11 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrp_12 rpn11 vcp VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrq_1 vcp rqn1 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ second output cascode 0.15 V lower
xrq_2 rqn1 rqn2 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrq_3 rqn2 rqn3 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrq_4 rqn3 rqn4 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrq_5 rqn4 rqn5 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrq_6 rqn5 vcq VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xpcs vcq nb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA through the chain

* positive side
xtailp tp nb VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 uA tail
xfbp dq FBP tp VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ low vt for the 0.55 V low end, area for matching
xinp xp INP tp VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ low vt for the 0.55 V low end, area for matching
xrl_a VDD lp VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ half unit, two in parallel, with a load string drops as the folding node
xrl_b VDD lp VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ half unit, two in parallel
xrld_1 lp rld1 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ own string for each load degenerates it
xrld_2 rld1 rld2 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrld_3 rld2 rld3 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrld_4 rld3 rld4 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrld_5 rld4 rld5 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrld_6 rld5 rld6 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrld_7 rld6 rld7 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrld_8 rld7 lpd VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrlo_1 lp rlo1 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrlo_2 rlo1 rlo2 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrlo_3 rlo2 rlo3 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrlo_4 rlo3 rlo4 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrlo_5 rlo4 rlo5 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrlo_6 rlo5 rlo6 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrlo_7 rlo6 rlo7 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xrlo_8 rlo7 lpo VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xldp dq dp lpd VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short load keeps xinp out of triode
xlop xp dp lpo VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short load keeps xinp out of triode
* xmp's gate sits a native follower's vgs below xp, so xinp keeps 0.15 v of vds at full
* scale with vpwr at 5.5 v and vdd at 1.62 v. the diode has the same shift, which keeps
* both loads at one vds
xshd VDD dq dp VSS sky130_fd_pr__nfet_05v0_nvt w=40 l=0.9 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ level shift in the diode
xshdb dp nb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA
xsho VDD xp gp VSS sky130_fd_pr__nfet_05v0_nvt w=40 l=0.9 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ level shift to the follower gate
xshob gp nb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA
xmp APP gp fold VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four load fingers, sources from the folding node
xsp zp nb VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 mult=2 m=2 $ 4 uA sink, two units
xscp APP vci zp VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ cascode, 0.1% gm error needs 250M, fingers as xprc0
xcmp APP cp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF miller, about 2 MHz loop
xrzp cp xp VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ 25k zero, one unit, pays for the level shift's pole

* negative side
xtailn tn nb VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 uA tail
xfbn dn FBN tn VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ low vt for the 0.55 V low end, area for matching
xinn xn INN tn VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ low vt for the 0.55 V low end, area for matching
xldn dn dn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load
xlon xn dn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load
xmn APN xn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ four load fingers, so xn sits at dn
xsn zn nb VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 mult=2 m=2 $ 4 uA sink, two units
xscn APN vci zn VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ cascode, 0.1% gm error needs 250M, fingers as xprc0
xcmn APN cn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF miller, about 2 MHz loop
xrzn cn xn VSS sky130_fd_pr__res_high_po w=1 l=50 $ 17k zero keeps 60 degrees with the larger input pair

* folding source
* every unit compared with a replica is held at the replica's vds, because 10 mv of
* difference moves the output offset by several na
xprc0 pg vci prz VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ holds the replica units at the follower sink drain voltage
xprs prz nb VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 mult=2 m=2 $ two nmos units into two pmos units, which halves the share of each
xprc pg vcp pgs VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 mult=2 m=2 $ replica cascode, one per unit
xprb pgs pg VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=16 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.7 mult=2 m=2 $ pmos unit
xif fold pg VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=16 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.7 mult=4 m=4 $ 8 uA folding source, four units, regular vt and long for matching
xfo fq FOLDGATE fold VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ boosted cascode, weak inversion
xfq IOUT vcq fq VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ second cascode for output resistance

* folding node booster
xft ft nb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA tail
xf1 f1 pgs ft VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ normal vt leaves room under fgate
xf2 FOLDAMP fold ft VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ normal vt leaves room under fgate
xfl1 f1 f1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long load sits near the fgate level
xfl2 FOLDAMP f1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long load sits near the fgate level
xcf FOLDAMP VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ beside the xfo gate, sets the loop below the folding node pole

* output sink
xpr1 pr1 pg VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=16 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.7 $ pmos unit feeds the nmos replica
xprq1 mg vcp pr1 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ replica cascode
xpr2 pr2 pg VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=16 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.7 $ pmos unit feeds the nmos replica
xprq2 mg vcp pr2 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ replica cascode
xmgc mg vcn mgs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 $ replica cascode
xmgb mgs mg VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=10 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 mult=2 m=2 $ replica unit, normal vt for matching
xmob mos mg VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=10 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 mult=2 m=2 $ 4 uA sink, two units, wide for weak inversion at 0.15 V
xmoc IOUT SINKGATE mos VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 $ boosted cascode, low vt for 0.32 V

* start-up of the unit gates
* pg and mg each carry about 100 pF and 40 pF of unit gates, which the replica currents took
* 12 us to slew after vdd rose at ss_cold. each node gets a pull that holds while a detector
* copy of its units carries less than a quarter of their current, and lets go about 70 mV short
* of the operating point, so it never acts in operation
xsdet kp pg VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ twice the unit's w/l, 4 uA at the operating pg
xsdn kp nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the reference's w/l, 0.5 uA
xsip ks kp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xsin ks kp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xspull pg ks VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 100 uA while pg starves the units
xsdet2 km mg VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the sink unit's w/l, 4 uA at the operating mg
xsup km IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA from the external reference, alive before pg
xsip2 kmn km VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xsin2 kmn km VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xspull2 mg kmn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 100 uA while mg starves the sinks

* sink booster
xbt bt IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA tail
xb1 b1 mgs bt VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ normal vt leaves room under boost
xb2 SINKAMP mos bt VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ normal vt leaves room under boost
xbl1 b1 b1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long load sits near the boost level
xbl2 SINKAMP b1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long load sits near the boost level
xcs SINKAMP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ beside the xmoc gates, sets the loop below the sink node pole

* degeneration
xre_1 APP ren1 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ R_E, ten units
xre_2 ren1 ren2 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xre_3 ren2 ren3 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xre_4 ren3 ren4 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xre_5 ren4 ren5 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xre_6 ren5 ren6 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xre_7 ren6 ren7 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xre_8 ren7 ren8 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xre_9 ren8 ren9 VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit
xre_10 ren9 APN VSS sky130_fd_pr__res_high_po w=1 l=75.8 $ unit

.ends gm_input_core

.subckt gm_input INP INN IOUT VDD VSS IB
* the follower and booster loops are closed here so that bench stab can open them
xcore INP INN APP APN APP APN IOUT VDD VSS IB fgate fgate boost boost gm_input_core
.ends gm_input
