.subckt driver_hi IN OUT VPWR VSS

* input buffer
XP1 mid IN VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small load on the latch
XN1 mid IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small load on the latch

* pre-drivers
XP2E gate_edge mid VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast, edge set by xpe
XN2E gate_edge mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast, edge set by xpe
XP2H gate_hold mid VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ releases xph before turn-on
XN2H gate_hold mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, xph comes on after the edge
XP2N gate_on mid VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quick, xnon sets the edge
XN2N gate_on mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drops xnon fast at turn-off

* output stage
XPE OUT gate_edge VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=22 l=0.5 nf=2 ad=3.96 as=7.92 pd=22.72 ps=45.44 $ sets the turn-off edge
XPH OUT gate_hold VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=16 ad=28.8 as=32.4 pd=165.76 ps=186.48 $ holds mp off against the drain edge
XNON OUT gate_on VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sets the slower turn-on edge
.ends
