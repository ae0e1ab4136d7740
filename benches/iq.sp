iq: idle supply current of the whole channel
.param vpwr=3.6 fsel=0 trim=8
.param fc={400k*(1+fsel)} tc={1/fc}
.param ten=2u wq={ten+40u} tend={wq+21.2*tc}
.csparam wq={wq} tend={tend}

vbat bat 0 {vpwr}
vcore core 0 {vdd}
vrstn rstn_src 0 pwl(0 0 0.5u 0 0.501u {vdd} 1 {vdd})
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} 1 {vdd})
vfsel fsel_src 0 {vdd*fsel}
vinp inp_src 0 0.9
vinn inn_src 0 0.9

* the DC block and the damper follow the filter's 20 us average, so that no DC current flows in
* the load whatever the output offset; the filter rings for about 40 us after enable, at 40 kHz,
* so the window starts after that and spans two of its periods
ravg filt avg 10k
cavg avg 0 2n
edcb dcb 0 avg 0 1
edret dret 0 avg 0 1
.ic v(rcvl)={0.5*vpwr} v(avg)={0.5*vpwr} v(damp)={0.5*vpwr}

.include $ROOT/benches/channel.inc

.save phase i(vi_vdd) i(vi_vpwr) i(vi_pvdd)

.control
set num_threads=1
tran 0.5n $&tend 0 10n
rusage time
write wave.raw
echo "window idle $&wq 20"
.endc
.end
