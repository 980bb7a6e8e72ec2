* continuation_short.sp: areas split over continuation lines, ps missing
.subckt split a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8
+ w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58
.ends split
