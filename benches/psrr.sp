psrr: output against half the power rail before and after a 300 mV rail step
.param vpwr=3.6 fsel=0 trim=8
.param fc={400k*(1+fsel)} tc={1/fc}
.param vstep={vpwr < 4.25 ? 0.3 : -0.3}
.param ten=2u tstart=40u tsettle=25u
* the output offset settles to 0.05 mV about 40 us after enable at ss_cold. windows of ten cycles read
* within 5 uV of twenty, because the R1 C1 correction makes each mean exact by charge balance
.param wa={ten+tstart} tstep={wa+11*tc}
.param wb={tstep+tsettle} tend={wb+11.2*tc}
.csparam wa={wa} wb={wb} tend={tend} vstep={vstep}

* rail step toward the middle of its range, the DC block and the damper kept at the new mean
vbat bat 0 pwl(0 {vpwr} {tstep} {vpwr} {tstep+1u} {vpwr+vstep} 1 {vpwr+vstep})
vdcb dcb 0 pwl(0 {vpwr/2} {tstep} {vpwr/2} {tstep+1u} {(vpwr+vstep)/2} 1 {(vpwr+vstep)/2})
vdret dret 0 pwl(0 0 {tstep} 0 {tstep+1u} {vstep/2} 1 {vstep/2})
vcore core 0 {vdd}
vrstn rstn_src 0 pwl(0 0 0.5u 0 0.501u {vdd} 1 {vdd})
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} 1 {vdd})
vfsel fsel_src 0 {vdd*fsel}
vinp inp_src 0 0.9
vinn inn_src 0 0.9

* the DC block and the damper start at the output mean
.ic v(rcvl)={0.5*vpwr} v(damp)={0.5*vpwr}

.include $ROOT/benches/channel.inc

* a 300 mV step must move the output mean by well under 0.3 mV, which gear at reltol 1e-2 cannot resolve;
* here the move scatters by up to 14 uV with the setting, at reltol 1e-3 as at 5e-4, 2.5e-4 and 1e-4
.options method=trap reltol=1e-3 klu chgtol=1e-13

.save out_pin phase vpwr_pin xdut.v1 i(vr1rep) c1rep i(vc1rep)

.control
set num_threads=1
tran 0.5n $&tend 0 10n
rusage time
write wave.raw
echo "window before $&wa 10"
echo "window after $&wb 10"
echo "step rail $&vstep"
.endc
.end
