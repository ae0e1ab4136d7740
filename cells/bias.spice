.subckt bias IBIAS VDD VSS VPWR VCM V1REF IB_GM IB_OTA1 IB_OTA2 IB_CMP IB_CAR

* cascode lift
* the cascode gates sit on ibias, 0.25 v above the mirror gate, so one input
* branch biases both rows and the outputs hold 2 ua down to about 0.3 v
xrlift1 IBIAS lift1 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; 5 units, 0.25 v at 2 ua
xrlift2 lift1 lift2 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrlift3 lift2 lift3 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrlift4 lift3 lift4 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrlift5 lift4 gate VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor

* mirror input
xmcas gate IBIAS tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide, low vgs for headroom
xmin tail gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long for matching

* mirror outputs
xmcas_gm IB_GM IBIAS tail_gm VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of input cascode
xmout_gm tail_gm gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1:1 with input
xmcas_ota1 IB_OTA1 IBIAS tail_ota1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of input cascode
xmout_ota1 tail_ota1 gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1:1 with input
xmcas_ota2 IB_OTA2 IBIAS tail_ota2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of input cascode
xmout_ota2 tail_ota2 gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1:1 with input
xmcas_cmp IB_CMP IBIAS tail_cmp VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of input cascode
xmout_cmp tail_cmp gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1:1 with input
xmcas_car IB_CAR IBIAS tail_car VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of input cascode
xmout_car tail_car gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1:1 with input

* vcm divider
xrvcmhi1 VDD vcmhi1 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; 8 units, 200 kohm a side
xrvcmhi2 vcmhi1 vcmhi2 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrvcmhi3 vcmhi2 vcmhi3 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrvcmhi4 vcmhi3 vcmhi4 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrvcmhi5 vcmhi4 vcmhi5 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrvcmhi6 vcmhi5 vcmhi6 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrvcmhi7 vcmhi6 vcmhi7 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrvcmhi8 vcmhi7 VCM VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrvcmlo1 VCM vcmlo1 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; 8 units, matches upper side
xrvcmlo2 vcmlo1 vcmlo2 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrvcmlo3 vcmlo2 vcmlo3 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrvcmlo4 vcmlo3 vcmlo4 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrvcmlo5 vcmlo4 vcmlo5 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrvcmlo6 vcmlo5 vcmlo6 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrvcmlo7 vcmlo6 vcmlo7 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrvcmlo8 vcmlo7 VSS VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xcvcm VCM VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70 ; 10 pf holds vcm through preset

* v1ref divider
xrrefhi1 VPWR refhi1 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; 91 units, ratio 11/102
xrrefhi2 refhi1 refhi2 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi3 refhi2 refhi3 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi4 refhi3 refhi4 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi5 refhi4 refhi5 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi6 refhi5 refhi6 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi7 refhi6 refhi7 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi8 refhi7 refhi8 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi9 refhi8 refhi9 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi10 refhi9 refhi10 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi11 refhi10 refhi11 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi12 refhi11 refhi12 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi13 refhi12 refhi13 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi14 refhi13 refhi14 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi15 refhi14 refhi15 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi16 refhi15 refhi16 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi17 refhi16 refhi17 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi18 refhi17 refhi18 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi19 refhi18 refhi19 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi20 refhi19 refhi20 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi21 refhi20 refhi21 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi22 refhi21 refhi22 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi23 refhi22 refhi23 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi24 refhi23 refhi24 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi25 refhi24 refhi25 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi26 refhi25 refhi26 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi27 refhi26 refhi27 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi28 refhi27 refhi28 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi29 refhi28 refhi29 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi30 refhi29 refhi30 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi31 refhi30 refhi31 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi32 refhi31 refhi32 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi33 refhi32 refhi33 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi34 refhi33 refhi34 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi35 refhi34 refhi35 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi36 refhi35 refhi36 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi37 refhi36 refhi37 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi38 refhi37 refhi38 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi39 refhi38 refhi39 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi40 refhi39 refhi40 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi41 refhi40 refhi41 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi42 refhi41 refhi42 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi43 refhi42 refhi43 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi44 refhi43 refhi44 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi45 refhi44 refhi45 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi46 refhi45 refhi46 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi47 refhi46 refhi47 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi48 refhi47 refhi48 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi49 refhi48 refhi49 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi50 refhi49 refhi50 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi51 refhi50 refhi51 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi52 refhi51 refhi52 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi53 refhi52 refhi53 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi54 refhi53 refhi54 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi55 refhi54 refhi55 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi56 refhi55 refhi56 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi57 refhi56 refhi57 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi58 refhi57 refhi58 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi59 refhi58 refhi59 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi60 refhi59 refhi60 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi61 refhi60 refhi61 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi62 refhi61 refhi62 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi63 refhi62 refhi63 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi64 refhi63 refhi64 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi65 refhi64 refhi65 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi66 refhi65 refhi66 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi67 refhi66 refhi67 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi68 refhi67 refhi68 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi69 refhi68 refhi69 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi70 refhi69 refhi70 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi71 refhi70 refhi71 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi72 refhi71 refhi72 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi73 refhi72 refhi73 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi74 refhi73 refhi74 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi75 refhi74 refhi75 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi76 refhi75 refhi76 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi77 refhi76 refhi77 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi78 refhi77 refhi78 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi79 refhi78 refhi79 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi80 refhi79 refhi80 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi81 refhi80 refhi81 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi82 refhi81 refhi82 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi83 refhi82 refhi83 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi84 refhi83 refhi84 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi85 refhi84 refhi85 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi86 refhi85 refhi86 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi87 refhi86 refhi87 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi88 refhi87 refhi88 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi89 refhi88 refhi89 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi90 refhi89 refhi90 VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefhi91 refhi90 V1REF VSS sky130_fd_pr__res_high_po w=1 l=75.8 ; unit resistor
xrrefloa1 V1REF refloa1 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; three parallel strings of 33 units, simulated as one string with m and mult of 3 (same unit as r1 and r_e)
xrrefloa2 refloa1 refloa2 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa3 refloa2 refloa3 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa4 refloa3 refloa4 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa5 refloa4 refloa5 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa6 refloa5 refloa6 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa7 refloa6 refloa7 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa8 refloa7 refloa8 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa9 refloa8 refloa9 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa10 refloa9 refloa10 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa11 refloa10 refloa11 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa12 refloa11 refloa12 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa13 refloa12 refloa13 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa14 refloa13 refloa14 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa15 refloa14 refloa15 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa16 refloa15 refloa16 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa17 refloa16 refloa17 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa18 refloa17 refloa18 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa19 refloa18 refloa19 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa20 refloa19 refloa20 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa21 refloa20 refloa21 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa22 refloa21 refloa22 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa23 refloa22 refloa23 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa24 refloa23 refloa24 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa25 refloa24 refloa25 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa26 refloa25 refloa26 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa27 refloa26 refloa27 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa28 refloa27 refloa28 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa29 refloa28 refloa29 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa30 refloa29 refloa30 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa31 refloa30 refloa31 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa32 refloa31 refloa32 VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xrrefloa33 refloa32 VSS VSS sky130_fd_pr__res_high_po w=1 l=75.8 mult=3 m=3 ; unit resistor
xcv1ref V1REF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=33 ; 2 pf against carrier kickback

.ends bias
