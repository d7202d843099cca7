* master tuning loop: replica unit against a switched-capacitor resistor
.subckt wt_tune vrefp vrefn vc1 vc2 phi1 phi2 vsum vc2ref vtop vgc vbn ibg ibc ibt iba vdd vss
* BIAS, vbn is the 5 uA nmos diode every base sink copies
xmg ibg ibg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrat vdd vat vss sky130_fd_pr__res_high_po w=0.35 l=108 $ 0.55 V below vdd at 5 uA
xmgc vgc vgc vat vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode replica, same density as the fold cascodes
xmgs vgc ibg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REPLICA UNIT, CHOPPED
* The replica's 24 uA of signal rides on 230 uA of top-source current, so top and sink
* mismatch would detune every integrator. Both ends of the unit are swapped at every
* rising edge of phi1, and that error alternates and averages out on the filter caps.
xchop chb phi1b ch chb vdd vss wt_retime
xgsw ch chb vrefp vrefn gx gy vdd vss wt_dacsw w=50
xq da db gx gy vc1 vc2 vss wt_quad w=16 l=8
xf da db fa fb vtop vgc vdd vss wt_fold wt=192 wc=40
xcm fa fb fa fb vsum vbn ibc vdd vss wt_cmloop s=1.5
xk1 sp ch fa vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xk2 sn ch fb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xk3 sp chb fb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xk4 sn chb fa vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* drain common-mode loop, sets vtop for every top source
* symmetric mirrors so vtop can reach 0.2 V at ss_cold
xmai iba iba vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmat atail iba vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA tail
xmaa ad1 da atail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmab ad1 db atail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmar ad2 vat atail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa ad1 ad1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb ad2 ad2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpo vtop ad1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpn an ad2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd an an vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmno vtop an vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcvt vtop vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ dominant pole of the drain loop

* SWITCHED-CAPACITOR RESISTOR
* Cs = G1/(2 fs) a side; each phi2 the plates swap references, so 0.5 V of charge a side is moved
* low-threshold switches: a regular pair leaves a dead band near 0.95 V at 1.7 V supply
xmi1n phi1b phi1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1p phi1b phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi2n phi2b phi2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2p phi2b phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1an pa phi1 vrefp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1ap pa phi1b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2an qa phi1 vsum vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2ap qa phi1b vsum vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs3an pa phi2 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3ap pa phi2b vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs4an qa phi2 sn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4ap qa phi2b sn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs1bn pb phi1 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1bp pb phi1b vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2bn qb phi1 vsum vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2bp qb phi1b vsum vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs3bn pb phi2 vrefp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3bp pb phi2b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs4bn qb phi2 sp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4bp qb phi2b sp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcsa pa qa sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcsb pb qb sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* summing-node filter, 10 pF a side against the 0.7 pC packets
xcfa sp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcfb sn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* TUNING AMPLIFIER, long pair for 5 uS so the loop crosses near 200 kHz
xmti ibt ibt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtt ttail ibt vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 uA tail
xmta ta sn ttail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtb tb sp ttail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpta ta ta vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmptb tb tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpma tn ta vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpmb vc2ref tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn tn tn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, output swings to 0.1 V
xmto vc2ref tn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcl vc2ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2 vc2ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl3 vc2ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* CLAMP, vc2 - vc1 held between 60 and 320 mV
* each limit is a comparator steering 3 uA, so the clamp leaks nothing into the loop inside the range
xmcs cs ibg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA for the two thresholds
xmcd cs cs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcl slo cs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA
xrlo slo vc1 vss sky130_fd_pr__res_high_po w=0.35 l=23 $ 60 mV
xmch shi cs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrhi shi vc1 vss sky130_fd_pr__res_high_po w=0.35 l=125 $ 320 mV
xmct ctail cs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ comparator tails
xmlo1 lod vc2ref ctail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlo2 loo slo ctail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlo3 lod lod vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlo4 loo lod vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcsrc lsrc cs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lower clamp current
xmlo5 lsrc lo_g vc2ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lower comparator output inverted: high when vc2 is below the limit
xmlo6 lo_g loo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlo7 lo_g cs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmct2 htail cs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhi1 hid vc2ref htail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhi2 hio shi htail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhi3 hid hid vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhi4 hio hid vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhi5 vc2ref hio hsnk vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhi6 hsnk ibg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ upper clamp current
.ends
