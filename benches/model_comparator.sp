model_comparator: StrongARM thresholds with the k0 lines in each dac state
* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0 100p 100p 15.525n 31.25n)
rclk clks clk 50
vcm2 vcm2 0 0.85

* INPUT RAMP AND K0 LINES
* x2 rises from -0.3 to +0.3 V over 200 cycles, twice: first with the k0 lines as the
* dac sets them after a one (vrefp on k0p), then after a zero.
vx x 0 pwl(0 -0.3 6.25u 0.3 6.251u -0.3 12.5u 0.3)
bxp inp 0 v = v(vcm2) + 0.5*v(x)
bxn inn 0 v = v(vcm2) - 0.5*v(x)
vk kp 0 pwl(0 1.45 6.2505u 1.45 6.2515u 0.95)
bk kn 0 v = 2.4 - v(kp)
rkp kp k0p 100
rkn kn k0n 100

* COMPARATOR, loaded by the retiming flop
xcomp inp inn k0p k0n clk q qb vdd 0 wt_comp
xretime q clk dout doutb vdd 0 wt_retime

.control
set num_threads=1
save v(q) v(x) v(kp)
tran 0.1n 12.51u 0 0.5n
wrdata comparator.txt v(q) v(x) v(kp)
.endc
.end
