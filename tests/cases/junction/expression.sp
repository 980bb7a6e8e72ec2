* expression.sp: an area the test can't read
.subckt expr a b vss m=1
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={0.29*2} as=0.58 pd=4.58 ps=4.58
.ends expr
