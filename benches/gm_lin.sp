gm_lin: int1 input cell with its return path and VC buffers, summing nodes held at vsum
* BIAS, CONTROL VOLTAGES AND REPLICA
vdd vdd 0 {vdd}
vcm vcms 0 1.2
rcm vcms vcm 1k
vrp vrps 0 1.45
rrp vrps vrefp 50
vrn vrns 0 0.95
rrn vrns vrefn 50
vp1 p1s 0 pulse(0 {vdd} 1n 100p 100p 12.425n 31.25n)
rp1 p1s phi1 50
vp2 p2s 0 pulse(0 {vdd} 16.625n 100p 100p 12.425n 31.25n)
rp2 p2s phi2 50
xbias vc1ref vsum vcm2 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vbn vdd 0 wt_bias
xvc1 vc1ref vc1 ib2 vdd 0 wt_vcbuf
xvc2 vc2drv vc2 ib3 vdd 0 wt_vcbuf
xtune vrefp vrefn vc1 vc2 phi1 phi2 vsum vc2ref vtop vgc vat vbn ib6 ib7 ib8 vdd 0 wt_tune
* the tuning loop drives the VC2 buffer first, then the sweep sets it
.param track=1 dvc=0.2
bdrv vc2drv 0 v = {track}*v(vc2ref) + (1-{track})*(v(vc1)+{dvc})
rloads ib0 0 100k
rloadt ib1 0 100k
rload4 ib4 0 100k
rload5 ib5 0 100k

* INPUT CELL AND DAC CELL, dac lines idle at vcm
* The cell is judged without the dac's current. In the modulator the dac cell always sits
* in one state or the other, which shifts the cascode currents and makes the cell far less
* linear (design notes, tuning loop); this bench does not show that.
vd dif 0 0
einp inps vcm dif 0 0.5
einn inns vcm dif 0 -0.5
rip inps inp 100
rin inns inn 100
xin da db inp inn vc1 vc2 0 wt_quad w=16 l=8
xd1 da db vcm vcm vc1 vc2 0 wt_quad w=16 l=8
xd2 da db vcm vcm vc1 vc2 0 wt_quad w=16 l=8
xf da db s1n s1p vtop vgc vdd 0 wt_fold wt=571 wc=127
vsp s1p sump 0
vsn s1n sumn 0
bsump sump 0 v = v(vsum)
bsumn sumn 0 v = v(vsum)

* QUAD ALONE, drains and control lines held by the bench
bqc1 qvc1 0 v = v(vc1)
bqc2 qvc2 0 v = v(vc2)
vqa qa 0 {vdd-0.55}
vqb qb 0 {vdd-0.55}
xqa qa qb inp inn qvc1 qvc2 0 wt_quad w=16 l=8

* The tuning loop starts near mid-range; from a clamp it needs up to 5 us (ss_hot).
.ic v(vc2ref)=0.29

* KLU solver for speed; this deck runs no .noise, which KLU breaks
.options klu
.control
set num_threads=1
tran 1n 4.5u 0 1n
meas tran vc2t avg v(vc2) from=4u to=4.5u
meas tran vc1t avg v(vc1) from=4u to=4.5u
meas tran idd avg i(vdd) from=4u to=4.5u
let dvct = vc2t - vc1t
let iddma = -1000*idd
set dvcs = $&dvct
echo "dvc_tuned_v = $dvcs"
echo "idd_bench_ma = $&iddma"

* SWEEP RANGE, tuned dVC -15 % up to the lesser of +15 % and the 320 mV clamp
let dvlo = 0.85*dvct
let dvhi = 1.15*dvct
if dvhi > 0.32
  let dvhi = 0.32
end
if dvhi < dvlo
  let dvhi = dvlo
end
set dvlos = $&dvlo
set dvhis = $&dvhi

* SWEEPS AT THE LOW END, THE TUNED VALUE AND THE HIGH END
set worst = 0
set worstq = 0
alterparam track=0
foreach k 0 1 2
  if $k = 0
    set dvv = $dvlos
  end
  if $k = 1
    set dvv = $dvcs
  end
  if $k = 2
    set dvv = $dvhis
  end
  alterparam dvc = $dvv
  reset
  dc vd -0.52 0.52 0.02
  let id = i(vsp) - i(vsn)
  let g = deriv(id)
  let g0 = g[26]
  let err = 100*abs(g/g0 - 1)
  let inner = err[1,51]
  let ecell = vecmax(inner)
  let idq = i(vqb) - i(vqa)
  let gq = deriv(idq)
  let gq0 = gq[26]
  let errq = 100*abs(gq/gq0 - 1)
  let innerq = errq[1,51]
  let quaderr = vecmax(innerq)
  * tuned sweep for the datasheet
  if $k = 1
    wrdata gm_sweep.txt g
  end
  echo "sweep_dvc_v_$k = $dvv"
  echo "sweep_error_pct_$k = $&ecell"
  echo "sweep_quad_pct_$k = $&quaderr"
  if ecell > $worst
    set worst = $&ecell
  end
  if quaderr > $worstq
    set worstq = $&quaderr
  end
end
echo "error_pct = $worst"
echo "error_quad_pct = $worstq"
.endc
.end
