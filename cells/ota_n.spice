.subckt ota_n INP INN OUT VDD VSS IB

* bias
xref IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA reference diode, low vt for headroom
xcopy nb IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy into the nmos reference
xnb nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos reference diode
xtail tail nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 uA tail
xsnk OUT nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two tails of output stage current

* input stage
xin1 d1 INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ low vt keeps the tail alive at 0.7 V in
xin2 d2 INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ low vt keeps the tail alive at 0.7 V in
xld1 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for gain
xld2 d2 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xld1

* output stage
xdrv OUT d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four load units, balances the first stage
xcc d2 cz sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.97 pF sets about 15 MHz
xrz cz OUT VSS sky130_fd_pr__res_high_po w=1 l=40 $ 13k moves the miller zero left

.ends ota_n
