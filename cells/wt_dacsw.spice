* wt_dacsw: reference switches for one DAC cell
.subckt wt_dacsw d db vrefp vrefn outp outn vdd vss w=100
* Every switch is a lone PMOS. An NMOS would see at most 0.45 V of gate drive at
* vrefp and 0.75 V at vrefn, and it would add gate load without lowering the on
* resistance. w=100 suits two w=16 quads a line (2.8 pF), w=16 one int2 line (0.4 pF).
* d and db must cross within about 50 ps. The outgoing switch then opens before the
* incoming one conducts, so no charge passes between the references.

* VREFP SWITCHES
* about 100 ohm at 1.45 V in ss_cold
xpa outp db vrefp vdd sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xpd outn d vrefp vdd sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}

* VREFN SWITCHES
* about 90 ohm at 0.95 V in ss_cold, where the regular PMOS is nearly off
xpb outp d vrefn vdd sky130_fd_pr__pfet_01v8_lvt w={2*w} l=0.35 ad={2*w*0.29} as={2*w*0.29} pd={4*w+0.58} ps={4*w+0.58}
xpc outn db vrefn vdd sky130_fd_pr__pfet_01v8_lvt w={2*w} l=0.35 ad={2*w*0.29} as={2*w*0.29} pd={4*w+0.58} ps={4*w+0.58}
.ends wt_dacsw
