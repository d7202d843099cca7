* The cells of bench noise, with wt_int1 extracted: flat devices, nets of the schematic
.subckt wt_vcbuf vref vout ib vdd vss
xm1 vout vref ib vss sky130_fd_pr__nfet_01v8 w=4 l=1
.ends wt_vcbuf

.subckt wt_int1 inp inn dacp dacn x1p x1n s1p s1n vocm vc1 vc2 vsum vtop vgc vbn ibo ibc vdd vss
X0 da inp vc1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8
X1 db inn vc1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8
X2 da dacn vc2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8
X3 da vtop xf_ta vdd sky130_fd_pr__pfet_01v8_lvt w=571 l=0.5
X4 vdd xf_ta vss sky130_fd_pr__res_high_po w=5.95 l=4.4
X5 s1n vgc da vdd sky130_fd_pr__pfet_01v8_lvt w=127 l=0.5
X6 s1p xcm_vtrim xcm_rka vss sky130_fd_pr__nfet_01v8 w=20 l=4
X7 xota_o1n s1p xota_tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1.5
X8 x1p ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
X9 xcm_d1 s1p xcm_tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1
C0 s1p vss 2.1f
C1 xota_tail vss 0.8f
.ends
