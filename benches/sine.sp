sine: 5 kHz at half scale through the whole channel
.param vpwr=3.6 fsel=0 trim=8
.param ten=2u tsine=17u fsig=5k
.param tend={tsine+1/fsig+0.1u}
.csparam tsine={tsine} tend={tend} fsig={fsig}

vbat bat 0 {vpwr}
vcore core 0 {vdd}
vrstn rstn_src 0 pwl(0 0 0.5u 0 0.501u {vdd} 1 {vdd})
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} 1 {vdd})
vfsel fsel_src 0 {vdd*fsel}

* half scale: vpwr/16 peak differential
vinp inp_src 0 sin(0.9 {vpwr/32} {fsig} {tsine})
vinn inn_src 0 sin(0.9 {-vpwr/32} {fsig} {tsine})
vdcb dcb 0 {vpwr/2}
vdret dret 0 0

* the DC block and the damper start at the output mean
.ic v(rcvl)={0.5*vpwr} v(damp)={0.5*vpwr}

.include $ROOT/benches/channel.inc

.save out_pin phase inp_pin inn_pin

.control
set num_threads=1
tran 0.5n $&tend 0 10n
rusage time
write wave.raw
let last = tsine + 1/fsig
echo "span signal $&tsine $&last"
.endc
.end
