.subckt driver_lo IN OUT VPWR VSS

* input buffer
XP0 in_b IN VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the latch
XN0 in_b IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on the latch
XP1 mid in_b VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives three pre-drivers
XN1 mid in_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives three pre-drivers

* pre-drivers
XP2E gate_edge mid VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast, edge set by xne
XN2E gate_edge mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast, edge set by xne
XP2H gate_hold mid VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, xnh comes on after the edge
XN2H gate_hold mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ releases xnh before turn-on
XP2N gate_on mid VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drops xpon fast at turn-off
XN2N gate_on mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quick, xpon sets the edge

* output stage
XNE OUT gate_edge VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets the turn-off edge
XNH OUT gate_hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=7.2 as=10.8 pd=41.44 ps=62.16 $ holds mn off against the drain edge
XPON OUT gate_on VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=6.2 l=0.5 ad=1.798 as=1.798 pd=12.98 ps=12.98 $ sets the slower turn-on edge
.ends
