* times_m.sp: areas multiplied by m, which the instance multiplier does again
.subckt mirror ib cs vss
XMD ib ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT cs ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=8 mult=8 ad=23.2 as=23.2 pd=164.64 ps=164.64
.ends mirror
