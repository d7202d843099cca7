noise: first integrator, input-referred noise 1 to 250 kHz, an estimate from .noise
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
xvc2 vc2drv vc2 ib3 vdd 0 wt_vcbuf
xtune vrefp vrefn vc1 vc2 phi1 phi2 vsum vc2ref vtop vgc vat vbn ib6 ib7 ib8 vdd 0 wt_tune
rload1 ib1 0 100k
rload5 ib5 0 100k
* the tuning loop drives the VC2 buffer in the transient, its result holds it for .noise
.param track=1 dvc=0.2
bdrv vc2drv 0 v = {track}*v(vc2ref) + (1-{track})*(v(vc1)+{dvc})

* INTEGRATOR IN UNITY FEEDBACK, DAC RESTING IN ONE STATE
* The bench feeds x1 back so that .noise has an operating point. The resting dac cell
* draws G1 x 1 V of differential current, which noiseless bench sources return, so the
* VC buffers' noise still reaches the summing nodes through the dac cell.
vd dif 0 dc 0 ac 1
binp inps 0 v = v(vcm) + 0.5*(v(dif) - max(-0.4, min(0.4, v(x1p) - v(x1n))))
binn inns 0 v = v(vcm) - 0.5*(v(dif) - max(-0.4, min(0.4, v(x1p) - v(x1n))))
rip inps inp 100
rin inns inn 100
.param idac=47u
xint1 inp inn vrefp vrefn x1p x1n s1p s1n vcm vc1 vc2 vsum vtop vgc vbn ib0 ib4 vdd 0 wt_int1
idacp s1n 0 {idac}
idacn 0 s1p {idac}
xl1 la lb x1p x1n vc1 vc2 0 wt_quad w=2 l=8
xl2 la lb x1p x1n vc1 vc2 0 wt_quad w=2 l=8
vla la 0 1.2
vlb lb 0 1.2

* The feedback is limited to +-0.4 V. Unlimited, the loop has a second solution with x1 on
* a rail and the input cell overdriven, which the operating point can land in.

* The tuning loop starts near mid-range; from a clamp it needs up to 5 us (ss_hot).
.ic v(vc2ref)=0.29

.control
set num_threads=1
save v(vc2) v(vc1)
tran 1n 4.5u 0 1n
meas tran vc2t avg v(vc2) from=4u to=4.5u
meas tran vc1t avg v(vc1) from=4u to=4.5u
let dvct = vc2t - vc1t
alterparam track=0
alterparam dvc = $&dvct
reset
op
let x1 = v(x1p) - v(x1n)
echo "x1_op_v = $&x1"
let idd = -i(vdd)*1e6
echo "idd_ua = $&idd"
let topa = v(vdd) - v(xint1.xf.ta)
let dsa = v(xint1.xf.ta) - v(xint1.da)
let dsb = v(xint1.xf.tb) - v(xint1.db)
let trim = v(xint1.xcm.rka)
let base = v(xint1.xcm.rsa)
let gtrim = v(xint1.xcm.vtrim)
echo "headroom: top source poly $&topa V, top sd $&dsa and $&dsb V"
echo "headroom: trim poly $&trim V, base poly $&base V, vtrim $&gtrim V"
let sums = (v(s1p) + v(s1n))/2
let drains = (v(xint1.da) + v(xint1.db))/2
let vt = v(vtop)
let rd = (v(xtune.da) + v(xtune.db))/2
echo "headroom: summing nodes $&sums V, int1 drains $&drains V, replica drains $&rd V, vtop $&vt V"
noise v(x1p,x1n) vd dec 20 1k 250k 1
setplot noise2
let vn = inoise_total*1e6
echo "vn_uvrms = $&vn"
* per-device noise for post_noise.py
set filetype=ascii
write noise_split.raw
* input-referred density for the datasheet
setplot noise1
wrdata noise_density.txt inoise_spectrum
.endc
.end
