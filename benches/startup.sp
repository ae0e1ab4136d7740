startup: enable, disable, core supply loss and both orders of supply ramp
.param vpwr=3.6 fsel=0 trim=8
.param fc={400k*(1+fsel)} tc={1/fc}

* each enabled run holds 30 cycles watched for settling and 6 of steady state after them
.param trun={38*tc}

* power rail first, then the core
.param tcore={15u} trst1={27u} ten1={30u}
* disable for five cycles and enable again
.param tdis2={ten1+trun} ten2={tdis2+5*tc}
* full scale, then the core supply collapses with the high side on
.param tfull={ten2+trun} tdrop={tfull+8*tc}
.param tback={tdrop+12u} trst3={tback+15u} ten3={trst3+3u}
* everything down, then the core first
.param tdown={ten3+trun} tup={tdown+15u} tpwr={tup+12u} trst4={tpwr+12u} ten4={trst4+3u}
.param tend={ten4+trun}
.csparam ten1={ten1} ten2={ten2} ten3={ten3} ten4={ten4} tdis2={tdis2} tdrop={tdrop} tdown={tdown} tend={tend}

* the DC block and the damper charge with the first rail ramp and then hold their charge, as
* they do over microseconds, while the supplies fall and rise again
vbat bat 0 pwl(0 0 10u {vpwr} {tdown} {vpwr} {tdown+5u} 0 {tpwr} 0 {tpwr+10u} {vpwr} 1 {vpwr})
vdcb dcb 0 pwl(0 0 10u {vpwr/2} 1 {vpwr/2})
vdret dret 0 pwl(0 0 10u {vpwr/2} 1 {vpwr/2})
vcore core 0 pwl(0 0 {tcore} 0 {tcore+10u} {vdd} {tdrop} {vdd} {tdrop+2u} 0 {tback} 0 {tback+10u} {vdd}
+ {tdown} {vdd} {tdown+5u} 0 {tup} 0 {tup+10u} {vdd} 1 {vdd})
vrstn rstn_src 0 pwl(0 0 {trst1} 0 {trst1+1n} {vdd} {tdrop} {vdd} {tdrop+1n} 0 {trst3} 0 {trst3+1n} {vdd}
+ {tdown} {vdd} {tdown+1n} 0 {trst4} 0 {trst4+1n} {vdd} 1 {vdd})
ven en_src 0 pwl(0 0 {ten1} 0 {ten1+1n} {vdd} {tdis2} {vdd} {tdis2+1n} 0 {ten2} 0 {ten2+1n} {vdd}
+ {tdrop} {vdd} {tdrop+1n} 0 {ten3} 0 {ten3+1n} {vdd} {tdown} {vdd} {tdown+1n} 0 {ten4} 0 {ten4+1n} {vdd} 1 {vdd})
vfsel fsel_src 0 {vdd*fsel}

* zero input, except +0.1 vpwr (90% duty) before the core supply is lost
vinp inp_src 0 pwl(0 0.9 {tfull} 0.9 {tfull+1u} {0.9+0.05*vpwr} {tback} {0.9+0.05*vpwr} {tback+1u} 0.9 1 0.9)
vinn inn_src 0 pwl(0 0.9 {tfull} 0.9 {tfull+1u} {0.9-0.05*vpwr} {tback} {0.9-0.05*vpwr} {tback+1u} 0.9 1 0.9)

* both start with no charge and their returns at 0 V
.ic v(rcvl)=0 v(damp)=0

.include $ROOT/benches/channel.inc

* gear, at reltol 1e-2 or 3e-3, read the largest gate drive while disabled 0.034 V
* below reltol 1e-4 at ff_hot, more than a tenth of its margin
.options method=trap reltol=1e-3 klu chgtol=1e-13

.save out_pin phase filt rcvl xdut.v1 xdut.xpower.gate_p xdut.xpower.gate_n pvdd_pin pgnd_pin
+ i(vr1rep) c1rep i(vc1rep)
+ @m.xdut.xpower.xmp.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpower.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
set num_threads=1
tran 0.5n $&tend 0 10n
rusage time
write wave.raw
echo "enable first $&ten1"
echo "enable again $&ten2"
echo "enable after_core_loss $&ten3"
echo "enable core_first $&ten4"
echo "disabled ramp 0 $&ten1"
echo "disabled toggle $&tdis2 $&ten2"
echo "disabled core_loss $&tdrop $&ten3"
echo "disabled down $&tdown $&ten4"
.endc
.end
