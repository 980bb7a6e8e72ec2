* bias -- reference mirrors, replica-biased CML currents (R9), enable (R7) and bias_ok.
*
* iref: the bench pushes 100 uA into the diode MNREF. iref_dac is a PMOS copy of it (1:1, not
* replica-biased: the laser current must not follow R).
* ib_*: 50 uA at tt each, I = V_ref / R_rep. V_ref = 3/5 vdd from a divider of five equal
* res_high_po segments (a ratio: no resistor corner), forced across R_rep = 24 series units of the
* CML load resistor (2.85 x 6.64 um, 900 ohm at tt) by the OTA MNI1/MNI2 and the PMOS MPREP.
* A receiving tail 15*m*ib into m load units gives swing = 15 * 0.6 vdd / 24 = 0.375 vdd
* (0.675 V at 1.8 V, 0.641 V at 1.71 V) at every resistor corner and temperature.
* bias_ok = bias_en AND (I_rep < iref) AND (I_rep > iref/4), the window check filtered by an RC:
* node A compares I_rep/2 with iref/2 (low = iref present and I_rep below iref), node B I_rep/2
* with iref/8 (high = I_rep present and above iref/4). I_rep spans 41..64 uA over the corners,
* inside the 25..100 uA window at iref = 100 uA; iref missing reads as A high.
* bias_en low: MPEN1/MPEN2 pull the PMOS gate lines to vdd and MNSW opens the iref copy branch,
* so every output current is zero and bias_ok is low.
* 40 MOSFETs. PMOS mirrors are pfet_01v8_lvt: the standard pfet's |VT| is 0.94 V at ss and
* 1.12 V at ff (sizing tables), which leaves no room for a mirror, its output and the OTA.
* Multiplied MOSFETs carry mult equal to m: the kit's mismatch term divides by sqrt(l*w*mult), and
* ngspice's instance m does not reach it (docs/failures.md). mult changes nothing else in the model.
* Junction areas are given per device of width w (ad = as = 0.29 um x w); m multiplies them.
.subckt bias iref bias_en ib_mux ib_a1 ib_a2 ib_a3 ib_a4 ib_b1 ib_b2 ib_b3 ib_b4 iref_dac bias_ok
+ vdd vss
*
* -- iref side: nfet unit w = 10 l = 4 (12.5 uA, 2.5 uA/um: VGS ~ 0.75 V); L = 4 because the
*    copy's VDS sits 0.22 V below the diode's at ss, 1.71 V, -40 C (pd2 low: the PMOS diode's
*    VSG is 1.08 V there) and 0.13 V above it at ff: at L = 2 that cost iref_dac -2.2 % at that
*    crossing (docs/failures.md), at L = 4 -1.2 %, and +0.8 % at ff
XMNREF iref iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
* copy for iref_dac (100 uA), opened by MNSW when bias_en is low
XMNCP ncp iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNSW pd2 bias_en ncp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* comparator sinks: iref/2 at node A, iref/8 at node B
XMNCA ca iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNCB cb iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* node B's own sink, ~1 uA from the OTA's resistor bias (0.42/5 of MNB), present with or without
* iref: with iref missing and bias_en low no device held node B, and at ss, 1.71 V, -40 C its
* leakage balance left it at 0.86 V (read as 'I_rep present'), so the filter charged before
* bias_en and bias_ok rose with bias_en for 400 ns (docs/failures.md). B's threshold becomes
* iref/8 + 1 uA: I_rep > 27 uA against its 41..64 uA
XMNCL cb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* OTA tail, ~12.5 uA from its own resistor bias, not from iref: the replica then ramps at the same
* speed whatever iref is, and runs without it (node A then reads 'iref missing')
XRB vdd nb vss sky130_fd_pr__res_high_po w=0.35 l=84
XMNB nb nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNOT ot nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
*
* -- PMOS lvt unit w = 4 l = 1 at 25 uA (6.25 uA/um, VSG ~ 0.9 V); L = 1 for matching
* iref_dac: diode MPD2 and its 1:1 copy, 4 x (w = 16 l = 4: the unit's density at four times
* its L, for the 2 % that iref_dac must hold at every corner and crossing); pin sits at the DAC's
* diode (~0.8 V), VSD 0.9 V against the diode's 1.08 V at ss, 1.71 V, -40 C (L = 2 gave -0.7 %
* there, L = 4 about half)
XMPD2 pd2 pd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 m=4 mult=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPDAC iref_dac pd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 m=4 mult=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPEN2 pd2 bias_en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* -- replica: V_ref = 3/5 vdd (five segments w = 1.41 l = 60, 14 kohm each, 26 uA)
XRD1 vdd dv1 vss sky130_fd_pr__res_high_po w=1.41 l=60
XRD2 dv1 vref vss sky130_fd_pr__res_high_po w=1.41 l=60
XRD3 vref dv3 vss sky130_fd_pr__res_high_po w=1.41 l=60
XRD4 dv3 dv4 vss sky130_fd_pr__res_high_po w=1.41 l=60
XRD5 dv4 vss vss sky130_fd_pr__res_high_po w=1.41 l=60
* OTA: nfet pair w = 4 l = 2 at 6.25 uA each (1.6 uA/um, VGS ~ 0.75 V at V_ref 1.08 V leaves
* ~0.3 V on the tail); lvt PMOS mirror load at 6.25 uA/um like MPREP, so its diode sits at the
* level of MPREP's gate (no systematic offset). Vfb on the diode side: Vfb up -> pg up ->
* I_rep down.
XMNI1 od vfb ot vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNI2 pg vref ot vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPL1 od od vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPL2 pg od vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Miller capacitor across MPREP (pole splitting): mim 23 x 23 um ~ 1.07 pF puts the loop's unity
* gain well below the pole at vfb (21.6 kohm with the OTA's gate); start-up overshoot ~5 %
XCC pg vfb sky130_fd_pr__cap_mim_m3_1 w=23 l=23
* replica PMOS (2 units, 50 uA) into R_rep
XMPREP vfb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPEN1 pg bias_en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* R_rep: 24 series units of the CML load resistor (2.85 x 6.64 um, 900 ohm at tt) = 21.6 kohm
XRR1 vfb rr1 vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR2 rr1 rr2 vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR3 rr2 rr3 vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR4 rr3 rr4 vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR5 rr4 rr5 vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR6 rr5 rr6 vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR7 rr6 rr7 vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR8 rr7 rr8 vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR9 rr8 rr9 vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRR10 rr9 rr10 vss sky130_fd_pr__res_high_po w=2.85 l=6.64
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
XRR24 rr23 vss vss sky130_fd_pr__res_high_po w=2.85 l=6.64
*
* -- outputs: 2 lvt units each (50 uA), same gate line as MPREP; VSD ~ 0.8..1.0 V into the
* receiving blocks' diodes against MPREP's 0.72 V (V_ref 1.08 V)
XMPO0 ib_mux pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO1 ib_a1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO2 ib_a2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO3 ib_a3 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO4 ib_a4 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO5 ib_b1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO6 ib_b2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO7 ib_b3 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO8 ib_b4 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
*
* -- replica current comparator: I_rep/2 (one unit) against iref/2 (A) and iref/8 (B)
XMPA ca pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB cb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
*
* -- logic: bias_ok = bias_en AND filtered(NOT A AND B). While the replica ramps up, I_rep passes
* through the window even when iref is out of range: the RC (~0.3 us) keeps such a pass (~60 ns;
* the ramp's speed is set by the OTA's own tail, not by iref) from reaching bias_ok; bias_en
* gates the output directly, without the delay.
XMIB1 cbb cb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIB2 cbb cb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NOR2(A, B_b): high when I_rep is inside the window
XMNR1 nr1 ca vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR2 okr cbb nr1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR3 okr ca vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNR4 okr cbb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* filter: res_high_po w = 0.35 l = 150 (~150 kohm) into mim 32 x 32 um (~2.1 pF): tau ~ 0.3 us
XRF okr okf vss sky130_fd_pr__res_high_po w=0.35 l=150
XCF okf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* NAND2(okf, bias_en) and inverter -> bias_ok
XMND1 nd okf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND2 nd bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND3 nd okf nd1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND4 nd1 bias_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOK1 bias_ok nd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOK2 bias_ok nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
