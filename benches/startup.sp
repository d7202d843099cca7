startup: supply ramp of the analog core with clock and phases running
.include $ROOT/cells/wt_int1.spice
.include $ROOT/cells/wt_int2.spice

* SUPPLY, RAMPED IN THE SECOND RUN
.param ramp=1
vdd vdd 0 pwl(0 {(1-ramp)*vdd} 1u {vdd})
vcm vcms 0 1.2
rcm vcms vcm 1k
vrp vrps 0 1.45
rrp vrps vrefp 50
vrn vrns 0 0.95
rrn vrns vrefn 50
vclk clks 0 pulse(0 {vdd} 0 100p 100p 15.525n 31.25n)
rclk clks clk 50
vp1 p1s 0 pulse(0 {vdd} 1n 100p 100p 12.425n 31.25n)
rp1 p1s phi1 50
vp2 p2s 0 pulse(0 {vdd} 16.625n 100p 100p 12.425n 31.25n)
rp2 p2s phi2 50

* CORE: bias, VC buffers, tuning loop and both integrators
xbias vc1ref vsum vcm2 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 vdd 0 wt_bias
xvc1 vc1ref vc1 ib2 vdd 0 wt_vcbuf
xvc2 vc2ref vc2 ib3 vdd 0 wt_vcbuf
xtune vrefp vrefn vc1 vc2 phi1 phi2 vsum vc2ref vtop vgc vbn ib9 ib6 ib7 ib8 vdd 0 wt_tune
* dac lines toggled by the bench every clock, inputs at vcm
vd1p d1p 0 pulse(0.95 1.45 16n 300p 300p 62.2n 125n)
vd1n d1n 0 pulse(1.45 0.95 16n 300p 300p 62.2n 125n)
xint1 vcm vcm d1p d1n x1p x1n s1p s1n vcm vc1 vc2 vsum vtop vgc vbn ib0 ib4 vdd 0 wt_int1
xint2 x1p x1n d1p d1n x2p x2n vcm2 vc1 vc2 vsum vtop vgc vbn ib1 ib5 vdd 0 wt_int2

.control
set num_threads=1
save v(vc2) v(vc1) v(x1p) v(x1n) v(s1p) v(s1n) v(x2p) v(x2n) v(xint2.s2p) v(xint2.s2n) v(vsum) v(vcm2)

* reference: supply steady from the start, run long enough for every loop to settle
alterparam ramp=0
reset
tran 1n 12u 0 2n
meas tran vc2_ref avg v(vc2) from=11u to=12u
meas tran vsum_ref avg v(vsum) from=11u to=12u
meas tran vcm2_ref avg v(vcm2) from=11u to=12u
echo "vc2_ref_v = $&vc2_ref"
echo "vsum_ref_v = $&vsum_ref"
echo "vcm2_ref_v = $&vcm2_ref"
wrdata startup_ref.txt v(vc2)

* ramp run to the row's limit
alterparam ramp=1
reset
tran 1n 50u 0 2n
wrdata startup_ramp.txt v(vc2) v(x1p) v(x1n) v(s1p) v(s1n) v(x2p) v(x2n) v(xint2.s2p) v(xint2.s2n)
.endc
.end
