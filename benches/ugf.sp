ugf: first integrator with the tuning loop closed and the dac toggling, step response in unity feedback
.include $ROOT/cells/wt_int1.spice

* SUPPLY, REFERENCES AND CLOCKS
vdd vdd 0 {vdd}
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

* reference decoupling as in waitune, 7.2 pF a line
xcdvrefp0 vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdvrefp1 vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdvrefp2 vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdvrefp3 vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdvrefn0 vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdvrefn1 vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdvrefn2 vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdvrefn3 vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* BIAS, CONTROL VOLTAGES AND TUNING
xbias vc1ref vsum vcm2 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vbn vdd 0 wt_bias
xvc1 vc1ref vc1 ib2 vdd 0 wt_vcbuf
xvc2 vc2ref vc2 ib3 vdd 0 wt_vcbuf
xtune vrefp vrefn vc1 vc2 phi1 phi2 vsum vc2ref vtop vgc vat vbn ib6 ib7 ib8 vdd 0 wt_tune
rload1 ib1 0 100k
rload5 ib5 0 100k

* DAC, BIT PATTERN 1010
* A mean-zero pattern keeps the dac's average current off the summing nodes, and its
* transitions draw on vrefp and vrefn as they do in the modulator. The bit changes
* shortly after the rising clk edge, where the comparator would decide.
vbit bits 0 pulse(0 {vdd} 2n 100p 100p 31.15n 62.5n)
rbit bits bit 50
xretime bit clk dout doutb vdd 0 wt_retime
xsw1 dout doutb vrefp vrefn d1p d1n vdd 0 wt_dacsw
xsw2 dout doutb vrefp vrefn d2p d2n vdd 0 wt_dacsw w=16
* int2 units on x1 and on its dac lines, drains held
xl1 la lb x1p x1n vc1 vc2 0 wt_quad w=2 l=8
xl2 la lb x1p x1n vc1 vc2 0 wt_quad w=2 l=8
xl3 la lb d2n d2p vc1 vc2 0 wt_quad w=2 l=8
xl4 la lb d2n d2p vc1 vc2 0 wt_quad w=2 l=8
vla la 0 1.2
vlb lb 0 1.2

* INTEGRATOR IN UNITY FEEDBACK
* The bench closes x1 back onto the input so the open integrator cannot drift on its
* own offset; the closed loop is a single pole at f_u1, time constant 1/(2 pi f_u1).
* The step falls on a pattern boundary, so every 62.5 ns window holds one whole pattern.
vstep step 0 pwl(0 0 4u 0 4.002u 0.05)
binp inps 0 v = v(vcm) + 0.5*(v(step) - max(-0.4, min(0.4, v(x1p) - v(x1n))))
binn inns 0 v = v(vcm) - 0.5*(v(step) - max(-0.4, min(0.4, v(x1p) - v(x1n))))
rip inps inp 100
rin inns inn 100
xint1 inp inn d1p d1n x1p x1n s1p s1n vcm vc1 vc2 vsum vtop vgc vbn ib0 ib4 vdd 0 wt_int1

* The tuning loop starts near mid-range; from a clamp it needs up to 5 us (ss_hot).
.ic v(vc2ref)=0.29

* KLU solver for speed; this deck runs no .noise, which KLU breaks
.options klu
.control
set num_threads=1
save v(x1p) v(x1n) v(vc1) v(vc2) i(vdd)
tran 1n 5.5u 0 1n
let x1 = v(x1p) - v(x1n)
let dvc = v(vc2) - v(vc1)

* PATTERN AVERAGES
* Averages over whole patterns remove the dac ripple. For windows that start one and
* four patterns after the step, x1's distance from its final value falls as exp(-t/tau).
meas tran ra avg x1 from=4.0625u to=4.125u
meas tran rb avg x1 from=4.25u to=4.3125u
meas tran rinf avg x1 from=5.25u to=5.5u
meas tran dvca avg dvc from=4u to=4.75u
meas tran dvcb avg dvc from=4.75u to=5.5u
meas tran idd avg i(vdd) from=5u to=5.5u
let tau = 187.5n/ln((rinf - ra)/(rinf - rb))
let fu = 1/(2*pi*tau)
let fdesign = 94e-6/(2*pi*13.6e-12)
let err = 100*(fu/fdesign - 1)
let fumhz = fu/1e6
let dvcmv = 1000*0.5*(dvca + dvcb)
let drift = 1000*(dvcb - dvca)
let iddma = -1000*idd
echo "fu_mhz = $&fumhz"
echo "dvc_mv = $&dvcmv"
echo "dvc_drift_mv = $&drift"
echo "idd_ma = $&iddma"
print tau rinf
echo "error_pct = $&err"
.endc
.end
