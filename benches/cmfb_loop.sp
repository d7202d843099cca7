OTA output common-mode loop gain with the int1 and int2 integrator loads

* SUPPLIES AND REFERENCES
vsup vdd 0 {vdd}
vddb vddb 0 {vdd}
vsum vsum 0 0.85
vocm1 vocm1 0 dc 1.2 ac 1
vocm2 vocm2 0 dc 0.85 ac 1
vdrain vdrain 0 1.2
vc1 vc1 0 0.08
vc2 vc2 0 0.27
ib1 vddb ib1 5u
ib2 vddb ib2 5u

* INT1, with the default compensation as wt_int1 has it
xota1 s1p s1n x1p x1n vocm1 ib1 vdd 0 wt_ota
rb1p s1p vsum 1e9
rb1n s1n vsum 1e9
xc1p x1p s1n sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=8
xc1n x1n s1p sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=8
xcs1p s1p 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=2
xcs1n s1n 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=2
xq1 vdrain vdrain x1p x1n vc1 vc2 0 wt_quad w=2 l=8
xq2 vdrain vdrain x1p x1n vc1 vc2 0 wt_quad w=2 l=8
xq3 vdrain vdrain x1p x1n vc1 vc2 0 wt_quad w=2 l=8

* INT2, with its own compensation and output units as wt_int2 has them
xota2 s2p s2n x2p x2n vocm2 ib2 vdd 0 wt_ota cc_w=18.5 cc_l=18.5 rz_l=2.75 no=8
rb2p s2p vsum 1e9
rb2n s2n vsum 1e9
xc2p x2p s2n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc2n x2n s2p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcs2p s2p 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=2
xcs2n s2n 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=2
* comparator input
xck2p x2p 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck2n x2n 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.control
set num_threads=1
save v(x1p) v(x1n) v(x2p) v(x2n) v(vocm1) v(vocm2) v(xota1.sense) v(xota2.sense)

* OPERATING POINT
op
let cm1 = (v(x1p) + v(x1n)) / 2
let cm2 = (v(x2p) + v(x2n)) / 2
set biased = 1
if abs(cm1 - 1.2) > 0.05
  set biased = 0
end
if abs(cm2 - 0.85) > 0.05
  set biased = 0
end

* LOOP GAIN
* The sense node is inside the cell, so the loop cannot be cut from here.
* vocm and the sense node drive the two gates of the CMFB pair, so the loop
* gain follows from the closed loop as T = H / (1 - H), H = v(sense)/v(vocm).
* Near crossover this reads 1 to 3 degrees above a cut at the pair gate.
ac dec 40 1 10g
let f = real(frequency)
let nf = length(f)
let h1 = v(xota1.sense) / v(vocm1)
let h2 = v(xota2.sense) / v(vocm2)
let t1 = h1 / (1 - h1)
let t2 = h2 / (1 - h2)

* CROSSOVER
let pm = vector(2)
let ugf = vector(2)
let found = vector(2)
let k = 0
while k < 2
  if k = 0
    let tmag = mag(t1)
    let tph = ph(t1) * 180 / pi
  else
    let tmag = mag(t2)
    let tph = ph(t2) * 180 / pi
  end
  let found[k] = 0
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
    let j = j + 1
  end
  let k = k + 1
end

* REPORT
let pm1 = pm[0]
let pm2 = pm[1]
let ugf1 = ugf[0]
let ugf2 = ugf[1]
echo "vocm 1.2 V: pm $&pm1 deg at $&ugf1 MHz"
echo "vocm 0.85 V: pm $&pm2 deg at $&ugf2 MHz"
if $biased = 0
  echo "ERROR: output common mode off its reference, no figures"
else
  if found[0] = 0
    echo "ERROR: vocm 1.2 V loop crossover not found, no figures"
  else
    if found[1] = 0
      echo "ERROR: vocm 0.85 V loop crossover not found, no figures"
    else
      let w = 0
      if pm[1] < pm[0]
        let w = 1
      end
      let pm_deg = pm[w]
      let ugf_mhz = ugf[w]
      echo "pm_deg = $&pm_deg"
      echo "ugf_mhz = $&ugf_mhz"
    end
  end
end
.endc
.end
