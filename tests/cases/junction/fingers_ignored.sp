* fingers_ignored.sp: a 60-finger device counted as one wide diffusion
.subckt pair a b t vss
XM1 a b t vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=87 as=87 pd=600.58 ps=600.58
.ends pair
