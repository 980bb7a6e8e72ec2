* cml_buf -- resistively loaded CML buffer stage of the predriver chain (fan-up 2: m = 1, 2, 4).
* Non-inverting: in_p high -> out_p high (M1 on in_p pulls out_n down). 4 MOSFETs.
* m scales pair width, tail mirror and 1/R (m parallel load segments): tail = 15*m*ib,
* 0.75 / 1.5 / 3 mA for m = 1 / 2 / 4 with ib = 50 uA.
* Swing per side = 15*m*ib * R_seg/m = 15*ib*R_seg. The bias block sets ib = V_ref / (24*R_seg)
* with V_ref = 0.6 vdd across a replica of 24 series segments of this same resistor, so
* swing = 15 * 0.6 vdd / 24 = 0.375 vdd = 0.675 V at 1.8 V, 0.641 V at 1.71 V, whatever the
* resistor corner (R9).
* Headroom at ss (1.71 V, 85 C): output low = vdd - 0.64 = 1.07 V; next pair's common source
* = vdd - VGS(full tail) ~ 1.71 - 1.08 = 0.63 V against the tail's VDSAT of 0.25 V (both read
* at the operating point of bench/chain_swing.sp) -> tail saturated.
* Multiplied MOSFETs carry mult equal to m: the kit's mismatch term divides by sqrt(l*w*mult), and
* ngspice's instance m does not reach it, so without mult each device drew one unit's mismatch
* (sqrt(m) too much; docs/failures.md). mult changes nothing else in the model.
* Junction areas are given per device of width w (ad = as = 0.29 um x w); m multiplies them.
.subckt cml_buf in_p in_n out_p out_n ib vdd vss m=1
* loads: the unit is res_high_po w = 2.85 um, l = 6.64 um, 900 ohm at tt (head 115 + body 785 ohm);
* m units side by side are drawn and modelled as one resistor of w = 2.85*m (ngspice ignores an
* instance multiplier on the kit's resistor subckt; on the fets it works); 0.75*m mA / (2.85*m um)
* = 0.26 mA/um, under the model's 0.5 mA/um.
XRLp vdd out_p vss sky130_fd_pr__res_high_po w={2.85*m} l=6.64
XRLn vdd out_n vss sky130_fd_pr__res_high_po w={2.85*m} l=6.64
* switch pair: 10 um per side for each 0.75 mA of tail: 37 uA/um each at balance, gm/ID ~ 8 at ss
* (sizing tables, cml_density, L = 0.15); full tail 75 uA/um -> VGS ~ 1.0 V, so a 0.4 V input
* (the mux's level) leaves the off side at VGS ~ 0.65 V (< 3 % of the tail). L minimum for speed.
XM1 out_n in_p cs vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m={m} mult={m} ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 out_p in_n cs vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m={m} mult={m} ad=2.9 as=2.9 pd=20.58 ps=20.58
* tail mirror: diode takes ib (50 uA) at 20 uA/um, L = 0.5 for matching and output resistance
* (VGS ~ 0.95 V, VDSAT ~ 0.29 V at ss in the sizing tables, L = 0.5); tail = 15*m copies.
XMT cs ib vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 m={15*m} mult={15*m} ad=0.725 as=0.725 pd=5.58 ps=5.58
XMD ib ib vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends cml_buf
