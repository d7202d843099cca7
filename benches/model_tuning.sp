model_tuning: tuned control voltage at the corner, for the model's block runs
* SUPPLY, REFERENCES AND PHASES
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

* BIAS, CONTROL VOLTAGES AND TUNING LOOP
xbias vc1ref vsum vcm2 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vbn vdd 0 wt_bias
xvc1 vc1ref vc1 ib2 vdd 0 wt_vcbuf
xvc2 vc2ref vc2 ib3 vdd 0 wt_vcbuf
xtune vrefp vrefn vc1 vc2 phi1 phi2 vsum vc2ref vtop vgc vat vbn ib6 ib7 ib8 vdd 0 wt_tune
rload0 ib0 0 100k
rload1 ib1 0 100k
rload4 ib4 0 100k
rload5 ib5 0 100k

* KLU solver for speed; this deck runs no .noise, which KLU breaks
.options klu

* The tuning loop starts near mid-range; from a clamp it needs up to 5 us (ss_hot).
.ic v(vc2ref)=0.29

.control
set num_threads=1
save v(vc2) v(vc1) v(vtop) v(vgc)
tran 1n 4.5u 0 1n
meas tran vc2t avg v(vc2) from=4u to=4.5u
meas tran vc1t avg v(vc1) from=4u to=4.5u
meas tran vtopt avg v(vtop) from=4u to=4.5u
meas tran vgct avg v(vgc) from=4u to=4.5u
let dvct = vc2t - vc1t
echo "dvc_tuned_v = $&dvct"
echo "vtop_v = $&vtopt"
echo "vgc_v = $&vgct"
.endc
.end
