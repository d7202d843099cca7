* wt_int1 flattened in the form of its extraction: flat devices, nets of the schematic
* with '/' as '_', wiring capacitance to vss
.subckt wt_int1 inp inn dacp dacn x1p x1n s1p s1n vocm vc1 vc2 vsum vtop vgc vbn ibo ibc vdd vss
X0 xcm_rsb vss vss sky130_fd_pr__res_high_po w=2.8 l=40
X1 x1n ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X2 s1n vgc da vdd sky130_fd_pr__pfet_01v8_lvt w=127 l=0.5 ad=36.83 as=36.83 pd=254.58 ps=254.58
X3 x1n ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X4 x1n ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X5 x1p ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X6 db inn vc1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
X7 x1n ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X8 xcm_rsa vss vss sky130_fd_pr__res_high_po w=2.8 l=40
X9 x1p xota_sense vss sky130_fd_pr__res_high_po_0p35 l=300
X10 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
X11 da inp vc1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
X12 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
X13 xota_tail ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X14 x1n ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X15 x1n ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X16 xota_cmref vocm xota_cmtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
X17 xota_o1p s1n xota_tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
X19 da inn vc2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
X20 s1n xcm_vtrim xcm_rkb vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
X21 xota_o1p xota_pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
X22 xota_tail ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X23 x1p ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X24 xota_cmtail ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X25 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
X26 x1n ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X27 x1p ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X28 da vtop xf_ta vdd sky130_fd_pr__pfet_01v8_lvt w=571 l=0.5 ad=165.59 as=165.59 pd=1142.58 ps=1142.58
X29 xcm_vtrim xcm_d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
X30 x1n ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X31 x1p ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X32 xcm_d2 vsum xcm_tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
X33 x1p ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X34 xcm_d1 s1p xcm_tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
X35 xota_pbias ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X36 db inp vc2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
X37 xota_tail ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X38 xota_o1n xota_pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
X39 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=29 l=29
X40 x1p ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X41 db dacn vc2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
X42 x1n ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X43 s1p vbn xcm_rsa vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
X44 x1n ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X45 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
X47 x1n ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X48 x1n ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X49 x1n ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X50 xcm_d1 s1n xcm_tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
X51 xcm_rkb vss vss sky130_fd_pr__res_high_po w=7 l=40
X52 s1n vbn xcm_rsb vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
X53 x1p ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X54 ibo ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X55 x1n ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X56 x1p ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X57 xota_o1n xota_cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
X58 xota_tail ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X59 xota_cmfb xota_sense xota_cmtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
X60 x1n ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X61 x1n ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X62 xcm_tail ibc vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
X63 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=29 l=29
X64 x1p ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X65 x1p ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X66 xota_tail ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X67 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=29 l=29
X68 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=29 l=29
X69 x1p ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X70 xcm_vtrim xcm_vtrim xcm_rd vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
X71 xota_zero_p x1p sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
X72 xota_cmfb xota_cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
X73 xota_cmtail ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X74 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=29 l=29
X75 xota_o1n s1p xota_tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
X76 xcm_d1 xcm_d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
X77 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=29 l=29
X78 xota_o1n xota_zero_p vss sky130_fd_pr__res_high_po_0p35 l=2.75
X79 vdd xf_tb vss sky130_fd_pr__res_high_po w=5.94792 l=4.4
X80 xcm_d2 xcm_d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
X81 x1n ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X82 xota_tail ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X83 xota_o1p xota_zero_n vss sky130_fd_pr__res_high_po_0p35 l=2.75
X84 x1n xota_sense sky130_fd_pr__cap_mim_m3_1 w=7 l=7
X85 x1p ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X86 ibc ibc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
X87 xota_cmref xota_cmref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
X88 xota_tail ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X89 s1p vgc db vdd sky130_fd_pr__pfet_01v8_lvt w=127 l=0.5 ad=36.83 as=36.83 pd=254.58 ps=254.58
X90 x1p ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X91 da dacp vc2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
X92 x1p xota_sense sky130_fd_pr__cap_mim_m3_1 w=7 l=7
X93 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=29 l=29
X94 s1p x1n sky130_fd_pr__cap_mim_m3_1 w=29 l=29
X95 xota_zero_n x1n sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
X96 x1p ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X97 xota_cmtail ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X98 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
X99 x1n xota_sense vss sky130_fd_pr__res_high_po_0p35 l=300
X100 x1n ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X101 s1p xcm_vtrim xcm_rka vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
X102 db vtop xf_tb vdd sky130_fd_pr__pfet_01v8_lvt w=571 l=0.5 ad=165.59 as=165.59 pd=1142.58 ps=1142.58
X103 x1p ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X104 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
X105 x1n xota_o1p vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.3 ad=29 as=29 pd=200.58 ps=200.58
X106 x1p ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X107 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
X108 xcm_rka vss vss sky130_fd_pr__res_high_po w=7 l=40
X109 da dacn vc1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
X110 x1p xota_o1n vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.3 ad=29 as=29 pd=200.58 ps=200.58
X111 x1p ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X112 db dacp vc1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
X113 da dacn vc1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
X114 xcm_rd vss vss sky130_fd_pr__res_high_po w=1.75 l=40
X115 x1p ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X116 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
X117 db dacp vc1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
X118 x1p ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X119 xota_pbias xota_pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X120 vdd xf_ta vss sky130_fd_pr__res_high_po w=5.94792 l=4.4
X121 x1p ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X122 xota_cmtail ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X123 da dacp vc2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
X124 db dacn vc2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
X125 x1n ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X126 xota_o1p xota_cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
X127 xota_tail ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X128 x1n ibo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
C0 da vss 5.08f
C1 dacn vss 11f
C2 dacp vss 6.21f
C3 db vss 2.41f
C4 ibc vss 5.12f
C5 ibo vss 3.7f
C6 inn vss 2.07f
C7 inp vss 5.45f
C8 s1n vss 6.83f
C9 s1p vss 8.62f
C10 vbn vss 11.8f
C11 vc1 vss 8.35f
C12 vc2 vss 4.88f
C13 vdd vss 3.15f
C14 vgc vss 1.45f
C15 vocm vss 2.24f
C16 vsum vss 8.07f
C17 vtop vss 0.639f
C18 x1n vss 10.1f
C19 x1p vss 2.6f
C20 xcm_d1 vss 3.74f
C21 xcm_d2 vss 2.18f
C22 xcm_rd vss 6.65f
C23 xcm_rka vss 7.51f
C24 xcm_rkb vss 4.16f
C25 xcm_rsa vss 1.94f
C26 xcm_rsb vss 10.4f
C27 xcm_tail vss 11.4f
C28 xcm_vtrim vss 8.03f
C29 xf_ta vss 9.01f
C30 xf_tb vss 5.75f
C31 xota_cmfb vss 10.5f
C32 xota_cmref vss 11.4f
C33 xota_cmtail vss 8.33f
C34 xota_o1n vss 6.93f
C35 xota_o1p vss 5.08f
C36 xota_pbias vss 5.03f
C37 xota_sense vss 6.04f
C38 xota_tail vss 5.11f
C39 xota_zero_n vss 2.69f
C40 xota_zero_p vss 11.8f
C41 s1p xota_o1n 0.21f
C42 s1n xota_o1p 0.19f
.ends
