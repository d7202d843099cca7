model_blocks: the loop's blocks at the corner, for the model's parameters
* SUPPLY, REFERENCES AND CLOCK
vdd vdd 0 {vdd}
vcm vcms 0 1.2
rcm vcms vcm 1k
vrp vrps 0 1.45
rrp vrps vrefp 50
vrn vrns 0 0.95
rrn vrns vrefn 50
vclk clks 0 pulse(0 {vdd} 0 100p 100p 15.525n 31.25n)
rclk clks clk 50

* BIAS AND CONTROL VOLTAGES
xbias vc1ref vsum vcm2 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vbn vdd 0 wt_bias
xvc1 vc1ref vc1 ib2 vdd 0 wt_vcbuf
xvc2 vc2drv vc2 ib3 vdd 0 wt_vcbuf
* the tuning run's values: the control voltage, and the fold biases that its drain loop sets
.param dvc=0.2 vtop=1.0 vgc=1.0
vvtop vtop 0 {vtop}
vvgc vgc 0 {vgc}
bdrv vc2drv 0 v = v(vc1) + {dvc}
rload4 ib4 0 100k
rload5 ib5 0 100k
rload6 ib6 0 100k
rload7 ib7 0 100k
rload8 ib8 0 100k

* CELL INPUTS
* vd drives int1's input cell and int2's x1 cell, vdac sets the resting dac state of both
vd dif 0 dc 0 ac 1
einp inps vcm dif 0 0.5
einn inns vcm dif 0 -0.5
rip inps inp 100
rin inns inn 100
vdac dacs 0 0.5
edp dacp vcm dacs 0 0.5
edn dacn vcm dacs 0 -0.5
vsd sumd 0 0

* INT1 CELL, as in wt_int1, summing nodes held at vsum
xin da db inp inn vc1 vc2 0 wt_quad w=16 l=8
xd1 da db dacn dacp vc1 vc2 0 wt_quad w=16 l=8
xd2 da db dacn dacp vc1 vc2 0 wt_quad w=16 l=8
xf da db s1n s1p vtop vgc vdd 0 wt_fold wt=571 wc=127
vsp s1p sump 0
vsn s1n sumn 0
bsump sump 0 v = v(vsum) + 0.5*v(sumd)
bsumn sumn 0 v = v(vsum) - 0.5*v(sumd)

* INT2 CELL, as in wt_int2
xa1 ea eb inp inn vc1 vc2 0 wt_quad w=2 l=8
xa2 ea eb inp inn vc1 vc2 0 wt_quad w=2 l=8
xe1 ea eb dacn dacp vc1 vc2 0 wt_quad w=2 l=8
xe2 ea eb dacn dacp vc1 vc2 0 wt_quad w=2 l=8
xf2 ea eb s2n s2p vtop vgc vdd 0 wt_fold wt=92 wc=18
vs2p s2p sum2p 0
vs2n s2n sum2n 0
bsum2p sum2p 0 v = v(vsum) + 0.5*v(sumd)
bsum2n sum2n 0 v = v(vsum) - 0.5*v(sumd)

* OTAS, open loop with inputs at vsum, as in the integrators
vod otad 0 0
bo1p g1p 0 v = v(vsum) + 0.5*v(otad)
bo1n g1n 0 v = v(vsum) - 0.5*v(otad)
xota1 g1p g1n o1p o1n vcm ib0 vdd 0 wt_ota
xota2 g1p g1n o2p o2n vcm2 ib1 vdd 0 wt_ota cc_w=18.5 cc_l=18.5 rz_l=2.75 no=8

* INTEGRATING CAPACITORS, one unit of each
vcap capd 0 dc 0 ac 1
xcu1 capd cap1 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcu2 capd cap2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vcu1 cap1 0 0
vcu2 cap2 0 0

* DAC PATH, retiming flop to the int1 and int2 dac lines with their quad loads
vq qs 0 pulse(0 {vdd} 2n 100p 100p 31.15n 62.5n)
rq qs q 1k
xretime q clk dout doutb vdd 0 wt_retime
xsw1 dout doutb vrefp vrefn l1p l1n vdd 0 wt_dacsw
xsw2 dout doutb vrefp vrefn l2p l2n vdd 0 wt_dacsw w=16
vla la 0 {vdd-0.55}
vlb lb 0 {vdd-0.55}
xl1 la lb l1n l1p vc1 vc2 0 wt_quad w=16 l=8
xl2 la lb l1n l1p vc1 vc2 0 wt_quad w=16 l=8
xl3 la lb l2n l2p vc1 vc2 0 wt_quad w=2 l=8
xl4 la lb l2n l2p vc1 vc2 0 wt_quad w=2 l=8

* No KLU here: with it, the dc sweeps of the cells with the dac resting need gmin
* stepping at most points and take three times as long.
.end
