model_comparator: StrongARM thresholds with the k0 lines in each dac state
* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0 100p 100p 15.525n 31.25n)
rclk clks clk 50
vcm2 vcm2 0 0.85

* INPUT RAMP AND K0 LINES
* x2 rises from -0.35 to +0.35 V over 300 cycles, twice: first with the k0 lines as
* the dac sets them after a one (vrefp on k0p), then after a zero.
vx x 0 pwl(0 -0.35 9.375u 0.35 9.376u -0.35 18.75u 0.35)
bxp inp 0 v = v(vcm2) + 0.5*v(x)
bxn inn 0 v = v(vcm2) - 0.5*v(x)
vk kp 0 pwl(0 1.45 9.3755u 1.45 9.3765u 0.95)
bk kn 0 v = 2.4 - v(kp)
rkp kp k0p 100
rkn kn k0n 100

* COMPARATOR, loaded by the retiming flop
xcomp inp inn k0p k0n clk q qb vdd 0 wt_comp
xretime q clk dout doutb vdd 0 wt_retime
.end
