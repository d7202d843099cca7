.subckt wt_vcbuf vref vout ib vdd vss

* BIAS
* ib termination, long for matching
xnib ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half of ib to the pmos reference
xnref pb ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpref pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail, 35 units: about 77 uA, as much as the supply budget allows for noise
xptail tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ERROR AMPLIFIER
* The pair is standard-vt so that its sources sit about 1 V above vref, which
* leaves room for the pass gate at vref = 60 mV. Its body is tied to the tail
* in an own n-well.
* sense input, area for flicker; longer l drops ft (30 MHz) into the crossover
xpm dm vout tail tail sky130_fd_pr__pfet_01v8 w=800 l=1.2 nf=16 ad=232 as=232 pd=1600.58 ps=1600.58
* reference input, matched to xpm
xpp a vref tail tail sky130_fd_pr__pfet_01v8 w=800 l=1.2 nf=16 ad=232 as=232 pd=1600.58 ps=1600.58
* mirror, long and degenerated so its noise stays below the pair's
xnm dm dm sm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xno a dm so vss sky130_fd_pr__nfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
* degeneration, 3.2 kohm each
xrm sm vss vss sky130_fd_pr__res_high_po_0p35 l=2.2
xro so vss vss sky130_fd_pr__res_high_po_0p35 l=2.2

* PASS DEVICE
* 1.5 mA at 60 mV with the gate below 0.9 V, short for a small gate load
xpass vout a vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=32 ad=92.8 as=92.8 pd=640.58 ps=640.58

* COMPENSATION
* The capacitor from vout to the pass gate closes a fast local loop around
* the pass device, which lowers the output resistance near crossover. The
* series resistor moves its zero into the left half plane.
* nulling resistor, 2.1 kohm
xrff ffm a vss sky130_fd_pr__res_high_po_1p41 l=8
* 2.5 pF
xcff0 vout ffm sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcff1 vout ffm sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* DECOUPLING
* vout runs to every quad source on its line. That long wire is part of the
* quad load in the testbench.
* 1.8 pF on top of the quad sources; more costs phase margin at light load
xcd0 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
