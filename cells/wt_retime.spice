* wt_retime: falling-edge retiming flop with matched complementary drivers
.subckt wt_retime d clk q qb vdd vss wp=48 wn=24

* FLOP ON THE FALLING EDGE, synthesised from waitune_retime
* rst is tied to vss because the analog top has no reset port. The flop's dout is the
* same net as its line_p, so dout is left on a node of its own (qd).
xff clk vss d qd qf qfn vdd vss wt_retime_flop

* EDGE ALIGNMENT
* qfn lags qf by one inverter. The weak cross-coupled pair pulls the
* two split nodes through together, so q and qb cross within about 60 ps at tt.
xsa qf vss vss vdd vdd na sky130_fd_sc_hd__inv_2
xsb qfn vss vss vdd vdd nb sky130_fd_sc_hd__inv_2
xka na vss vss vdd vdd nb sky130_fd_sc_hd__inv_1
xkb nb vss vss vdd vdd na sky130_fd_sc_hd__inv_1

* PREDRIVERS
* fanout about 8 into the line drivers; drawn as two fingered devices, not as the
* kit's inv_8, whose 16 parallel devices only add simulation time
xpan pa na vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=8 ad=1.51 as=1.51 pd=10.98 ps=10.98
xpap pa na vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpbn pb nb vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=8 ad=1.51 as=1.51 pd=10.98 ps=10.98
xpbp pb nb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* LINE DRIVERS
* About 1 pF a line (gates of two w=100 wt_dacsw, one w=16 and the wire). Sized
* for the 1 ns settling at ss_cold, including the flop.
xpq qb pa vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=8 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xnq qb pa vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=4 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xpr q pb vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=8 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xnr q pb vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=4 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends wt_retime
