tune_loop: step response of the tuning loop to a step in the switched-capacitor clock
* A longer clock period lowers the conductance of the SC resistor, so the loop retunes the
* replica to a G 3.8 % lower. That is a step at the loop's own reference, and vc2 - vc1
* follows it through the closed-loop transfer, which the post script fits.
* BIAS AND CONTROL VOLTAGES
vdd vdd 0 {vdd}
vcm vcms 0 1.2
rcm vcms vcm 1k
vrp vrps 0 1.45
rrp vrps vrefp 50
vrn vrns 0 0.95
rrn vrns vrefn 50
xbias vc1ref vsum vcm2 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vbn vdd 0 wt_bias
xvc1 vc1ref vc1 ib2 vdd 0 wt_vcbuf
xvc2 vc2ref vc2 ib3 vdd 0 wt_vcbuf
xtune vrefp vrefn vc1 vc2 phi1 phi2 vsum vc2ref vtop vgc vat vbn ib6 ib7 ib8 vdd 0 wt_tune
rload0 ib0 0 100k
rload1 ib1 0 100k
rload4 ib4 0 100k
rload5 ib5 0 100k

* PHASES, 31.25 ns up to 4 us, then 32.5 ns
* Both phases are low at the switch-over, so the change of source makes no glitch.
vp1a p1a 0 pulse(0 {vdd} 1n 100p 100p 12.425n 31.25n)
vp2a p2a 0 pulse(0 {vdd} 16.625n 100p 100p 12.425n 31.25n)
vp1b p1b 0 pulse(0 {vdd} 4.001u 100p 100p 12.425n 32.5n)
vp2b p2b 0 pulse(0 {vdd} 4.016625u 100p 100p 12.425n 32.5n)
vsel sel 0 pwl(0 0 3.9995u 0 4.0u 1)
bp1 p1s 0 v = v(p1a)*(1 - v(sel)) + v(p1b)*v(sel)
bp2 p2s 0 v = v(p2a)*(1 - v(sel)) + v(p2b)*v(sel)
rp1 p1s phi1 50
rp2 p2s phi2 50

* LOADS ON VC1, VC2 AND VTOP, int1 and int2 units with their return paths
* Their summing nodes are held at vsum, as their own cm loops and OTAs hold them.
esum vss1 0 vsum 0 1
xi1a d1a d1b vcm vcm vc1 vc2 0 wt_quad w=16 l=8
xi1b d1a d1b vrefn vrefp vc1 vc2 0 wt_quad w=16 l=8
xi1c d1a d1b vrefp vrefn vc1 vc2 0 wt_quad w=16 l=8
xf1 d1a d1b vss1 vss1 vtop vgc vdd 0 wt_fold wt=571 wc=127
xi2a d2a d2b vcm vcm vc1 vc2 0 wt_quad w=2 l=8
xi2b d2a d2b vcm vcm vc1 vc2 0 wt_quad w=2 l=8
xi2c d2a d2b vrefn vrefp vc1 vc2 0 wt_quad w=2 l=8
xi2d d2a d2b vrefp vrefn vc1 vc2 0 wt_quad w=2 l=8
xf2 d2a d2b vss1 vss1 vtop vgc vdd 0 wt_fold wt=92 wc=18

* The tuning loop starts near mid-range; from a clamp it needs up to 5 us (ss_hot).
.ic v(vc2ref)=0.29

* KLU solver for speed; this deck runs no .noise, which KLU breaks
.options klu
.control
set num_threads=1
save v(vc2) v(vc1)
tran 1n 10u 0 1n
let dvc = v(vc2) - v(vc1)
meas tran dvc_before avg dvc from=3.5u to=4u
meas tran dvc_after avg dvc from=9u to=10u
let before_mv = 1000*dvc_before
let step_mv = 1000*(dvc_after - dvc_before)
echo "dvc_mv = $&before_mv"
echo "dvc_step_mv = $&step_mv"
wrdata tune_loop.txt dvc
.endc
.end
