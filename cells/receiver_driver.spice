.subckt receiver_driver INP INN OUT VDD VSS VPWR PVDD PGND IBIAS TRIM0 TRIM1 TRIM2 TRIM3
+ CMP RDY_HI RDY_LO SET_HI RST_HI SET_LO RST_LO PHASE RANGE PRESET

* references and bias currents
xbias IBIAS VDD VSS VPWR vcm v1ref ib_gm ib_ota1 ib_ota2 ib_cmp ib_car bias

* loop filter
xgm INP INN vg1 VDD VSS ib_gm gm_input
xint1 vg1 v1 OUT v1ref v2 PRESET VDD VSS ib_ota1 integrator1
xint2 vg2 v2 v1 vcm RANGE PRESET VDD VSS ib_ota2 integrator2
xcarrier v1ref vg2 v2 PHASE TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS ib_car carrier
xcmp v1 v2 CMP VDD VSS ib_cmp comparator

* half-bridge
xpower SET_HI RST_HI SET_LO RST_LO RDY_HI RDY_LO OUT PVDD PGND VPWR VDD VSS power_stage

* estimated wire loads of the undrawn blocks
cw_vg1 vg1 VSS 30f
cw_vg2 vg2 VSS 30f
cw_v1 v1 VSS 40f
cw_v2 v2 VSS 30f
cw_v1ref v1ref VSS 40f
cw_vcm vcm VSS 40f
cw_cmp CMP VSS 10f
.ends receiver_driver
