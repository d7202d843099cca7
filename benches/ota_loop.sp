OTA differential loop gain with the int1 and int2 integrator loads
* benches/ota_loop.py runs this deck on wt_int1_otacut, the wt_int1 that signoff supplies
* with its OTA input gates moved onto two extra ports (g1p, g1n).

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
vp1 p1s 0 pulse(0 {vdd} 1n 100p 100p 12.425n 31.25n)
rp1 p1s phi1 50
vp2 p2s 0 pulse(0 {vdd} 16.625n 100p 100p 12.425n 31.25n)
rp2 p2s phi2 50
* the tuning loop drives the VC2 buffer in the transient, its result holds it for .ac
.param track=1 dvc=0.2
bdrv vc2drv 0 v = {track}*v(vc2ref) + (1-{track})*(v(vc1)+{dvc})
xvc2 vc2drv vc2 ib3 vdd 0 wt_vcbuf
xtune vrefp vrefn vc1 vc2 phi1 phi2 vsum vc2ref vtop vgc vat vbn ib6 ib7 ib8 vdd 0 wt_tune
rload1 ib1 0 100k
rload5 ib5 0 100k

* INT1, dac resting on the references, x1 fed back by the bench for an operating point
* Bench sources return the resting dac cell's G1 x 1 V, as in the noise bench.
binp inps 0 v = v(vcm) - 0.5*max(-0.4, min(0.4, v(x1p) - v(x1n)))
binn inns 0 v = v(vcm) + 0.5*max(-0.4, min(0.4, v(x1p) - v(x1n)))
rip inps inp 100
rin inns inn 100
xint1 inp inn vrefp vrefn x1p x1n s1p s1n vcm vc1 vc2 vsum vtop vgc vbn ib0 ib4 vdd 0 g1p g1n
+ wt_int1_otacut
idacp s1n 0 47u
idacn 0 s1p 47u
* The loop is cut at the OTA input, between the summing node (s1p, s1n) and the gate
* (g1p, g1n), by a series voltage source and a shunt current source. Both are zero at
* DC, so the operating point is that of the closed loop.
vt1p g1p s1p dc 0 ac 1
vt1n g1n s1n dc 0 ac 1 180
it1p 0 s1p dc 0 ac 0
it1n 0 s1n dc 0 ac 0 180
* int2's input cells on x1
vdrain vdrain 0 1.2
xq1 vdrain vdrain x1p x1n vc1 vc2 0 wt_quad w=2 l=8
xq2 vdrain vdrain x1p x1n vc1 vc2 0 wt_quad w=2 l=8
xq3 vdrain vdrain x1p x1n vc1 vc2 0 wt_quad w=2 l=8

* The feedback is limited to +-0.4 V. Unlimited, the loop has a second solution with x1 on
* a rail and the input cell overdriven, which the operating point can land in.

* The tuning loop starts near mid-range; from a clamp it needs up to 5 us (ss_hot).
.ic v(vc2ref)=0.29

* INT2, the OTA alone with its own supply and references
vdd2 vdd2 0 {vdd}
vddb vddb 0 {vdd}
vsum2 vsum2 0 0.85
vocm2 vocm2 0 0.85
ibint2 vddb ibint2 5u
xota2 g2p g2n x2p x2n vocm2 ibint2 vdd2 0 wt_ota cc_w=18.5 cc_l=18.5 rz_l=2.75 no=8
vt2p g2p s2p dc 0 ac 1
vt2n g2n s2n dc 0 ac 1 180
it2p 0 s2p dc 0 ac 0
it2n 0 s2n dc 0 ac 0 180
rb2p s2p vsum2 1e9
rb2n s2n vsum2 1e9
xc2p x2p s2n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc2n x2n s2p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcs2p s2p 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=2
xcs2n s2n 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=2
* comparator input
xck2p x2p 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck2n x2n 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* KLU solver for speed; this deck runs no .noise, which KLU breaks
.options klu
.control
set num_threads=1
save v(vc2) v(vc1)

* TUNING
tran 1n 4.5u 0 1n
meas tran vc2t avg v(vc2) from=4u to=4.5u
meas tran vc1t avg v(vc1) from=4u to=4.5u
let dvct = vc2t - vc1t
set dvcs = $&dvct
alterparam track=0
alterparam dvc = $dvcs
reset
save v(s1p) v(s1n) v(g1p) v(g1n) v(x1p) v(x1n) i(vt1p) i(vt1n)
save v(s2p) v(s2n) v(g2p) v(g2n) v(x2p) v(x2n) i(vt2p) i(vt2n)

