* zero_areas.sp: perimeters left at the kit's default of zero
.subckt zero a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0 ps=0
.ends zero
