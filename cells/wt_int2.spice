* second integrator: two units from x1, two on the dac, C2
.subckt wt_int2 x1p x1n dacp dacn x2p x2n vocm vcm vc1 vc2 vsum vtop vgc vbn ibo ibc vdd vss
* INPUT AND DAC CELLS, units at one eighth of int1
xa1 da db x1p x1n vc1 vc2 vss wt_quad w=2 l=8
xa2 da db x1p x1n vc1 vc2 vss wt_quad w=2 l=8
xd1 da db dacn dacp vc1 vc2 vss wt_quad w=2 l=8
xd2 da db dacn dacp vc1 vc2 vss wt_quad w=2 l=8

* RETURN PATH, 88 uA of quad current a side plus 20 uA through the cascodes
xf da db s2n s2p vtop vgc vdd vss wt_fold wt=92 wc=18
* base sinks at one fifth: at full strength the loop rested 77 mV low at ss_hot_rc_low
* The cm loop crosses at 20 to 40 MHz on about 1.3 pF a side, so its trim mirror is 1 um
* long, which puts the vtrim pole well above that. The sinks' extra flicker reaches the
* input only through int1's gain.
xcm s2p s2n s2p s2n vsum vbn ibc vdd vss wt_cmloop s=1.2 kb=0.2 lt=1

* INTEGRATOR, b1 = 0.75 from x1 and b2 = 0.375 from the dac
* 40 uA output sinks, against about 24 uA of peak int2 current through C2, and its own
* Rz (3.7 kohm) and Cc (0.7 pF), since the defaults are set for the drawn int1
xota s2p s2n x2p x2n vocm ibo vdd vss wt_ota cc_w=18.5 cc_l=18.5 rz_l=2.75 no=8
* C2 = 1.0 pF a side
xc2p x2p s2n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc2n x2n s2p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcws2p s2p vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcws2n s2n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* START-UP PULL
* With x1 on a rail the int2 quads take more than the top sources give, the cascodes
* starve, and the base sinks hold s2p and s2n at ground with the OTA input pair off. That
* state is stable. Each follower sources current only below about 0.65 V, and sits 0.2 V
* under threshold at the 0.85 V operating point.
xpullp vdd vcm s2p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpulln vdd vcm s2n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
