cm_loop: loop gain of the int1 and int2 summing-node common-mode loops, each broken at its sense gates
* benches/cm_loop.py runs this deck on wt_int1_cmcut, the wt_int1 that signoff supplies,
* and wt_int2_cmcut, the project's wt_int2, each with its cm loop's sense gates moved onto
* two extra ports (k1p, k1n and k2p, k2n).

* BIAS AND CONTROL VOLTAGES
vdd vdd 0 {vdd}
vcm vcms 0 1.2
rcm vcms vcm 1k
vrp vrps 0 1.45
rrp vrps vrefp 50
vrn vrns 0 0.95
rrn vrns vrefn 50
xbias vc1ref vsum vcm2 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vbn vdd 0 wt_bias
xvc1 vc1ref vc1 ib2 vdd 0 wt_vcbuf
vp1 p1s 0 pulse(0 {vdd} 1n 100p 100p 12.425n 31.25n)
rp1 p1s phi1 50
vp2 p2s 0 pulse(0 {vdd} 16.625n 100p 100p 12.425n 31.25n)
rp2 p2s phi2 50
* the tuning loop drives the VC2 buffer in the transient, its result holds it for .ac
.param track=1 dvc=0.2
bdrv vc2drv 0 v = {track}*v(vc2ref) + (1-{track})*(v(vc1)+{dvc})
xvc2 vc2drv vc2 ib3 vdd 0 wt_vcbuf
xtune vrefp vrefn vc1 vc2 phi1 phi2 vsum vc2ref vtop vgc vat vbn ib6 ib7 ib8 vdd 0 wt_tune

* INT1, dac resting on the references, x1 fed back by the bench for an operating point
* Bench sources return the resting dac cell's G1 x 1 V, as in the noise bench.
binp inps 0 v = v(vcm) - 0.5*max(-0.4, min(0.4, v(x1p) - v(x1n)))
binn inns 0 v = v(vcm) + 0.5*max(-0.4, min(0.4, v(x1p) - v(x1n)))
rip inps inp 100
rin inns inn 100
xint1 inp inn vrefp vrefn x1p x1n s1p s1n vcm vc1 vc2 vsum vtop vgc vbn ib0 ib4 vdd 0 k1p k1n
+ wt_int1_cmcut
idacp s1n 0 47u
idacn 0 s1p 47u

* The feedback is limited to +-0.4 V. Unlimited, the loop has a second solution with x1 on
* a rail and the input cell overdriven, which the operating point can land in.

* INT2, whole, on x1 with its dac lines resting on the references, the comparator in reset
xint2 x1p x1n vrefp vrefn x2p x2n vcm2 vcm vc1 vc2 vsum vtop vgc vbn ib1 ib5 vdd 0 k2p k2n
+ wt_int2_cmcut
xcomp x2p x2n vrefp vrefn 0 q qb vdd 0 wt_comp
* x2 has no dc feedback of its own here. A differential servo returns the resting dac's
* current into int2's summing nodes: in the tuning transient as a 10 kohm leak across C2, so
* that x2 stays off its rails, and for .ac through a 1000 s lowpass, open at every frequency
* of the loop. The lowpass is an inductor, which the operating point solves exactly; a
* capacitor's node is left where the fallback transient put it when gmin stepping fails. The
* servo gives at most 40 uA, about three times the resting dac's current, so that a solution
* with x2 on a rail cannot pull the summing nodes away.
.param gserv=100u lserv=1n
bx2 x2d 0 v = v(x2p) - v(x2n)
lx2 x2d x2f {lserv}
rx2 x2f 0 1
bserv xint2.s2p xint2.s2n i = 40u*tanh({gserv}*v(x2f)/40u)

