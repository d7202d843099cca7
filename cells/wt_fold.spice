* folded-cascode return path from the quad drains to the summing nodes
.subckt wt_fold da db sp sn vtop vgc vdd vss wt=192 wc=28
* top sources, 1.2 uA/um; 0.2 V across the poly keeps their noise near 4kT/R
xra vdd ta vss sky130_fd_pr__res_high_po w={wt/96} l=4.4
xrb vdd tb vss sky130_fd_pr__res_high_po w={wt/96} l=4.4
xmta da vtop ta vdd sky130_fd_pr__pfet_01v8_lvt w={wt} l=0.5 ad={wt*0.29} as={wt*0.29} pd={2*wt+0.58} ps={2*wt+0.58}
xmtb db vtop tb vdd sky130_fd_pr__pfet_01v8_lvt w={wt} l=0.5 ad={wt*0.29} as={wt*0.29} pd={2*wt+0.58} ps={2*wt+0.58}

* cascodes, 1.25 uA/um at low Vdsat so the drain stays 0.3 V above the summing node
xmca sp vgc da vdd sky130_fd_pr__pfet_01v8_lvt w={wc} l=0.5 ad={wc*0.29} as={wc*0.29} pd={2*wc+0.58} ps={2*wc+0.58}
xmcb sn vgc db vdd sky130_fd_pr__pfet_01v8_lvt w={wc} l=0.5 ad={wc*0.29} as={wc*0.29} pd={2*wc+0.58} ps={2*wc+0.58}
.ends
