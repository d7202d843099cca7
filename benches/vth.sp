vth: thresholds of the low-threshold devices, for the headroom table
vdd vdd 0 {vdd}
vgn gn 0 0.6
vdn dn 0 0.9
xmn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
vgp gp 0 {vdd-0.6}
vdp dp 0 {vdd-0.9}
xmp dp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
.control
set num_threads=1
op
let vtn = @m.xmn.msky130_fd_pr__nfet_01v8_lvt[vth]
let vtp = @m.xmp.msky130_fd_pr__pfet_01v8_lvt[vth]
echo "vth_nfet_lvt_v = $&vtn"
echo "vth_pfet_lvt_v = $&vtp"
.endc
.end
