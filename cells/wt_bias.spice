.subckt wt_bias vc1ref vsum vcm2 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 vdd vss

* CONSTANT-GM CORE
* 5 uA a branch at tt, set by xrs and the 4:1 ratio of xm2 to xm1
* unit nmos, long for matching
xm1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four units
xm2 pb nb ns vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 17.6 kohm
xrs ns vss vss sky130_fd_pr__res_high_po_0p35 l=16.7
* unit pmos, long for output resistance
xm3 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* START-UP
* While the core carries no current, xsu1 holds st high and xsu3 pulls the
* pmos gates down. Once running, xsu2 can sink 5 uA against the 0.5 to
* 0.9 uA of xsu1.
* weak pull-up, w=0.42 falls in a model bin that fails at ss
xsu1 st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
* copy of xm1
xsu2 st nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* kick device
xsu3 pb st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CURRENT OUTPUTS
* Copies of xm4, within 1% from 0.4 to 1.2 V on the pin. Each output runs
* to a distant block, so its wire load sits on the user's diode node.
xo0 ib0 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo1 ib1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo2 ib2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo3 ib3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo4 ib4 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo5 ib5 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo6 ib6 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo7 ib7 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo8 ib8 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo9 ib9 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* COMMON-MODE REFERENCE
* vsum is a weighted sum of vdd and the gate voltage nr of an nmos diode
* that carries the core current. A slow corner lowers vdd and raises nr, a
* fast one does the opposite, so the spread is about half that of a plain
* divider from vdd.
* copy of xm4
xm5 nr pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* copy of xm1
xm6 nr nr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* from vdd, 214 kohm
xra vdd tsum vss sky130_fd_pr__res_high_po_0p35 l=214
* from nr, 53.7 kohm
xrn tsum nr vss sky130_fd_pr__res_high_po_0p35 l=53
* to ground, 290 kohm
xrg tsum vss vss sky130_fd_pr__res_high_po_0p35 l=290
* 20.9 kohm each, so that kick-back on one output stays off the other
xrs1 tsum vsum vss sky130_fd_pr__res_high_po_0p35 l=20
xrs2 tsum vcm2 vss sky130_fd_pr__res_high_po_0p35 l=20
* 1.8 pF filters
xcs1 vsum vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs2 vcm2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VC1 REFERENCE
* Divider from vdd, 80 mV at 1.8 V. The bottom resistor is kept low, since
* its thermal noise (11 nV/rtHz) reaches vc1 through the buffer.
* 164 kohm
xrt vdd vc1ref vss sky130_fd_pr__res_high_po_0p35 l=164
* 7.7 kohm
xrb vc1ref vss vss sky130_fd_pr__res_high_po_0p35 l=6.75
* 3.6 pF filter
xcc1 vc1ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2 vc1ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
