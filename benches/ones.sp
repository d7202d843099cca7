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

* SELF-TEST COUNTER
* The synthesised counter of waitune_logic (make logic) runs in Icarus on the bench's clock
* and bit stream, a copy for each window. A copy takes start on the edge one period
* before its window, because it settles from the edge after the one that takes start.
vcrst crst 0 pwl(0 {vdd} 500n {vdd} 500.1n 0)
vcsp cstartp 0 pwl(0 0 953n 0 953.1n {vdd} 984n {vdd} 984.1n 0)
vcsn cstartn 0 pwl(0 0 9953n 0 9953.1n {vdd} 9984n {vdd} 9984.1n 0)
.model csense adc_bridge in_low={vdd/2} in_high={vdd/2}
.model clevel dac_bridge out_low=0 out_high=1
.model ccounter d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/ones_counter.vvp"]
acsense [clk crst dout cstartp cstartn] [dclk drst ddout dstartp dstartn] csense
acount [dclk drst ddout dstartp dstartn]
+ [dbusyp dbusyn dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0] ccounter
aclevel [dbusyp dbusyn dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0]
+ [busyp busyn p8 p7 p6 p5 p4 p3 p2 p1 p0 n8 n7 n6 n5 n4 n3 n2 n1 n0] clevel

* KLU solver for speed; it breaks .noise, which no whole-modulator deck runs
.options klu

.control
set num_threads=1
save v(dout) i(vdd) i(vrp) i(vrn) i(vcm) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.s1p) v(xdut.s1n)
save v(busyp) v(busyn) v(p8) v(p7) v(p6) v(p5) v(p4) v(p3) v(p2) v(p1) v(p0) v(n8) v(n7) v(n6) v(n5) v(n4) v(n3) v(n2) v(n1) v(n0)
save v(xdut.vc1) v(xdut.vc2)
tran 0.1n 19u 0 0.5n
wrdata tuning.txt v(xdut.vc1) v(xdut.vc2)
wrdata ones.txt v(dout) i(vdd) i(vrp) i(vrn) i(vcm) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.s1p) v(xdut.s1n)
wrdata counts.txt v(busyp) v(busyn) v(p8) v(p7) v(p6) v(p5) v(p4) v(p3) v(p2) v(p1) v(p0) v(n8) v(n7) v(n6) v(n5) v(n4) v(n3) v(n2) v(n1) v(n0)
.endc
.end
