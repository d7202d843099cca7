startup: supply ramp of the whole modulator with clock and phases running
.include $ROOT/cells/wt_int1.spice
.include $ROOT/cells/wt_int2.spice
.include $ROOT/cells/waitune.spice

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 1u {vdd})
vcm vcms 0 1.2
rcm vcms vcm 1k
vrp vrps 0 1.45
rrp vrps vrefp 50
vrn vrns 0 0.95
rrn vrns vrefn 50
rip vcm inp 100
rin vcm inn 100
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
save v(xdut.vc2) v(xdut.vc1) v(xdut.x1p) v(xdut.x1n) v(xdut.s1p) v(xdut.s1n) v(xdut.x2p) v(xdut.x2n) v(xdut.xint2.s2p) v(xdut.xint2.s2n) v(xdut.vsum) v(xdut.vcm2) v(xdut.xtune.slo) v(xdut.xtune.shi)
tran 0.1n 20u 0 1n
wrdata startup_ramp.txt v(xdut.vc2) v(xdut.x1p) v(xdut.x1n) v(xdut.s1p) v(xdut.s1n) v(xdut.x2p) v(xdut.x2n) v(xdut.xint2.s2p) v(xdut.xint2.s2n) v(xdut.vc1) v(xdut.vsum) v(xdut.vcm2) v(xdut.xtune.slo) v(xdut.xtune.shi)
.endc
.end
