* wt_comp: StrongARM comparator with a weighted second pair and an SR latch
.subckt wt_comp inp inn k0p k0n clk q qb vdd vss kr=0.32 wk=9.5

* MAIN PAIR
* 8 x 0.5 um for a 3.9 mV pair sigma. The low-Vt pair keeps more overdrive at
* 0.85 V, so its gain tracks the k0 pair's over temperature (r from 0.29 to 0.35
* over the corners, against 0.28 to 0.38 with the regular device).
xm1 dp inp tm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 dn inn tm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail, short for a low source node
xm0 tm clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* K0 PAIR
* The pair sits at 1.2 V, so it carries more current per width than the main pair.
* Its width is kr*wk, with wk fitted at tt for kr = 0.32; r grows only as about the
* square root of the width, so refit wk for another kr. The drains are crossed so
* that the pair subtracts.
xm3 dn k0p tk vss sky130_fd_pr__nfet_01v8 w={kr*wk} l=0.5 ad={kr*wk*0.29} as={kr*wk*0.29} pd={2*kr*wk+0.58} ps={2*kr*wk+0.58}
xm4 dp k0n tk vss sky130_fd_pr__nfet_01v8 w={kr*wk} l=0.5 ad={kr*wk*0.29} as={kr*wk*0.29} pd={2*kr*wk+0.58} ps={2*kr*wk+0.58}
* own tail, away from the main pair's 0.85 V common mode
xm5 tk clk vss vss sky130_fd_pr__nfet_01v8 w={kr*wk/3} l=0.15 ad={kr*wk/3*0.29} as={kr*wk/3*0.29} pd={2*kr*wk/3+0.58} ps={2*kr*wk/3+0.58}

* LATCH
* short devices for regeneration speed
xm6 xa xb dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7 xb xa dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 xa xb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9 xb xa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET
* small, 15 ns to precharge
xm10 xa clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm11 xb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm12 dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm13 dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Shorting dp to dn during reset leaves no differential charge to kick back at the next edge.
xm14 dp clk dn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT INVERTERS
* The latch nodes see only these inverters, which start every cycle from the same
* state. A NAND latch straight on xa and xb loaded them by its held state and gave
* 9 mV of hysteresis. Minimum size keeps the load on xa and xb small.
xm15 ya xa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm16 ya xa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm17 yb xb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm18 yb xb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR LATCH
* NOR pair. ya high sets q, yb high resets it, and both stay low while clk is low.
* series PMOS doubled
xm19 qb ya vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm20 qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm21 qb ya sa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm22 sa q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm23 q yb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm24 q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm25 q yb sb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm26 sb qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends wt_comp
