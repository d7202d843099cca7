* first integrator: input cell, dac cell, folded return, cm loop, ota and C1
.subckt wt_int1 inp inn dacp dacn x1p x1n s1p s1n vocm vc1 vc2 vsum vtop vgc vbn ibo ibc vdd vss
* INPUT AND DAC CELLS, the dac cell is two units on swapped lines
xin da db inp inn vc1 vc2 vss wt_quad w=16 l=8
xd1 da db dacn dacp vc1 vc2 vss wt_quad w=16 l=8
xd2 da db dacn dacp vc1 vc2 vss wt_quad w=16 l=8

* RETURN PATH, crossed so that x1 rises with the input
* top sources sized from the replica: 534 uA of quad current a side plus 140 uA through the
* cascodes, against the 56 uA a side that the resting dac cell moves between them
xf da db s1n s1p vtop vgc vdd vss wt_fold wt=571 wc=127
xcm s1p s1n s1p s1n vsum vbn ibc vdd vss wt_cmloop s=5.0

* INTEGRATOR
* the OTA's default compensation is set for the drawn load, where int2's Rz and Cc left
* the extracted loop 50 deg at ff_cold
xota s1p s1n x1p x1n vocm ibo vdd vss wt_ota
* C1 = G1/(2 pi f_u1) = 13.6 pF a side, top plates on the summing nodes
xc1p0 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1p1 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1p2 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1p3 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1p4 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1p5 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1p6 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1p7 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1n0 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1n1 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1n2 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1n3 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1n4 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1n5 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1n6 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1n7 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=29 l=29
.ends
