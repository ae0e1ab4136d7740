sine: a sine at half scale through the whole channel
.param vpwr=3.6 fsel=0 trim=8
.param ten=2u tsine=17u fsig=5k tlead=0 periods=1
.param tspan={tsine+tlead} tend={tspan+periods/fsig+0.1u}
.csparam tspan={tspan} tend={tend} fsig={fsig} periods={periods}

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

* the DC block starts with the charge that the sine's steady state gives it at tsine, vpwr/4 at
* OUT into 32 ohm, 1 mH and 47 uF, because its own decay takes 1.5 ms; the damper starts at the
* output mean
.param wsig={6.283185307*fsig} xdcb={1/(wsig*47u)} xrcv={wsig*1m-xdcb}
.param vcap={-vpwr/4*xdcb*32/(32*32+xrcv*xrcv)}
.ic v(rcvl)={0.5*vpwr+vcap} v(damp)={0.5*vpwr}

.include $ROOT/benches/channel.inc

* gear at reltol 1e-2 put up to 1.5 mV of third harmonic into the 1 kHz spectrum (make sine-record);
* trapezoidal at reltol 5e-4 shows the reference's harmonics at reltol 1e-4 and none of its own, and
* reads THD+N 14% and 30% below it, within what one period's clock quantisation moves
.options method=trap reltol=5e-4 klu chgtol=1e-13

.save out_pin phase inp_pin inn_pin

.control
set num_threads=1
tran 0.5n $&tend 0 10n
rusage time
write wave.raw
let last = tspan + periods/fsig
echo "span signal $&tspan $&last"
echo "tone signal $&fsig"
.endc
.end