* BREAK, common-mode test signal in series with each loop's sense gates
vinj1 inj1 0 dc 0 ac 1
ek1p k1p inj1 s1p 0 1
ek1n k1n inj1 s1n 0 1
vinj2 inj2 0 dc 0 ac 0
ek2p k2p inj2 xint2.s2p 0 1
ek2n k2n inj2 xint2.s2n 0 1

* The tuning loop starts near mid-range; from a clamp it needs up to 5 us (ss_hot).
.ic v(vc2ref)=0.29

* The default solver, not KLU: under KLU the .ac operating point at ss_cold failed its gmin
* and source stepping and fell back to a transient one with x2 on a rail.
.control
set num_threads=1
save v(vc2) v(vc1)

* TUNING
tran 1n 4.5u 0 1n
meas tran vc2t avg v(vc2) from=4u to=4.5u
meas tran vc1t avg v(vc1) from=4u to=4.5u
let dvct = vc2t - vc1t
set dvcs = $&dvct
alterparam track=0
alterparam dvc = $dvcs
alterparam gserv = 10m
alterparam lserv = 1k
reset
save v(s1p) v(s1n) v(k1p) v(k1n) v(xint2.s2p) v(xint2.s2n) v(k2p) v(k2n) v(x1p) v(x1n) v(x2p) v(x2n) v(vsum)

* OPERATING POINT
* Each summing-node pair within 0.1 V of vsum and x2 within 50 mV of zero, or the loops
* are measured around a wrong point.
op
let cm1 = (v(s1p) + v(s1n)) / 2 - v(vsum)
let cm2 = (v(xint2.s2p) + v(xint2.s2n)) / 2 - v(vsum)
let dx1 = v(x1p) - v(x1n)
let dx2 = v(x2p) - v(x2n)
echo "operating point: s1 cm $&cm1 V, s2 cm $&cm2 V from vsum, x1 $&dx1 V, x2 $&dx2 V"
set biased = 1
if abs(cm1) > 0.1
  set biased = 0
end
if abs(cm2) > 0.1
  set biased = 0
end
if abs(dx2) > 0.05
  set biased = 0
end

* INT1 LOOP
ac dec 40 10k 1g
let t = -(v(s1p) + v(s1n))/(v(k1p) + v(k1n))
let mag = abs(t)
let ph = 180/pi*cph(t)
meas ac fc1 when mag=1 fall=1
meas ac phc1 find ph at=fc1
let pm1 = 180 + phc1
let ugb1 = fc1/1e6
let t01 = 20*log10(mag[0])

* INT2 LOOP
alter @vinj1[acmag]=0
alter @vinj2[acmag]=1
ac dec 40 10k 1g
let t = -(v(xint2.s2p) + v(xint2.s2n))/(v(k2p) + v(k2n))
let mag = abs(t)
let ph = 180/pi*cph(t)
meas ac fc2 when mag=1 fall=1
meas ac phc2 find ph at=fc2
let pm2 = 180 + phc2
let ugb2 = fc2/1e6
let t02 = 20*log10(mag[0])

* REPORT, the worse loop as pm_deg
let pm1 = ac1.pm1
let ugb1 = ac1.ugb1
let t01 = ac1.t01
echo "int1: pm $&pm1 deg at $&ugb1 MHz, $&t01 dB at 10 kHz"
echo "int2: pm $&pm2 deg at $&ugb2 MHz, $&t02 dB at 10 kHz"
if $biased = 0
  echo "ERROR: operating point off its design levels, no figures"
else
  let pm = pm1
  let ugb = ugb1
  let t0 = t01
  if pm2 < pm1
    let pm = pm2
    let ugb = ugb2
    let t0 = t02
  end
  echo "pm_int1_deg = $&pm1"
  echo "pm_int2_deg = $&pm2"
  echo "ugb_int1_mhz = $&ugb1"
  echo "ugb_int2_mhz = $&ugb2"
  echo "t0_db = $&t0"
  echo "ugb_mhz = $&ugb"
  echo "pm_deg = $&pm"
end
.endc
.end