* OPERATING POINT
* int1's OTA shares the cell's supply, so its current is the sum over its supply devices
op
let idd = 1e6 * (OTA_SUPPLY_CURRENT)
set idd_ua = "$&idd"
let cm1 = (v(x1p) + v(x1n)) / 2
let cm2 = (v(x2p) + v(x2n)) / 2
set biased = 1
if abs(cm1 - 1.2) > 0.05
  set biased = 0
end
if abs(cm2 - 0.85) > 0.05
  set biased = 0
end

* INJECTION
ac dec 40 1 10g
setplot ac1
alter @vt1p[acmag]=0
alter @vt1n[acmag]=0
alter @vt2p[acmag]=0
alter @vt2n[acmag]=0
alter @it1p[acmag]=1
alter @it1n[acmag]=1
alter @it2p[acmag]=1
alter @it2n[acmag]=1
ac dec 40 1 10g

* LOOP GAIN
* T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -vA/vB from the voltage run
* and Ti = iA/iB from the current run (A summing node side, B gate side)
let f = real(frequency)
let nf = length(f)
let tv1 = -(ac1.v(s1p) - ac1.v(s1n)) / (ac1.v(g1p) - ac1.v(g1n))
let ib1d = -(i(vt1p) - i(vt1n))
let ti1 = (2 - ib1d) / ib1d
let t1 = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
let a1 = (ac1.v(x1p) - ac1.v(x1n)) / (ac1.v(g1p) - ac1.v(g1n))
let tv2 = -(ac1.v(s2p) - ac1.v(s2n)) / (ac1.v(g2p) - ac1.v(g2n))
let ib2d = -(i(vt2p) - i(vt2n))
let ti2 = (2 - ib2d) / ib2d
let t2 = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)
let a2 = (ac1.v(x2p) - ac1.v(x2n)) / (ac1.v(g2p) - ac1.v(g2n))

* CROSSOVER
* GBW is |A| f at 2 MHz, on the single-pole slope of the open-loop gain,
* and the lower of the two loads is reported
let pm = vector(2)
let ugf = vector(2)
let gbw = vector(2)
let a0 = vector(2)
let found = vector(2)
let k = 0
while k < 2
  if k = 0
    let tmag = mag(t1)
    let tph = ph(t1) * 180 / pi
    let amag = mag(a1)
  else
    let tmag = mag(t2)
    let tph = ph(t2) * 180 / pi
    let amag = mag(a2)
  end
  let found[k] = 0
  let gfound = 0
  let j = 0
  while j < nf - 1
    if found[k] = 0
      if tmag[j] >= 1
        if tmag[j+1] < 1
          let x = log10(tmag[j]) / (log10(tmag[j]) - log10(tmag[j+1]))
          let ugf[k] = 10^(log10(f[j]) + x * (log10(f[j+1]) - log10(f[j]))) / 1e6
          let dph = tph[j+1] - tph[j]
          if dph > 180
            let dph = dph - 360
          end
          if dph < -180
            let dph = dph + 360
          end
          let pm[k] = 180 + tph[j] + x * dph
          if pm[k] > 180
            let pm[k] = pm[k] - 360
          end
          let found[k] = 1
        end
      end
    end
    if gfound = 0
      if f[j] >= 2e6
        let gbw[k] = amag[j] * f[j] / 1e6
        let gfound = 1
      end
    end
    let j = j + 1
  end
  if gfound = 0
    let found[k] = 0
  end
  let a0[k] = 20 * log10(amag[0])
  let k = k + 1
end

* REPORT
let pm1 = pm[0]
let pm2 = pm[1]
let ugf1 = ugf[0]
let ugf2 = ugf[1]
let gbw1 = gbw[0]
let gbw2 = gbw[1]
echo "int1: pm $&pm1 deg at $&ugf1 MHz, gbw $&gbw1 MHz"
echo "int2: pm $&pm2 deg at $&ugf2 MHz, gbw $&gbw2 MHz"
if $biased = 0
  echo "ERROR: output common mode off its reference, no figures"
else
  if found[0] = 0
    echo "ERROR: int1 loop crossover not found, no figures"
  else
    if found[1] = 0
      echo "ERROR: int2 loop crossover not found, no figures"
    else
      let w = 0
      if pm[1] < pm[0]
        let w = 1
      end
      let pm_deg = pm[w]
      let ugf_mhz = ugf[w]
      let a0_db = a0[w]
      let gbw_mhz = gbw[0]
      if gbw[1] < gbw[0]
        let gbw_mhz = gbw[1]
      end
      echo "pm_deg = $&pm_deg"
      echo "ugf_mhz = $&ugf_mhz"
      echo "a0_db = $&a0_db"
      echo "gbw_mhz = $&gbw_mhz"
      echo "idd_ua = $idd_ua"
    end
  end
end
.endc
.end
