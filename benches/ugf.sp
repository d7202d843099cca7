ugf: first integrator with the tuning loop closed, step response in unity feedback
.include $ROOT/cells/wt_int1.spice

* BIAS, CONTROL VOLTAGES AND REPLICA
vdd vdd 0 {vdd}
vcm vcms 0 1.2
rcm vcms vcm 1k
vrp vrps 0 1.45
rrp vrps vrefp 50
vrn vrns 0 0.95
rrn vrns vrefn 50
vp1 p1s 0 pulse(0 {vdd} 1n 100p 100p 12.425n 31.25n)
rp1 p1s phi1 50
vp2 p2s 0 pulse(0 {vdd} 16.625n 100p 100p 12.425n 31.25n)
rp2 p2s phi2 50
xbias vc1ref vsum vcm2 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vbn vdd 0 wt_bias
xvc1 vc1ref vc1 ib2 vdd 0 wt_vcbuf
xvc2 vc2ref vc2 ib3 vdd 0 wt_vcbuf
xtune vrefp vrefn vc1 vc2 phi1 phi2 vsum vc2ref vtop vgc vat vbn ib6 ib7 ib8 vdd 0 wt_tune
rload1 ib1 0 100k
rload5 ib5 0 100k

* INTEGRATOR IN UNITY FEEDBACK
* The bench closes x1 back onto the input so the open integrator cannot drift on its
* own offset; the closed loop is a single pole at f_u1, time constant 1/(2 pi f_u1).
vstep step 0 pwl(0 0 4u 0 4.002u 0.05 5.5u 0.05 5.502u -0.05)
binp inps 0 v = v(vcm) + 0.5*(v(step) - max(-0.4, min(0.4, v(x1p) - v(x1n))))
binn inns 0 v = v(vcm) - 0.5*(v(step) - max(-0.4, min(0.4, v(x1p) - v(x1n))))
rip inps inp 100
rin inns inn 100
* DAC RESTING IN ONE STATE
* The dac cell draws its operating common-mode current only with its lines on the
* references; lines idle at vcm leave about 60 uA a side of top-source current that the
* summing-node loop cannot sink. Bench sources return its G1 x 1 V, as in the noise bench.
.param idac=47u
xint1 inp inn vrefp vrefn x1p x1n s1p s1n vcm vc1 vc2 vsum vtop vgc vbn ib0 ib4 vdd 0 wt_int1
idacp s1n 0 {idac}
idacn 0 s1p {idac}
* int2 input units load x1
xl1 la lb x1p x1n vc1 vc2 0 wt_quad w=2 l=8
xl2 la lb x1p x1n vc1 vc2 0 wt_quad w=2 l=8
vla la 0 1.2
vlb lb 0 1.2

* The tuning loop starts near mid-range; from a clamp it needs up to 5 us (ss_hot).
.ic v(vc2ref)=0.29

.control
set num_threads=1
save v(x1p) v(x1n) v(step)
tran 1n 7u 0 1n
let x1 = v(x1p) - v(x1n)
* rising step at 4.002 us, falling at 5.502 us
meas tran ra find x1 at=4.052u
meas tran rb find x1 at=4.202u
meas tran rinf avg x1 from=5.3u to=5.5u
meas tran fa find x1 at=5.552u
meas tran fb find x1 at=5.702u
meas tran finf avg x1 from=6.8u to=7u
let taur = 150n/ln((rinf - ra)/(rinf - rb))
let tauf = 150n/ln((finf - fa)/(finf - fb))
let fu = 1/(2*pi*0.5*(taur + tauf))
let fdesign = 94e-6/(2*pi*13.6e-12)
let err = 100*(fu/fdesign - 1)
let fumhz = fu/1e6
echo "fu_mhz = $&fumhz"
print fu/1e6 taur tauf rinf finf
echo "error_pct = $&err"
.endc
.end
