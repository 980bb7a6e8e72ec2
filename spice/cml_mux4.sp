* cml_mux4: quarter-rate CML 4:1 mux, 800 Mb/s x 4 -> 3.2 Gb/s (architecture, Serializer timing).
* Stack k is a data pair (d_k, d_kb) over two series clock switches; it conducts while its two
* adjacent phases overlap, one UI in four, and all four share one tail:
*   k   window (UI after a ck0 rising edge)   lower switch (closes it)   upper switch (opens it)
*   0   [0,1)                                 c270_p                     c0_p
*   1   [1,2)                                 c0_p                       c90_p
*   2   [2,3)                                 c90_p                      c180_p
*   3   [3,4)                                 c180_p                     c270_p
* The lower switch of the next stack is already on when its upper switch opens, so the tail
* current passes from stack k to k+1 at one edge pair (c_close of k falls as c_open of k+1
* rises: the two are complements) with the next stack's middle node precharged to the tail.
* Each phase drives one lower and one upper switch, so the four phases see equal loads.
* c*_n are not used: the phases arrive rail-to-rail CMOS and the _p phase alone switches a
* stack fully; the pins stay for a differential clock source.
* Non-inverting: d_k high pulls out_n down, so out_p is high (common brief, Signal convention).
*
* Bias: ib RECEIVES 50 uA at tt from the bias block, which replica-biases it as 1/R of a
* res_high_po replica (design review R9), so I_tail * R_load holds over resistor corners.
* Tail = 48 x ib = 2.4 mA at tt (2.3 mA with the mirror's VDS error). Not 80 x (4 mA): the
* data pair and two clock switches stack under a 0.5 V swing on 1.71 V, and ib rises by
* R_nom/R_actual = 1.14 at ss_rlow (4 mA would be 4.6 mA there, over the budget). A first cut
* at 64 x (3.2 mA) with 8/12 um devices ran 1.8 mA at tt, its tail in triode (design failure
* noted); at 64 x even 24/32 um devices left 3.0 of 3.65 mA at ss_rlow. 2.4 mA into 216 ohm
* gives the same 0.5 V per side with smaller devices.
* Swing per side = I_tail * R_load = 2.3 mA x 216 ohm = 0.50 V (>= 0.4 V at ss_rlow needed).
* Measured (bench/walk1.py, ib emulated, 25 fF per side, out_p median one - median zero):
* 505 mV tt, 504 mV ss, 485 mV ss_rlow, 507 mV ff; supply (loads and tail, ib apart) 2.29 mA tt,
* 1.96 mA ss, 2.51 mA ss_rlow, 2.74 mA ff.
* Load per side (outside this block): two cml_buf m=1 inputs (about 15 fF) + 10 fF wire.
* Stack devices are nfet_01v8_lvt: about 0.1 V more headroom each at ss than nfet_01v8.
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29) um (single-finger drains). The
* mirror's nf fingers of W/nf share diffusions, as the kit's symbols count them: int((nf+1)/2)
* drains and int((nf+2)/2) sources, each 0.29 um x W/nf with 2 (W/nf + 0.29) um of perimeter.
.subckt cml_mux4 d0 d1 d2 d3 d0b d1b d2b d3b c0_p c0_n c90_p c90_n c180_p c180_n c270_p c270_n
+ out_p out_n ib vdd vss
*
* loads: 2 parallel res_high_po w=5.73 l=6.34 per side: each 72.9 ohm (two heads) + 56.6 ohm/um
* x 6.34 um = 432 ohm, 216 ohm per side at tt (op: 252 ss, 190 ss_rlow, 181 ff);
* 2.4 mA / 11.5 um = 0.21 mA/um (<= 0.5 mA/um, the model's limit; 0.25 at ff). Body to vss.
XRp1 vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=6.34
XRp2 vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=6.34
XRn1 vdd out_n vss sky130_fd_pr__res_high_po_5p73 l=6.34
XRn2 vdd out_n vss sky130_fd_pr__res_high_po_5p73 l=6.34
*
* data pairs: gates swing rail-to-rail (ser16to4's output inverters), so the pair steers fully.
* W = 20 um lvt
* passes 2.5 mA (ss_rlow) with its source at 0.6 V (op, body effect included), and keeps the
* gate at about 26 fF for the inverter that drives it (1.3 fF/um: sizing tables, nfet_ss
* L=0.15, standard Vt; the lvt device is not tabulated).
* Four drains per output node (estimated 4 x 10 fF, with the load's 25 fF): about 15 ps of RC.
XMd0p out_n d0 cs0 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMd0n out_p d0b cs0 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMd1p out_n d1 cs1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMd1n out_p d1b cs1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMd2p out_n d2 cs2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMd2n out_p d2b cs2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMd3p out_n d3 cs3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMd3n out_p d3b cs3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
*
* clock switches: rail-to-rail gates, in triode while on; W = 32 um lvt drops about 0.13 V
* each at 2.5 mA (op at ss_rlow) and leaves the tail >= 0.34 V; window edges follow the 40 ps
* clock edges
XMu0 cs0 c0_p m0 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMl0 m0 c270_p tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMu1 cs1 c90_p m1 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMl1 m1 c0_p tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMu2 cs2 c180_p m2 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMl2 m2 c90_p tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMu3 cs3 c270_p m3 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMl3 m3 c180_p tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
*
* tail mirror, ratio 48: the diode is 2 fingers of 2 um, the tail 96 of the same fingers;
* L = 0.3: gm/ID about 10 at VGS 0.8 V (ss, 12 uA/um, VDSAT 0.16 V) and gm/gds about 60
* (sizing tables, nfet_ss L=0.3), so the tail's 0.35-0.6 V VDS against the diode's 0.85 V
* costs 4-8 % of the ratio (tail 2.29 of 2.40 mA at tt, 2.51 of 2.73 mA at ss_rlow)
XMb ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMt tail ib vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.3 nf=96 ad=27.84 as=28.42 pd=219.84 ps=224.42
.ends cml_mux4
