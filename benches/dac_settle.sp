dac_settle: int1 dac lines driven from the retiming flop, settling time constant and crossing skew

* SUPPLY, REFERENCES AND CLOCK
* The reference pins are held stiff for the judged run, so that the figure is that of the
* switches and drivers. A second run puts the modulator benches' 50 ohm and the chip's
* reference decoupling behind them and prints tau_ref_ns.
.param rref=1m
vdd vdd 0 {vdd}
vrp vrps 0 1.45
rrp vrps vrefp {rref}
vrn vrns 0 0.95
rrn vrns vrefn {rref}
xcdp0 vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdp1 vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdp2 vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdp3 vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdn0 vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdn1 vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdn2 vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdn3 vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
vclk clks 0 pulse(0 {vdd} 0 100p 100p 15.525n 31.25n)
rclk clks clk 50

* COMPARATOR OUTPUT, a new decision 2 ns after every rising clock edge
vq qs 0 pulse(0 {vdd} 2n 100p 100p 31.15n 62.5n)
rq qs q 1k

* RETIMING, DAC SWITCHES AND THEIR LOADS, as in the waitune level
xretime q clk dout doutb vdd 0 wt_retime
xsw1 dout doutb vrefp vrefn d1p d1n vdd 0 wt_dacsw
xsw2 dout doutb vrefp vrefn d2p d2n vdd 0 wt_dacsw w=16

* int1 dac cell, drains near vdd - 0.55 V, control voltages near their tuned values
vda da 0 {vdd-0.55}
vdb db 0 {vdd-0.55}
vc1 vc1 0 0.08
vc2 vc2 0 0.28
xd1 da db d1n d1p vc1 vc2 0 wt_quad w=16 l=8
xd2 da db d1n d1p vc1 vc2 0 wt_quad w=16 l=8
* dac line wiring, about 150 um of metal 2 a line
xcw1p d1p 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcw1n d1n 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* int2 dac cell on the same drivers
xe1 da db d2n d2p vc1 vc2 0 wt_quad w=2 l=8
xe2 da db d2n d2p vc1 vc2 0 wt_quad w=2 l=8

.control
set num_threads=1
save v(d1p) v(d1n) v(dout) v(doutb) v(vdd) i(vdd)

* Every line edge follows a falling clock edge, at 15.6 ns + k Ts. The fourth and fifth
* falling edges are judged, one rising and one falling edge on each line.
let ts = 31.25e-9
let edge4 = 15.625e-9 + 3*ts
let edge5 = 15.625e-9 + 4*ts
let late4 = edge5 - 3e-9
let late5 = edge5 + ts - 3e-9
let end4 = late4 + 2e-9
let end5 = late5 + 2e-9

tran 5p 180n 0 5p
meas tran supply avg v(vdd) from=1n to=2n
let half = supply/2

* SETTLED LEVELS, over the 2 ns before 1 ns ahead of the next edge
meas tran p4 avg v(d1p) from=$&late4 to=$&end4
meas tran p5 avg v(d1p) from=$&late5 to=$&end5
meas tran n4 avg v(d1n) from=$&late4 to=$&end4
meas tran n5 avg v(d1n) from=$&late5 to=$&end5

* TIME CONSTANT, from 10 % to 1 % of the step left
let p4a = p4 + 0.1*(p5 - p4)
let p4b = p4 + 0.01*(p5 - p4)
let p5a = p5 + 0.1*(p4 - p5)
let p5b = p5 + 0.01*(p4 - p5)
let n4a = n4 + 0.1*(n5 - n4)
let n4b = n4 + 0.01*(n5 - n4)
let n5a = n5 + 0.1*(n4 - n5)
let n5b = n5 + 0.01*(n4 - n5)
meas tran tp4a when v(d1p)=$&p4a cross=1 from=$&edge4 to=$&late4
meas tran tp4b when v(d1p)=$&p4b cross=1 from=$&edge4 to=$&late4
meas tran tp5a when v(d1p)=$&p5a cross=1 from=$&edge5 to=$&late5
meas tran tp5b when v(d1p)=$&p5b cross=1 from=$&edge5 to=$&late5
meas tran tn4a when v(d1n)=$&n4a cross=1 from=$&edge4 to=$&late4
meas tran tn4b when v(d1n)=$&n4b cross=1 from=$&edge4 to=$&late4
meas tran tn5a when v(d1n)=$&n5a cross=1 from=$&edge5 to=$&late5
meas tran tn5b when v(d1n)=$&n5b cross=1 from=$&edge5 to=$&late5
let taus = vector(4)
let taus[0] = (tp4b - tp4a)/ln(10)
let taus[1] = (tp5b - tp5a)/ln(10)
let taus[2] = (tn4b - tn4a)/ln(10)
let taus[3] = (tn5b - tn5a)/ln(10)
let tau = vecmax(taus)*1e9
let settles = vector(4)
let settles[0] = tp4b - edge4
let settles[1] = tp5b - edge5
let settles[2] = tn4b - edge4
let settles[3] = tn5b - edge5
let settle = vecmax(settles)*1e9
let swing = abs(p5 - p4)
let stop = edge4 + 2*ts
meas tran iavg avg i(vdd) from=$&edge4 to=$&stop
let idd = -iavg*1e6
echo "idd_ua = $&idd"
echo "tau_ns = $&tau"
echo "settle_ns = $&settle"
echo "swing_v = $&swing"

* CROSSING SKEW of the driver lines, at the same two edges
meas tran tq4 when v(dout)=$&half cross=1 from=$&edge4 to=$&late4
meas tran tqb4 when v(doutb)=$&half cross=1 from=$&edge4 to=$&late4
meas tran tq5 when v(dout)=$&half cross=1 from=$&edge5 to=$&late5
meas tran tqb5 when v(doutb)=$&half cross=1 from=$&edge5 to=$&late5
let skews = vector(2)
let skews[0] = abs(tq4 - tqb4)
let skews[1] = abs(tq5 - tqb5)
let skew = vecmax(skews)*1e12
echo "skew_ps = $&skew"

* REFERENCES THROUGH 50 OHM AND THE CHIP DECOUPLING
alterparam rref=50
reset
tran 5p 180n 0 5p
meas tran r4 avg v(d1p) from=$&late4 to=$&end4
meas tran r5 avg v(d1p) from=$&late5 to=$&end5
let r4a = r4 + 0.1*(r5 - r4)
let r4b = r4 + 0.01*(r5 - r4)
meas tran tr4a when v(d1p)=$&r4a cross=1 from=$&edge4 to=$&late4
meas tran tr4b when v(d1p)=$&r4b cross=1 from=$&edge4 to=$&late4
let tauref = (tr4b - tr4a)/ln(10)*1e9
echo "tau_ref_ns = $&tauref"
.endc
.end
