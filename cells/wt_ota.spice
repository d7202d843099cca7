.subckt wt_ota inp inn outp outn vocm ib vdd vss cc_w=19.5 cc_l=19.5 rz_l=2.0 no=20

* BIAS
* ib termination, 5 uA unit device
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input tail, 8 units for 40 uA
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
* fixed load bias, 1 unit
xmpn pbias ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* fixed load diode, 5 uA, mirrored 1:2
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT STAGE
* An NMOS pair is used because its tail still sits at 0.22 V with 0.80 V
* input at ss_cold, where a PMOS pair and its tail would need over 1.7 V.
* input pair, weak inversion for gm and 1/f area
xm1 o1n inp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm2 o1p inn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
* CMFB-driven load, 10 uA, mirrors cmfb diode 1:1
xm3 o1n cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 o1p cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* fixed load, 10 uA, halves the CMFB loop gain
xm3f o1n pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4f o1p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OUTPUT STAGE
* driver, vdsat 0.1 V for 1.5 V out at 1.7 V supply
xm5 outp o1n vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.3 ad=29 as=29 pd=200.58 ps=200.58
xm6 outn o1p vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.3 ad=29 as=29 pd=200.58 ps=200.58
* sink, no units of 5 uA; int1 needs 100 uA for the dac's G1 x 1 V through C1
xm7 outp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={no}
xm8 outn ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={no}

* COMPENSATION
* Rz (2.85 kohm, about 5/gm of the driver) moves the zero into the left half
* plane, near the output pole that the int1 load sets.
xrzp o1n zero_p vss sky130_fd_pr__res_high_po_0p35 l={rz_l}
xrzn o1p zero_n vss sky130_fd_pr__res_high_po_0p35 l={rz_l}
* Miller cap, 0.77 pF for GBW above 65 MHz at ss_hot (69 MHz in the drawn int1)
xccp zero_p outp sky130_fd_pr__cap_mim_m3_1 w={cc_w} l={cc_l}
xccn zero_n outn sky130_fd_pr__cap_mim_m3_1 w={cc_w} l={cc_l}

* CMFB SENSE
* 300 kohm a side, light against the driver output resistance
xrsp outp sense vss sky130_fd_pr__res_high_po_0p35 l=300
xrsn outn sense vss sky130_fd_pr__res_high_po_0p35 l=300
* 0.1 pF bypass, keeps the sense pole out of the CMFB loop
xcsp outp sense sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn outn sense sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* CMFB AMPLIFIER
* tail, 4 units for 20 uA
xmct cmtail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
* lvt pair, works from 0.85 to 1.2 V common mode
xmca cmfb sense cmtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcb cmref vocm cmtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* diodes, lvt so the pair drains stay above 0.8 V
xmcd cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmce cmref cmref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* outp and outn run to the next stage, and that wire is part of the load
* the testbenches place on them
.ends
