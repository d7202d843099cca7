cm_loop: loop gain of the int1 summing-node common-mode loop, broken at the sense gates
* benches/cm_loop.py runs this deck on wt_int1_cmcut, the wt_int1 that signoff supplies
* with the cm loop's sense gates moved onto two extra ports (kp, kn).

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
rload1 ib1 0 100k
rload5 ib5 0 100k

* INT1, dac resting on the references, x1 fed back by the bench for an operating point
* Bench sources return the resting dac cell's G1 x 1 V, as in the noise bench.
binp inps 0 v = v(vcm) - 0.5*max(-0.4, min(0.4, v(x1p) - v(x1n)))
binn inns 0 v = v(vcm) + 0.5*max(-0.4, min(0.4, v(x1p) - v(x1n)))
rip inps inp 100
rin inns inn 100
xint1 inp inn vrefp vrefn x1p x1n s1p s1n vcm vc1 vc2 vsum vtop vgc vbn ib0 ib4 vdd 0 kp kn
+ wt_int1_cmcut
idacp s1n 0 47u
idacn 0 s1p 47u
xl1 la lb x1p x1n vc1 vc2 0 wt_quad w=2 l=8
xl2 la lb x1p x1n vc1 vc2 0 wt_quad w=2 l=8
vla la 0 1.2
vlb lb 0 1.2

* BREAK, common-mode test signal in series with the sense gates
vinj inj 0 dc 0 ac 1
ekp kp inj s1p 0 1
ekn kn inj s1n 0 1

* The feedback is limited to +-0.4 V. Unlimited, the loop has a second solution with x1 on
* a rail and the input cell overdriven, which the operating point can land in.

* The tuning loop starts near mid-range; from a clamp it needs up to 5 us (ss_hot).
.ic v(vc2ref)=0.29

* KLU solver for speed; this deck runs no .noise, which KLU breaks
.options klu
.control
set num_threads=1
save v(vc2) v(vc1)
tran 1n 4.5u 0 1n
meas tran vc2t avg v(vc2) from=4u to=4.5u
meas tran vc1t avg v(vc1) from=4u to=4.5u
let dvct = vc2t - vc1t
set dvcs = $&dvct
alterparam track=0
alterparam dvc = $dvcs
reset
ac dec 40 10k 1g
let t = -(v(s1p) + v(s1n))/(v(kp) + v(kn))
let mag = abs(t)
let ph = 180/pi*cph(t)
meas ac fc when mag=1 fall=1
let t0 = 20*log10(mag[0])
meas ac phc find ph at=fc
let pm = 180 + phc
let fcm = fc/1e6
echo "t0_db = $&t0"
echo "ugb_mhz = $&fcm"
echo "pm_deg = $&pm"
.endc
.end
