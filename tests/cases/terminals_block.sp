* ------------------------------------------------------------------------------------------------
* terminals_block.sp: a small block for the terminal reader's tests
* ------------------------------------------------------------------------------------------------
* Known answer in terminals_op.raw: thin XMA 1.3 V (its source 1.5 V above its drain's 0.2 V),
* thin XH.XMB 1.0 V (drain 1.0 V, source 0), thick XMT 3.0 V (drain 3.0 V, bulk 0), diode XDN
* 2.0 V. The resistor and capacitor are in no class.
.subckt toy_half d g s b avdd vss
XMB d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends toy_half

.subckt toy pad core avdd vss
XMA n1 n4 n2 n4 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58
+ ps=2.58
XH  n3 n4 vss n4 avdd vss toy_half
XMT pad avdd core vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDN core pad sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
XR  core n1 vss sky130_fd_pr__res_high_po w=0.35 l=10
XC  n2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends toy
