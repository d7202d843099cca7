model_kick: first integrator's x1 at each dac step, with its OTA and int2's load
* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcm vcms 0 1.2
rcm vcms vcm 1k
vrp vrps 0 1.45
rrp vrps vrefp 50
vrn vrns 0 0.95
rrn vrns vrefn 50

* BIAS AND CONTROL VOLTAGES
xbias vc1ref vsum vcm2 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vbn vdd 0 wt_bias
xvc1 vc1ref vc1 ib2 vdd 0 wt_vcbuf
xvc2 vc2drv vc2 ib3 vdd 0 wt_vcbuf
* the tuning run's values: the control voltage, and the fold biases that its drain loop sets
.param dvc=0.2 vtop=1.0 vgc=1.0
vvtop vtop 0 {vtop}
vvgc vgc 0 {vgc}
bdrv vc2drv 0 v = v(vc1) + {dvc}
rload1 ib1 0 100k
rload5 ib5 0 100k
rload6 ib6 0 100k
rload7 ib7 0 100k
rload8 ib8 0 100k

* DAC LINES
* At vcm for the operating point, so the resting dac cell draws nothing, then toggling
* every cycle from 20 ns between the references, 0.3 ns edges through 100 ohm as the
* switches give.
vl1p l1ps 0 pwl(0 1.2 20.00n 1.20 20.30n 1.45 51.25n 1.45 51.55n 0.95 82.50n 0.95 82.80n 1.45
+ 113.75n 1.45 114.05n 0.95 145.00n 0.95 145.30n 1.45 176.25n 1.45 176.55n 0.95 207.50n 0.95
+ 207.80n 1.45 238.75n 1.45 239.05n 0.95 270.00n 0.95 270.30n 1.45 301.25n 1.45 301.55n 0.95
+ 332.50n 0.95 332.80n 1.45 363.75n 1.45 364.05n 0.95 395.00n 0.95 395.30n 1.45)
bl1n l1ns 0 v = 2.4 - v(l1ps)
rl1p l1ps d1p 100
rl1n l1ns d1n 100
vla la 0 {vdd-0.55}
vlb lb 0 {vdd-0.55}

* FIRST INTEGRATOR
* A slow bench loop (10 us) holds x1 centred, so the integrator has an operating point
* and the 1010 dac pattern gives a triangle with its kicks. Its feedback is limited to
* +-0.4 V: unlimited, the operating point can land with x1 on a rail (as in the noise bench).
xint1 inp inn d1p d1n x1p x1n s1p s1n vcm vc1 vc2 vsum vtop vgc vbn ib0 ib4 vdd 0 wt_int1
bxd xd 0 v = max(-0.4, min(0.4, v(x1p) - v(x1n)))
rxs xd xs 1meg
cxs xs 0 10p
binp inps 0 v = v(vcm) - 0.25*v(xs)
binn inns 0 v = v(vcm) + 0.25*v(xs)
rip inps inp 100
rin inns inn 100
* int2's input quads as x1's load
xk1 la lb x1p x1n vc1 vc2 0 wt_quad w=2 l=8
xk2 la lb x1p x1n vc1 vc2 0 wt_quad w=2 l=8

.control
set num_threads=1
save v(x1p) v(x1n) v(d1p) v(d1n)
tran 0.05n 0.42u 0 0.1n
wrdata kick.txt v(x1p) v(x1n) v(d1p) v(d1n)
.endc
.end
