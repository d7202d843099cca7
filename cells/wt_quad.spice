* cross-coupled square-law quad, drain a = gx on vc1 + gy on vc2
.subckt wt_quad da db gx gy vc1 vc2 vss w=16 l=8
* w*l >= 120 um^2 for 0.5 mV sigma against the replica; w/l 2 gives K = 245 uA/V^2
xm2 da gx vc1 vss sky130_fd_pr__nfet_01v8_lvt w={w} l={l} ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xm4 da gy vc2 vss sky130_fd_pr__nfet_01v8_lvt w={w} l={l} ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xm1 db gx vc2 vss sky130_fd_pr__nfet_01v8_lvt w={w} l={l} ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
xm3 db gy vc1 vss sky130_fd_pr__nfet_01v8_lvt w={w} l={l} ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}
.ends
