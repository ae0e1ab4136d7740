.subckt ready_hi GATE RDY VPWR VDD VSS

* gate-source sense
* the sense pmos sits on vpwr, not pvdd, so its threshold moves with the drop across the pvdd pin
XPS sense GATE VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trips near 1 v of drive
XNB sense VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 10 ua at tt, 6.2 at ss_cold and 14.7 at ff_hot (ps_timing), so the drawn sense wire falls inside the two-clock wait

* down to the core rail
XNT core sense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate takes the vpwr swing
XPL core VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 6 ua, so the drawn core wire rises inside the two-clock wait

* output buffer
XP1 core_b core VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small
XN1 core_b core VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XP2 RDY core_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one buf_2 input
XN2 RDY core_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one buf_2 input
.ends
