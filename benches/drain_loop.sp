drain_loop: loop gain of the replica drain loop that sets vtop, broken at the sense gates
* The bench assembles the replica unit in one chopper state from its cells, as in wt_tune,
* so that the sense inputs of the drain loop can be lifted off the replica drains. vtop
* also drives the top sources of int1 and int2, which load it here.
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
xtune vrefp vrefn vc1 vc2 phi1 phi2 vsum vc2ref vtopt vgc vat vbn ib6 ib7 ib8 vdd 0 wt_tune
rload0 ib0 0 100k
rload1 ib1 0 100k

* REPLICA UNIT, chopper resting with ch high
xq da db vrefp vrefn vc1 vc2 0 wt_quad w=16 l=8
xf da db fa fb vtop vgc vdd 0 wt_fold wt=192 wc=40
xcm fa fb fa fb vsum vbn ib4 vdd 0 wt_cmloop s=1.5
xk1 sp vdd fa 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xk2 sn vdd fb 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcfa sp 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcfb sn 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* The tuned SC resistor returns the replica's differential current and holds sp = sn;
* a low differential resistor stands for it. It moves no common-mode charge.
rsc sp sn 100
xdl kp kn vat vtop ib5 vdd 0 wt_dloop

* LOADS ON VTOP, int1 and int2 return paths
* Their summing nodes are held at vsum, as their own cm loops and OTAs hold them.
esum vss1 0 vsum 0 1
xi1a d1a d1b vcm vcm vc1 vc2 0 wt_quad w=16 l=8
xi1b d1a d1b vrefn vrefp vc1 vc2 0 wt_quad w=16 l=8
xi1c d1a d1b vrefn vrefp vc1 vc2 0 wt_quad w=16 l=8
xf1 d1a d1b vss1 vss1 vtop vgc vdd 0 wt_fold wt=571 wc=127
xi2a d2a d2b vcm vcm vc1 vc2 0 wt_quad w=2 l=8
xi2b d2a d2b vcm vcm vc1 vc2 0 wt_quad w=2 l=8
xi2c d2a d2b vrefn vrefp vc1 vc2 0 wt_quad w=2 l=8
xi2d d2a d2b vrefn vrefp vc1 vc2 0 wt_quad w=2 l=8
xf2 d2a d2b vss1 vss1 vtop vgc vdd 0 wt_fold wt=92 wc=18

* BREAK, common-mode test signal in series with the sense gates
vinj inj 0 dc 0 ac 1
ekp kp inj da 0 1
ekn kn inj db 0 1

* The tuning loop starts near mid-range; from a clamp it needs up to 5 us (ss_hot).
.ic v(vc2ref)=0.29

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
op
let vdr = (v(da) + v(db))/2
let vtp = v(vtop)
echo "drain_v = $&vdr"
echo "vtop_v = $&vtp"
ac dec 40 1k 1g
let t = -(v(da) + v(db))/(v(kp) + v(kn))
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
