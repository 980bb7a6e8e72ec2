* ------------------------------------------------------------------------------------------------
* bias.sp: reference mirrors, replica-biased CML tails and bias_ok
* ------------------------------------------------------------------------------------------------
* Ports
*   iref       in    100 uA reference into the diode MNREF
*   bias_en    in    low turns every output current off and holds bias_ok low
*   ib_*       out   50 uA at tt each (V_ref / R_rep), into the CML blocks' mirror diodes
*   iref_dac   out   1:1 copy of iref for the tail DACs, not replica-biased
*   iref_bias  out   1:1 copy of iref for bias_dac, sourced from vdd like iref_dac
*   iref_md    out   1:1 copy of iref for md_sense, sourced from vdd like iref_dac
*   bias_ok    out   bias_en and iref/4 < I_rep < iref, filtered
.subckt bias iref bias_en ib_mux ib_a1 ib_a2 ib_a3 ib_a4 ib_b1 ib_b2 ib_b3 ib_b4 iref_dac iref_bias
+ iref_md bias_ok
+ vdd vss

* ---- iref side ---------------------------------------------------------------------------------
* Multiplied MOSFETs carry mult = m because the kit's mismatch term divides by sqrt(l w mult) and
* ngspice's instance m does not reach it.
* diode, 8 units of w 10 l 4 at 12.5 uA: l = 4 holds iref_dac to -1.2 % at ss, 1.71 V, -40 C,
* where the copy's VDS sits 0.22 V below the diode's (-2.2 % at l = 2)
XMNREF iref iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
* iref_dac copy, opened by MNSW while bias_en is low
XMNCP ncp iref    vss vss sky130_fd_pr__nfet_01v8 w=10 l=4    m=8 mult=8 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMNSW pd2 bias_en ncp vss sky130_fd_pr__nfet_01v8 w=4  l=0.15            ad=1.16 as=1.16 pd=8.58  ps=8.58
* comparator sinks, iref/2 (A) and iref/8 (B)
XMNCA ca iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNCB cb iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=4            ad=2.9 as=2.9 pd=20.58 ps=20.58
* Give node B a sink of its own (~1 uA, 0.42/5 of MNB). Floating, it leaked to 0.86 V at ss,
* 1.71 V, -40 C with iref missing, and bias_ok rose with bias_en for 400 ns. B's threshold
* becomes iref/8 + 1 uA (I_rep > 27 uA).
XMNCL cb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* OTA tail, ~12.5 uA
* Bias the OTA from its own resistor, not from iref, so that the replica ramps at the same speed
* whatever iref is and runs without it.
XRB vdd nb vss sky130_fd_pr__res_high_po w=0.35 l=84
XMNB  nb nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNOT ot nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- iref_dac mirror ---------------------------------------------------------------------------
* Every PMOS mirror is pfet_01v8_lvt because the standard pfet's |VT| (0.94 V at ss, 1.12 V at
* ff) leaves no room for a mirror, its output and the OTA.
* 4 x w 16 l 4: iref_dac within 2 % at every corner, with its VSD (0.9 V) under the diode's
* (1.08 V at ss, 1.71 V, -40 C)
XMPD2  pd2      pd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 m=4 mult=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPDAC iref_dac pd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 m=4 mult=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* the bias loop's references, each MPDAC's twin: off with pd2 while bias_en is low, and gone with
* iref, so bias_dac's soft units and md_sense's set current lose their reference together
XMPBI  iref_bias pd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 m=4 mult=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPMD  iref_md   pd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 m=4 mult=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* bias_en gate
XMPEN2 pd2 bias_en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- replica -----------------------------------------------------------------------------------
* Force V_ref = 3/5 vdd across R_rep, 24 series units of the CML load resistor. A tail of 15 m ib
* into m load units then swings 15 x 0.6 vdd / 24 = 0.375 vdd at every resistor corner.
* V_ref divider, 5 x 14 kohm (26 uA)
XRD1 vdd  dv1  vss sky130_fd_pr__res_high_po w=1.41 l=60
XRD2 dv1  vref vss sky130_fd_pr__res_high_po w=1.41 l=60
XRD3 vref dv3  vss sky130_fd_pr__res_high_po w=1.41 l=60
XRD4 dv3  dv4  vss sky130_fd_pr__res_high_po w=1.41 l=60
XRD5 dv4  vss  vss sky130_fd_pr__res_high_po w=1.41 l=60
* OTA, vfb on the diode side: nfet pair w 4 l 2 at 6.25 uA each, ~0.3 V left on the tail
XMNI1 od vfb  ot vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNI2 pg vref ot vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror load at MPREP's density: no systematic offset
XMPL1 od od vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPL2 pg od vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Miller capacitor, ~1.07 pF: unity gain well below the vfb pole, ~5 % start-up overshoot
XCC pg vfb sky130_fd_pr__cap_mim_m3_1 w=23 l=23
* replica PMOS, 2 units of w 4 l 1 (50 uA into R_rep)
XMPREP vfb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bias_en gate
XMPEN1 pg bias_en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* R_rep, 24 x 900 ohm = 21.6 kohm at tt
XRR1  vfb  rr1  vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR2  rr1  rr2  vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR3  rr2  rr3  vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR4  rr3  rr4  vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR5  rr4  rr5  vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR6  rr5  rr6  vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR7  rr6  rr7  vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR8  rr7  rr8  vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR9  rr8  rr9  vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR10 rr9  rr10 vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR11 rr10 rr11 vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR12 rr11 rr12 vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR13 rr12 rr13 vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR14 rr13 rr14 vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR15 rr14 rr15 vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR16 rr15 rr16 vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR17 rr16 rr17 vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR18 rr17 rr18 vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR19 rr18 rr19 vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR20 rr19 rr20 vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR21 rr20 rr21 vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR22 rr21 rr22 vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR23 rr22 rr23 vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR24 rr23 vss  vss sky130_fd_pr__res_high_po w=2.85 l=6.64

* ---- outputs -----------------------------------------------------------------------------------
* 2 units each (50 uA) on MPREP's gate line
XMPO0 ib_mux pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO1 ib_a1  pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO2 ib_a2  pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO3 ib_a3  pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO4 ib_a4  pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO5 ib_b1  pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO6 ib_b2  pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO7 ib_b3  pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO8 ib_b4  pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- bias_ok -----------------------------------------------------------------------------------
* replica copies, I_rep/2 against iref/2 (A) and iref/8 (B)
XMPA ca pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB cb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* B inverted
XMIB1 cbb cb vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMIB2 cbb cb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NOR2(A, B_b), high inside the window
XMNR1 nr1 ca  vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMNR2 okr cbb nr1 vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMNR3 okr ca  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNR4 okr cbb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Filter the window check (~150 kohm, ~2.1 pF, tau ~0.3 us). While the replica ramps, I_rep
* passes through the window for ~60 ns even with iref out of range.
XRF okr okf vss sky130_fd_pr__res_high_po w=0.35 l=150
XCF okf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* NAND2(okf, bias_en) and inverter, bias_en without the delay
XMND1 nd      okf     vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND2 nd      bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND3 nd      okf     nd1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND4 nd1     bias_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOK1 bias_ok nd      vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOK2 bias_ok nd      vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
