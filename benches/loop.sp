loop: closed-loop gain, pulses, dead time and through-current of the whole channel
.param vpwr=3.6 fsel=0 trim=8
.param fc={400k*(1+fsel)} tc={1/fc}

* timeline: zero input, then 80% with 0.4 vpwr across the receiver (45 mA out of OUT at 3.6 V),
* then 90% in DC steady state, then 20% with the current into OUT, then 10% in DC steady state; the
* loaded points sit inside the duty range that the handshake keeps under load, and each DC point is
* entered from the loaded point next to it, because a larger step leaves the loop dropping pulses
* near the shortest pulse for about 40 us at 800 kHz
.param ten=2u tstart=15u tramp=1u tload=20u tsettle=25u
* the bench runs twice (benches/loop.py): part 0 holds the 100-cycle windows at a loose tolerance,
* part 1 the dead-time edges at a tight one, over 10-cycle DC windows
.param part=0
.param dcperiods={part > 0 ? 10 : 100}
* at 800 kHz the 10% and 90% points sit near the shortest pulse that the handshake makes, and the
* loop drops pulses for up to 55 us (ss_cold) after a loaded point, which only the windows must wait for
.param trecover={fsel*(1-part)*35u}
* with ramps=1 (make duty-range, at 800 kHz) each loaded point is then ramped toward 96% and 4%
.param ramps=0
.param nramp={16*fsel*ramps} tduty={nramp*tc+1n}
.param w0={ten+tstart} tp3={w0+5*tc}
.param w3={tp3+tload} r3={w3+5*tc} tp2={r3+tduty}
.param w2={tp2+tsettle+trecover} tp4={w2+(dcperiods+1)*tc}
.param w4={tp4+tload} r4={w4+5*tc} tp1={r4+tduty}
.param w1={tp1+tsettle+trecover} tend={w1+(dcperiods+1.2)*tc}
.csparam part={part} dcperiods={dcperiods} w0={w0} w1={w1} w2={w2} w3={w3} w4={w4} r3={r3} r4={r4} nramp={nramp} tend={tend}

* a change of receiver current is driven with four times its voltage for L/R ln(4/3), so that it
* arrives in one step (L/R is 31 us with the filter, the damper and the output resistance)
.param tboost=9.1u

* supplies and control
vbat bat 0 {vpwr}
vcore core 0 {vdd}
vrstn rstn_src 0 pwl(0 0 0.5u 0 0.501u {vdd} 1 {vdd})
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} 1 {vdd})
vfsel fsel_src 0 {vdd*fsel}

* input per side, in units of vpwr: 0.0375 for 80%, 0.0575 for 96%, 0.05 for 90%
.param load={0.0375*vpwr} top={(0.0375+0.02*fsel*ramps)*vpwr} full={0.05*vpwr}
vinp inp_src 0 pwl(0 0.9 {tp3} 0.9 {tp3+tramp} {0.9+load} {r3} {0.9+load} {r3+tduty} {0.9+top}
+ {tp2+tramp} {0.9+full} {tp4} {0.9+full} {tp4+tramp} {0.9-load} {r4} {0.9-load}
+ {r4+tduty} {0.9-top} {tp1+tramp} {0.9-full} 1 {0.9-full})
vinn inn_src 0 pwl(0 0.9 {tp3} 0.9 {tp3+tramp} {0.9-load} {r3} {0.9-load} {r3+tduty} {0.9-top}
+ {tp2+tramp} {0.9-full} {tp4} {0.9-full} {tp4+tramp} {0.9+load} {r4} {0.9+load}
+ {r4+tduty} {0.9+top} {tp1+tramp} {0.9+full} 1 {0.9+full})

