.subckt integrator2_core VG2 V2 V1 VCM RANGE PRESET VDD VSS IB AMPN

xota VCM AMPN V2 VDD VSS IB ota_n

* control
xinvpn run PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xinvpp run PRESET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xinvrn rangeb RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xinvrp rangeb RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter

* preset shorts C2
xpren V2 PRESET VG2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 150 ohm at tt, 520 at ss_cold, carries ic while the carrier is held
xprep V2 run VG2 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 150 ohm at tt, 520 at ss_cold, carries ic while the carrier is held

* integrator
xc2 VG2 V2 sky130_fd_pr__cap_mim_m3_1 w=104.7 l=104.7 $ 22 pF
xr2 V1 VG2 VSS sky130_fd_pr__res_high_po w=1 l=417.5 $ 136k, zero at 53 kHz
xr2b r2x VG2 VSS sky130_fd_pr__res_high_po w=1 l=417.5 $ second 136k for 800 kHz
xrngn V1 RANGE r2x VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.4k at tt, 6.3k at ss_cold (4.6% of its r2)
xrngp V1 rangeb r2x VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.4k at tt, 6.3k at ss_cold (4.6% of its r2)

.ends integrator2_core

.subckt integrator2 VG2 V2 V1 VCM RANGE PRESET VDD VSS IB
* the amplifier input is joined here so that bench stab can open the loop
xcore VG2 V2 V1 VCM RANGE PRESET VDD VSS IB VG2 integrator2_core
.ends integrator2
