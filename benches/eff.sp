eff: efficiency at 10 mW into the receiver
.param vpwr=3.6 fsel=0 trim=8
.param ten=2u tsine=17u fsig=5k
.param tend={tsine+1.5/fsig+0.1u}
* 10 mW in 32 ohm is 17.7 mA rms; the receiver branch is 44.8 ohm at 5 kHz
.param vout={sqrt(2)*17.68m*44.8}
.csparam tsine={tsine} tend={tend} fsig={fsig}

vbat bat 0 {vpwr}
vcore core 0 {vdd}
vrstn rstn_src 0 pwl(0 0 0.5u 0 0.501u {vdd} 1 {vdd})
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} 1 {vdd})
vfsel fsel_src 0 {vdd*fsel}
vinp inp_src 0 sin(0.9 {vout/8} {fsig} {tsine})
vinn inn_src 0 sin(0.9 {-vout/8} {fsig} {tsine})

vdcb dcb 0 {vpwr/2}
vdret dret 0 0

* the DC block and the damper start at half the rail; the receiver current's start-up transient
* has decayed to 0.3% of the power half a signal period later
.ic v(rcvl)={0.5*vpwr} v(damp)={0.5*vpwr}

.include $ROOT/benches/channel.inc

.save phase filt rcv vpwr_pin pvdd_pin vdd_pin i(vi_vdd) i(vi_vpwr) i(vi_pvdd)

.control
set num_threads=1
tran 0.5n $&tend 0 10n
rusage time
write wave.raw
let first = tsine + 0.5/fsig
let last = tsine + 1.5/fsig
echo "span signal $&first $&last"
.endc
.end
