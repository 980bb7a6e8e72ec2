* ------------------------------------------------------------------------------------------------
* decap.sp: damped MOS decoupling between avdd and vss
* ------------------------------------------------------------------------------------------------
* Area: 37,760 um2 of gate and about 2,100 um2 of resistor poly (heads included).

.subckt decap avdd vss

* MOS capacitors
* 236 units of eight 5 x 4 um fingers give 300 pF at tt (7.9 fF/um2, read from an AC run of one
* unit at 1.8 V).
XMC plate avdd plate vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 m=236 mult=236 ad=5.8 as=7.25
+ pd=42.32 ps=52.9

* damping resistance
* 1.10 ohm at tt (0.94 at ff, 1.27 at ss): 119 segments of 5.73 x 1 um, drawn as one resistor. It
* holds the bond wires' resonance with this capacitance (about 390 MHz) to Q 1.27 at ff, the
* lowest resistance. Less resistance raises Q, more lifts the ripple at the data edges.
XRD plate vss vss sky130_fd_pr__res_high_po w=681.87 l=1

.ends decap
