* top level
.subckt waitune inp inn vcm vrefp vrefn clk phi1 phi2 dout vdd vss
* BIAS AND CONTROL VOLTAGES
xbias vc1ref vsum vcm2 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vbn vdd vss wt_bias
xvc1 vc1ref vc1 ib2 vdd vss wt_vcbuf
xvc2 vc2ref vc2 ib3 vdd vss wt_vcbuf
xtune vrefp vrefn vc1 vc2 phi1 phi2 vsum vc2ref vtop vgc vat vbn ib6 ib7 ib8 vdd vss wt_tune

* LOOP FILTER
xint1 inp inn d1p d1n x1p x1n s1p s1n vcm vc1 vc2 vsum vtop vgc vbn ib0 ib4 vdd vss wt_int1
xint2 x1p x1n d2p d2n x2p x2n vcm2 vcm vc1 vc2 vsum vtop vgc vbn ib1 ib5 vdd vss wt_int2

* QUANTISER AND DAC
xcomp x2p x2n d2p d2n clk q qb vdd vss wt_comp
xretime q clk dout doutb vdd vss wt_retime
xsw1 dout doutb vrefp vrefn d1p d1n vdd vss wt_dacsw
xsw2 dout doutb vrefp vrefn d2p d2n vdd vss wt_dacsw w=16

* reference decoupling, 7.2 pF a line
xcdvrefp0 vrefp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdvrefp1 vrefp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdvrefp2 vrefp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdvrefp3 vrefp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdvrefn0 vrefn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdvrefn1 vrefn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdvrefn2 vrefn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdvrefn3 vrefn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
