* drain common-mode loop amplifier: holds the replica drains at vat by setting vtop
.subckt wt_dloop dp dn vat vtop iba vdd vss
* BIAS, iba 5 uA
xmai iba iba vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt1 atail1 iba vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA tail
xmt2 atail2 iba vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA tail

* INPUT PAIRS, one per drain against vat
* The replica drains sit about 80 mV apart with the signal current; one pair across
* the two drains would switch over and sense only the higher one. Summed outputs
* give the average without loading the drains.
xmaa ad1 dp atail1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmra ad2 vat atail1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmab ad1 dn atail2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrb ad2 vat atail2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SYMMETRIC OUTPUT, so vtop can reach 0.2 V at ss_cold
xmpa ad1 ad1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb ad2 ad2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpo vtop ad1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpn an ad2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd an an vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmno vtop an vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcvt vtop vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ dominant pole
.ends
