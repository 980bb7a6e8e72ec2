* complete.sp: every MOSFET with its junction areas
.subckt good a b c vdd vss m=1
XM1 a b c vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m={m} mult={m} ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 b a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2
+ ad=1.16 as=1.16
+ pd=8.58 ps=8.58
XM3 c a vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98 $ pair
* XM4 c a vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60
XM5 c b vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM6 a c vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
XR1 vdd a vss sky130_fd_pr__res_high_po w=2.85 l=6.64
.ends good
