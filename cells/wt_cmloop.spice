* summing-node common-mode loop: sense on sp, sn; base and trimmed sinks on op, on
.subckt wt_cmloop sp sn op on vsum vbn ib vdd vss s=1
* bias, ib 5 uA
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w={4*s} l=2 ad={4*s*0.29} as={4*s*0.29} pd={8*s+0.58} ps={8*s+0.58}

* sense pair, the two summing nodes against vsum
xm1a d1 sp tail vss sky130_fd_pr__nfet_01v8_lvt w={4*s} l=1 ad={4*s*0.29} as={4*s*0.29} pd={8*s+0.58} ps={8*s+0.58}
xm1b d1 sn tail vss sky130_fd_pr__nfet_01v8_lvt w={4*s} l=1 ad={4*s*0.29} as={4*s*0.29} pd={8*s+0.58} ps={8*s+0.58}
xm2 d2 vsum tail vss sky130_fd_pr__nfet_01v8_lvt w={8*s} l=1 ad={8*s*0.29} as={8*s*0.29} pd={16*s+0.58} ps={16*s+0.58}
xmp2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={2*s} l=1 ad={2*s*0.29} as={2*s*0.29} pd={4*s+0.58} ps={4*s+0.58}

* sensed current folded to an nmos diode
xmp1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={2*s} l=1 ad={2*s*0.29} as={2*s*0.29} pd={4*s+0.58} ps={4*s+0.58}
xmp3 vtrim d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={2*s} l=1 ad={2*s*0.29} as={2*s*0.29} pd={4*s+0.58} ps={4*s+0.58}
xmn3 vtrim vtrim vss vss sky130_fd_pr__nfet_01v8 w={1*s} l=1 ad={1*s*0.29} as={1*s*0.29} pd={2*s+0.58} ps={2*s+0.58}

* trim sinks, 4x the sensed half current
xmka op vtrim vss vss sky130_fd_pr__nfet_01v8 w={4*s} l=1 ad={4*s*0.29} as={4*s*0.29} pd={8*s+0.58} ps={8*s+0.58}
xmkb on vtrim vss vss sky130_fd_pr__nfet_01v8 w={4*s} l=1 ad={4*s*0.29} as={4*s*0.29} pd={8*s+0.58} ps={8*s+0.58}

* base sinks, 12 uA a unit of scale s from the 5 uA diode
xmsa op vbn vss vss sky130_fd_pr__nfet_01v8 w={4.8*s} l=2 ad={4.8*s*0.29} as={4.8*s*0.29} pd={9.6*s+0.58} ps={9.6*s+0.58}
xmsb on vbn vss vss sky130_fd_pr__nfet_01v8 w={4.8*s} l=2 ad={4.8*s*0.29} as={4.8*s*0.29} pd={9.6*s+0.58} ps={9.6*s+0.58}
.ends
