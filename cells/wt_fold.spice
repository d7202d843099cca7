* folded-cascode return path from the quad drains to the summing nodes
.subckt wt_fold da db sp sn vtop vgc vdd vss wt=192 wc=28 wx={wt}
* TOP SOURCES
* wt sets the current a side, 1.2 uA per um of wt. Each source is two w=wt l=1 devices, which
* is 4x the area of one l=0.5 device at the same current density, against flicker. Two devices
* keep int1's width inside the kit's largest bin (1010 um).
* 0.2 V across the poly at 85 C and 0.24 V at ss_cold, -20 C, where the drains sit only
* 0.43 V below vdd. More poly leaves the top devices near triode there.
xra vdd ta vss sky130_fd_pr__res_high_po w={wt/96} l=4.4
xrb vdd tb vss sky130_fd_pr__res_high_po w={wt/96} l=4.4
xmta0 da vtop ta vdd sky130_fd_pr__pfet_01v8_lvt w={wt} l=1 ad={wt*0.29} as={wt*0.29} pd={2*wt+0.58} ps={2*wt+0.58}
xmta1 da vtop ta vdd sky130_fd_pr__pfet_01v8_lvt w={wt} l=1 ad={wt*0.29} as={wt*0.29} pd={2*wt+0.58} ps={2*wt+0.58}
xmtb0 db vtop tb vdd sky130_fd_pr__pfet_01v8_lvt w={wt} l=1 ad={wt*0.29} as={wt*0.29} pd={2*wt+0.58} ps={2*wt+0.58}
xmtb1 db vtop tb vdd sky130_fd_pr__pfet_01v8_lvt w={wt} l=1 ad={wt*0.29} as={wt*0.29} pd={2*wt+0.58} ps={2*wt+0.58}

* cascodes, 1.25 uA/um at low Vdsat so the drain stays 0.3 V above the summing node
xmca sp vgc da vdd sky130_fd_pr__pfet_01v8_lvt w={wc} l=0.5 ad={wc*0.29} as={wc*0.29} pd={2*wc+0.58} ps={2*wc+0.58}
xmcb sn vgc db vdd sky130_fd_pr__pfet_01v8_lvt w={wc} l=0.5 ad={wc*0.29} as={wc*0.29} pd={2*wc+0.58} ps={2*wc+0.58}

* DRAIN STIFFENING
* The output conductance on the quad drains (top sources and quads) takes about 7 % of the
* signal at tt, and with the cascodes' current-dependent 1/gm that share compresses the
* cell by 1.5 points. A cross-coupled pair cancels most of it for the differential signal
* only, so the drain loop still sets the common mode. Pair and tail scale with wt.
xmxa da db nx vss sky130_fd_pr__nfet_01v8_lvt w={wx/13.5} l=4 ad={wx/13.5*0.29} as={wx/13.5*0.29} pd={2*wx/13.5+0.58} ps={2*wx/13.5+0.58} $ weak inversion, long against flicker on the drains
xmxb db da nx vss sky130_fd_pr__nfet_01v8_lvt w={wx/13.5} l=4 ad={wx/13.5*0.29} as={wx/13.5*0.29} pd={2*wx/13.5+0.58} ps={2*wx/13.5+0.58}
xrx nx vss vss sky130_fd_pr__res_high_po w={wx/219} l=532 $ tail 10 uA at wt=537
.ends
