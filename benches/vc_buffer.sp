VC1 and VC2 buffers with their quad load

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vsense1 vdd vdd1 0
vsense2 vdd vdd2 0
xbias c1ref sum cm2 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vbn vdd 0 wt_bias
xd2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd6 ib6 ib6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd7 ib7 ib7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd8 ib8 ib8 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd9 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCES
* The source resistors stand for the driving blocks and are kept out of the
* noise figure, which belongs to those blocks. VC2 sits at the top of its
* range, where the quads sink the least current and the pass device has the
* least gain.
vref1 r1s 0 dc 0.08 ac 0
rref1 r1s r1 5k noisy=0
vref2 r2s 0 dc 0.4 ac 0
rref2 r2s r2 5k noisy=0

* BUFFERS
xvc1 r1 vc1 ib0 vdd1 0 wt_vcbuf
xvc2 r2 vc2 ib1 vdd2 0 wt_vcbuf
iz1 0 vc1 dc 0 ac 0
iz2 0 vc2 dc 0 ac 0

* QUAD LOAD
vgx gx 0 1.45
vgy gy 0 0.95
vdr dr 0 1.2
xq1 dr dr gx gy vc1 vc2 0 wt_quad w=16 l=8
xq2 dr dr gx gy vc1 vc2 0 wt_quad w=16 l=8
xq3 dr dr gx gy vc1 vc2 0 wt_quad w=16 l=8
xq4 dr dr gx gy vc1 vc2 0 wt_quad w=16 l=8

.control
set num_threads=1

* OPERATING POINT
op
let err1 = 1000*(v(vc1) - v(r1))
let err2 = 1000*(v(vc2) - v(r2))
let isup = 1e6*i(vsense1)
set err1 = "$&err1"
set err2 = "$&err2"
set isup = "$&isup"
if abs(err1) > 20 or abs(err2) > 20
  echo "ERROR: a buffer does not regulate (vc1 error $&err1 mV, vc2 error $&err2 mV)"
  quit 1
end

* NOISE
* The noise runs come before the save list, which would leave them empty.
noise v(vc1) vref1 dec 10 1e4 1e5
setplot previous
let n1 = 1e9*inoise_spectrum[10]
let m1 = 1e9*inoise_spectrum[0]
set n1 = "$&n1"
set m1 = "$&m1"
noise v(vc2) vref2 dec 10 1e4 1e5
setplot previous
let n2 = 1e9*inoise_spectrum[10]
let m2 = 1e9*inoise_spectrum[0]
set n2 = "$&n2"
set m2 = "$&m2"

save vc1 vc2 r1 r2

* LOOP GAIN
* A unity-gain buffer's loop gain follows from its closed-loop response as
* T = H/(1 - H), so the loop stays closed and the operating point is the real
* one. Against a Tian probe on the sense gate of an opened copy of the cell
* this reads 1 to 3 degrees low.
alter @vref1[acmag] = 1
ac dec 40 1e3 1e9
let h1 = v(vc1)/v(r1)
let t1 = h1/(1 - h1)
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
let fc1 = -1
meas ac fc1 when t1db=0 fall=1
meas ac ph1 find t1ph when t1db=0 fall=1
let pm1 = 180 + ph1
set pm1 = "$&pm1"
set fc1 = "$&fc1"
alter @vref1[acmag] = 0
alter @vref2[acmag] = 1
ac dec 40 1e3 1e9
let h2 = v(vc2)/v(r2)
let t2 = h2/(1 - h2)
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
let fc2 = -1
meas ac fc2 when t2db=0 fall=1
meas ac ph2 find t2ph when t2db=0 fall=1
let pm2 = 180 + ph2
set pm2 = "$&pm2"
set fc2 = "$&fc2"
alter @vref2[acmag] = 0
if $fc1 < 0 or $fc2 < 0
  echo "ERROR: loop gain crossover not found (vc1 $fc1, vc2 $fc2)"
  quit 1
end

* OUTPUT IMPEDANCE
* The two lines do not interact, because every quad device sees only one of
* them at its source, so both are driven in one run. The 1 MHz figure is the
* highest impedance from 1 Hz up to 1 MHz.
alter @iz1[acmag] = 1
alter @iz2[acmag] = 1
ac dec 20 1 1e6
let z1 = mag(v(vc1))
let z2 = mag(v(vc2))
let z1dc = z1[0]
let z2dc = z2[0]
let z1max = vecmax(z1)
let z2max = vecmax(z2)
set z1dc = "$&z1dc"
set z2dc = "$&z2dc"
set z1max = "$&z1max"
set z2max = "$&z2max"
alter @iz1[acmag] = 0
alter @iz2[acmag] = 0

* FIGURES
let fc1m = $fc1/1e6
let fc2m = $fc2/1e6
echo "pm_vc1_deg = $pm1"
echo "pm_vc2_deg = $pm2"
echo "crossover_vc1_mhz = $&fc1m"
echo "crossover_vc2_mhz = $&fc2m"
echo "error_vc1_mv = $err1"
echo "error_vc2_mv = $err2"
echo "supply_ua = $isup"
if $pm1 < $pm2
  echo "pm_deg = $pm1"
  echo "zout_dc_ohm = $z1dc"
  echo "zout_1mhz_ohm = $z1max"
  echo "noise_nv = $n1"
  echo "noise_10khz_nv = $m1"
else
  echo "pm_deg = $pm2"
  echo "zout_dc_ohm = $z2dc"
  echo "zout_1mhz_ohm = $z2max"
  echo "noise_nv = $n2"
  echo "noise_10khz_nv = $m2"
end
.endc
.end
