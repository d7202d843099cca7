ones: whole modulator, +0.25 FS then -0.25 FS DC input
.include $ROOT/cells/wt_int1.spice
.include $ROOT/cells/wt_int2.spice
.include $ROOT/cells/waitune.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcm vcms 0 1.2
rcm vcms vcm 1k
vrp vrps 0 1.45
rrp vrps vrefp 50
vrn vrns 0 0.95
rrn vrns vrefn 50

* INPUT, 100 ohm a side
* +0.25 FS until 10 us, then -0.25 FS
vip inps 0 pwl(0 1.325 10u 1.325 10.002u 1.075)
vin inns 0 pwl(0 1.075 10u 1.075 10.002u 1.325)
rip inps inp 100
rin inns inn 100

* CLOCKS, 100 ps edges through 50 ohm
vclk clks 0 pulse(0 {vdd} 0 100p 100p 15.525n 31.25n)
rclk clks clk 50
vp1 p1s 0 pulse(0 {vdd} 1n 100p 100p 12.425n 31.25n)
rp1 p1s phi1 50
vp2 p2s 0 pulse(0 {vdd} 16.625n 100p 100p 12.425n 31.25n)
rp2 p2s phi2 50

xdut inp inn vcm vrefp vrefn clk phi1 phi2 dout vdd 0 waitune

* KLU solver for speed; it breaks .noise, which no whole-modulator deck runs
.options klu

.control
set num_threads=1
save v(dout) i(vdd) i(vrp) i(vrn) i(vcm) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.s1p) v(xdut.s1n)
save v(xdut.vc1) v(xdut.vc2) v(xdut.vtop) v(xdut.vgc)
tran 0.1n 19u 0 0.5n
wrdata tuning.txt v(xdut.vc1) v(xdut.vc2) v(xdut.vtop) v(xdut.vgc)
wrdata ones.txt v(dout) i(vdd) i(vrp) i(vrn) i(vcm) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.s1p) v(xdut.s1n)
.endc
.end
