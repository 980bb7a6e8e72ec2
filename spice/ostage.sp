* ostage: 50 ohm current-mode output stage of one path (botvcsel)
*
* An nfet switch pair steers the tail DAC's current (0 to 18.9 mA) between two 50 ohm
* res_high_po loads to vdd; the pads, the 50 ohm lines and the far-end terminations sit
* beyond out_p/out_n. Non-inverting: in_p high -> out_p high (the device whose gate is
* in_p has its drain on out_n). Inputs come from predrv_deg: high = vdd, low = vdd - 0.375 vdd
* (replica-biased swing, design review R9: 0.641 V at 1.71 V, 0.675 V at 1.8 V, at every resistor
* corner). The pair is sized below to steer fully with 0.5 V in, so the predriver's swing leaves
* it 0.14 V or more of margin; the benches that stand in for the predriver (ostage_dc, the dac,
* glitch and power-up decks) state the levels they use.
*
* Loads (design review R10): one res_high_po cannot make 50 ohm (its head alone is about
* 59 ohm), so each load is 16 parallel segments, w = 5.73 um, l = 12.84 um. From a DC run
* of one segment: R = 639.2 + 56.64 (l - 10) ohm at tt (heads counted), so 16 x l = 12.84
* gives 50.0 ohm at tt; 58.5 ohm at ss (res high, 85 C), 43.9 ohm at ss_rlow, 41.7 ohm at ff
* (bench/ostage_load.sp).
* Mean current 18.9 mA / 2 a load over 16 x 5.73 um = 103 uA/um (limit 120 uA/um);
* 16 rather than 14 segments keeps 14 % margin against the DAC's own spread at ff.
*
* Pair: W = 300 um (60 fingers of 5 um), L = 0.15 um. At ss (1.71 V, 85 C, loads 58.5 ohm,
* far ends at the balanced level) with 0.5 V in, code 189: off device carries 0.20 % of the
* tail (limit 2 %), the common source sits at 0.60 V, 0.56 V at the input crossings (DAC
* knee 0.44 V). In a first run on an ideal tail, W = 200 um steered too (0.8 %) but left
* the source at 0.52 V, too near the knee at the crossings; W = 400 um bought nothing but
* gate load. Vth with the source 0.6 V over the body is 0.78 V at ss: the 0.5 V input step
* puts the off device 0.2 V under threshold.
* Junction areas (kit symbol rule): 60 fingers of 5 um share 30 drains and 31 sources, each
* 0.29 x 5 um; the drawn cell's extraction carries its own.
* Input load on the predriver: 0.19 to 0.32 pF a pin over codes and corners (1 GHz, Miller
* included, bench/ostage_dc.sp).
.subckt ostage in_p in_n out_p out_n tail vdd vss
* switch pair: 18.9 mA at 63 uA/um on the on side (vdsat ~0.2 V, fT ~ 45 GHz at L = 0.15,
* nfet_ss sizing table); L minimum for speed, the tail DAC sets the current
XM1 out_n in_p tail vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98
XM2 out_p in_n tail vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98
* out_p load: 16 segments in parallel, 800 ohm each at tt (heads counted) = 50.0 ohm
XRP00 vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRP01 vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRP02 vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRP03 vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRP04 vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRP05 vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRP06 vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRP07 vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRP08 vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRP09 vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRP10 vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRP11 vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRP12 vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRP13 vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRP14 vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRP15 vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=12.84
* out_n load: same 16 segments
XRN00 vdd out_n vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRN01 vdd out_n vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRN02 vdd out_n vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRN03 vdd out_n vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRN04 vdd out_n vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRN05 vdd out_n vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRN06 vdd out_n vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRN07 vdd out_n vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRN08 vdd out_n vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRN09 vdd out_n vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRN10 vdd out_n vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRN11 vdd out_n vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRN12 vdd out_n vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRN13 vdd out_n vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRN14 vdd out_n vss sky130_fd_pr__res_high_po_5p73 l=12.84
XRN15 vdd out_n vss sky130_fd_pr__res_high_po_5p73 l=12.84
.ends ostage