* DC block: 0.4 vpwr from the output mean at the loaded points and moved with their ramps, at the
* output mean at p1 and p2
vdcb dcbset 0 pwl(0 {0.5*vpwr}
+ {tp3} {0.5*vpwr} {tp3+tramp} {-0.8*vpwr} {tp3+tboost} {-0.8*vpwr} {tp3+tboost+tramp} {0.4*vpwr}
+ {r3} {0.4*vpwr} {r3+tduty} {(0.4+0.16*fsel*ramps)*vpwr}
+ {tp2+tramp} {2.1*vpwr} {tp2+tboost} {2.1*vpwr} {tp2+tboost+tramp} {0.9*vpwr}
+ {tp4} {0.9*vpwr} {tp4+tramp} {1.8*vpwr} {tp4+tboost} {1.8*vpwr} {tp4+tboost+tramp} {0.6*vpwr}
+ {r4} {0.6*vpwr} {r4+tduty} {(0.6-0.16*fsel*ramps)*vpwr}
+ {tp1+tramp} {-1.1*vpwr} {tp1+tboost} {-1.1*vpwr} {tp1+tboost+tramp} {0.1*vpwr}
+ 1 {0.1*vpwr})

* the DC block's return is taken down by the block's own voltage, followed over 5 us, so that the
* charge that the loaded points put on the 47 uF (about 30 mV) drives no current at p1 and p2; a
* gain just below 1 keeps the operating point defined
ecap capv 0 rcvl dcb 0.99
rcap capv capf 5k
ccap capf 0 1n
edcb dcb dcbset capf 0 -1

* damper return: moved with the output mean, so that no damper current flows when a window starts
vdret dret 0 pwl(0 0 {tp3} 0 {tp3+tramp} {0.3*vpwr} {r3} {0.3*vpwr} {r3+tduty} {(0.3+0.16*fsel*ramps)*vpwr}
+ {tp2+tramp} {0.4*vpwr} {tp4} {0.4*vpwr} {tp4+tramp} {-0.3*vpwr}
+ {r4} {-0.3*vpwr} {r4+tduty} {-(0.3+0.16*fsel*ramps)*vpwr} {tp1+tramp} {-0.4*vpwr}
+ 1 {-0.4*vpwr})

* the DC block and the damper start at the output mean
.ic v(rcvl)={0.5*vpwr} v(damp)={0.5*vpwr}

.include $ROOT/benches/channel.inc

* dead times scatter by 3 ns from edge to edge under gear at reltol 1e-2, against 0.2 ns at reltol 1e-4;
* at reltol 1e-3 the least dead times read up to 3.6 ns low at ss_cold and 1.7 ns at tt and 800 kHz,
* more than a tenth of their margins
* the edges: dead times scatter by 3 ns from edge to edge under gear at reltol 1e-2, against 0.2 ns at
* reltol 1e-4, and at reltol 1e-3 the least dead times read up to 3.6 ns low at ss_cold and 1.7 ns at
* tt and 800 kHz, more than a tenth of their margins
.options method=trap reltol=5e-4 klu chgtol=1e-13

.save out_pin phase xdut.v1 xdut.v2 xdut.xpower.gate_p xdut.xpower.gate_n pvdd_pin pgnd_pin
+ inp_pin inn_pin i(vi_pvdd) i(vi_pgnd) i(vr1rep) c1rep i(vc1rep) i(lfilt) i(lrcv)
+ @m.xdut.xpower.xmp.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpower.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
* the windows: gear at reltol 1e-2 holds the gain within 0.01 points, and the pulses, the receiver
* current and the triangle ratio within a tenth of their margins
if $&part = 0
  option method=gear reltol=1e-2
end
set num_threads=1
tran 0.5n $&tend 0 10n
rusage time
write wave.raw
echo "window p0 $&w0 4"
echo "window p3 $&w3 4"
echo "window p4 $&w4 4"
echo "window p1 $&w1 $&dcperiods"
echo "window p2 $&w2 $&dcperiods"
if $&nramp > 0
  echo "window r3 $&r3 $&nramp"
  echo "window r4 $&r4 $&nramp"
end
.endc
.end
