* ------------------------------------------------------------------------------------------------
* md_sense.sp: monitor photodiode sense, filter and set-current comparator
* ------------------------------------------------------------------------------------------------
* Ports
*   s0..s7    in    set code, s0 the LSB: the threshold is s_code x 4 uA of MPD current
*   apc_on    in    low turns every current off, iref_md's pin included, and holds mon_hi low
*   iref_md   in    100 uA sourced by the bias block
*   md        in    MD pad (core side): the MPD's anode, held at 0.36 avdd
*   mon_hi    out   high while the filtered MPD current exceeds the set current
* The filtered current is the one the comparator weighs: filt - md_avg is R_F times the low-passed
* difference of the set current and the MPD's quarter copy (tau near R_F C_F / 1.25).
.subckt md_sense s0 s1 s2 s3 s4 s5 s6 s7 apc_on iref_md md mon_hi avdd vss

* ---- control -----------------------------------------------------------------------------------
XMOFP off  apc_on avdd avdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMOFN off  apc_on vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI0P s0_n s0     avdd avdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMI0N s0_n s0     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1P s1_n s1     avdd avdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMI1N s1_n s1     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P s2_n s2     avdd avdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMI2N s2_n s2     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3P s3_n s3     avdd avdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMI3N s3_n s3     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI4P s4_n s4     avdd avdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMI4N s4_n s4     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI5P s5_n s5     avdd avdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMI5N s5_n s5     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI6P s6_n s6     avdd avdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMI6N s6_n s6     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI7P s7_n s7     avdd avdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMI7N s7_n s7     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- reference ---------------------------------------------------------------------------------
* Multiplied MOSFETs carry mult = m, because the kit's mismatch term divides by sqrt(l w mult).
* pin switch, 57 mV at 100 uA
* Keep the switch wide. A w 8 nfet switch dropped 0.54 V at tt, the bias block's mirror ran out
* of headroom and iref_md came in 8.6 % low.
XMPSW nbias off iref_md avdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMNOF nbias off vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Self-cascoded diode and copies, units of 20 uA: every bottom device sits at the same 0.16 to
* 0.21 V. A plain copy into pbias read 0.2 to 0.4 % off at ss and ff from its drain voltage.
* bottom w 40 l 12 for matching; top w 300 l 1, as tops of l 0.2 let the copy drift 0.9 to 1.2 %
XMNIT nbias     nbias nbias_low vss sky130_fd_pr__nfet_01v8 w=300 l=1  nf=10 m=5 mult=5 ad=43.5 as=52.2 pd=302.9 ps=363.48
XMNIB nbias_low nbias vss       vss sky130_fd_pr__nfet_01v8 w=40  l=12 nf=2  m=5 mult=5 ad=5.8  as=11.6 pd=40.58 ps=81.16
* 40 uA into the DAC's diode
XMNPT pbias     nbias pcopy_low vss sky130_fd_pr__nfet_01v8 w=300 l=1  nf=10 m=2 mult=2 ad=43.5 as=52.2 pd=302.9 ps=363.48
XMNPB pcopy_low nbias vss       vss sky130_fd_pr__nfet_01v8 w=40  l=12 nf=2  m=2 mult=2 ad=5.8  as=11.6 pd=40.58 ps=81.16
* tails: 4 uA (hold OTA), 20 uA (comparator)
XMNOT ota_tail     nbias ota_tail_low vss sky130_fd_pr__nfet_01v8 w=60  l=1  nf=2  ad=8.7  as=17.4 pd=60.58 ps=121.16
XMNOB ota_tail_low nbias vss          vss sky130_fd_pr__nfet_01v8 w=8   l=12       ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNCT cmp_tail     nbias cmp_tail_low vss sky130_fd_pr__nfet_01v8 w=300 l=1  nf=10 ad=43.5 as=52.2 pd=302.9 ps=363.48
XMNCB cmp_tail_low nbias vss          vss sky130_fd_pr__nfet_01v8 w=40  l=12 nf=2  ad=5.8  as=11.6 pd=40.58 ps=81.16
* DAC diode, 40 units of 1 uA, each the DAC's unit
XMPR  pbias pbias  avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 m=40 mult=40 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPOF pbias apc_on avdd avdd sky130_fd_pr__pfet_01v8     w=1 l=0.15           ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire load: the DAC's gate line across its array, about 200 um
Cwpb pbias vss 40f

* ---- MD hold -----------------------------------------------------------------------------------
* vref = 0.36 avdd (0.62 to 0.68 V), 4.6 uA
XMPDV vref_top off  avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRD1  vref_top vref vss sky130_fd_pr__res_high_po w=0.35 l=250
XRD2  vref     vss  vss sky130_fd_pr__res_high_po w=0.35 l=140
* OTA, md on the diode side so that gate rises with md
XMOA1 ota_d ota_d avdd     avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOA2 gate  ota_d avdd     avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOI1 ota_d md    ota_tail vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOI2 gate  vref  ota_tail vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Miller capacitor, 4.1 pF across the sink: the OTA sets the hold's bandwidth, not the sink's gm,
* and the second pole (the sinks' 30 pF gate) stays above it down to 50 uA
XCC1  gate md  sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCC2  gate md  sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XMGOF gate off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire load: md from the pad's strap to the sink, about 200 um
Cwmd md vss 40f

* ---- sink and copy -----------------------------------------------------------------------------
* Sink 4 units, copy 1 unit, of w 120 l 6: 0.26 % between them at 13 uA a unit, and saturated at
* 250 uA a unit (copy r_o 155 kohm at code 250 and tt, against 58 kohm with w 60 l 12). The
* copy's drain sits at md_avg when the comparator decides, so both see the same drain voltage.
XMSK md   gate vss vss sky130_fd_pr__nfet_01v8 w=120 l=6 nf=4 m=4 mult=4 ad=17.4 as=26.1 pd=121.16 ps=181.74
XMCP filt gate vss vss sky130_fd_pr__nfet_01v8 w=120 l=6 nf=4           ad=17.4 as=26.1 pd=121.16 ps=181.74

* ---- filter ------------------------------------------------------------------------------------
* R_F 25 kohm back into md, C_F 11.5 pF and the comparator's gate: tau 0.22 to 0.45 us over the
* corners and codes 13 to 250. The copy's and the DAC's output conductance shortens tau at high
* codes (by 28 % at code 250 and ss with R_F at 37 kohm), so R_F is kept low against them.
XRF  filt md  vss sky130_fd_pr__res_high_po w=1.41 l=107
XCF1 filt vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCF2 filt vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCF3 filt vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCF4 filt vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCF5 filt vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCF6 filt vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* md's own mean, the comparator's reference: 200 kohm, 2 pF and the comparator's gate
XRM  md     md_avg vss sky130_fd_pr__res_high_po w=0.35 l=200
XCM  md_avg vss        sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* wire load: filt across the DAC's bit lines, about 200 um
Cwf filt vss 40f

* ---- set DAC -----------------------------------------------------------------------------------
* bit k: 2^k units of 1 uA (a quarter of 4 uA, as the copy), steered to filt or dumped to vss so
* that pbias's load never changes with the code
* unit w 2 l 16: 0.5 % a unit at 1.03 V of gate drive, and its drain sits about as far below
* avdd as the diode's
XMU0 bit0 pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16                 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU1 bit1 pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 m=2   mult=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU2 bit2 pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 m=4   mult=4   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU3 bit3 pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 m=8   mult=8   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4 bit4 pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 m=16  mult=16  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU5 bit5 pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 m=32  mult=32  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU6 bit6 pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 m=64  mult=64  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU7 bit7 pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 m=128 mult=128 ad=0.58 as=0.58 pd=4.58 ps=4.58
* steering pairs, under 70 mV at each bit's current
XMF0 filt s0   bit0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD0 vss  s0_n bit0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF1 filt s1   bit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1 vss  s1_n bit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF2 filt s2   bit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2 vss  s2_n bit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF3 filt s3   bit3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3 vss  s3_n bit3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF4 filt s4   bit4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD4 vss  s4_n bit4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF5 filt s5   bit5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMD5 vss  s5_n bit5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMF6 filt s6   bit6 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3  ps=7.3
XMD6 vss  s6_n bit6 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3  ps=7.3
XMF7 filt s7   bit7 vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
XMD7 vss  s7_n bit7 vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58

* ---- comparator --------------------------------------------------------------------------------
* current-mirror OTA, filt against md_avg: 0.6 mV between its sides (0.23 % at code 13)
* Keep its loads at w 4 l 8. At w 8 l 16 the mirror poles slowed the decision at code 13 and ss
* to 0.48 us.
XMCI1 cmp_a   filt   cmp_tail vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 m=4 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCI2 cmp_b   md_avg cmp_tail vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 m=4 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCL1 cmp_a   cmp_a  avdd     avdd sky130_fd_pr__pfet_01v8_lvt w=4    l=8    ad=1.16   as=1.16   pd=8.58 ps=8.58
XMCL2 cmp_b   cmp_b  avdd     avdd sky130_fd_pr__pfet_01v8_lvt w=4    l=8    ad=1.16   as=1.16   pd=8.58 ps=8.58
XMCL3 cmp_out cmp_a  avdd     avdd sky130_fd_pr__pfet_01v8_lvt w=4    l=8    ad=1.16   as=1.16   pd=8.58 ps=8.58
XMCL4 cmp_m   cmp_b  avdd     avdd sky130_fd_pr__pfet_01v8_lvt w=4    l=8    ad=1.16   as=1.16   pd=8.58 ps=8.58
XMCN1 cmp_m   cmp_m  vss      vss  sky130_fd_pr__nfet_01v8     w=4    l=8    ad=1.16   as=1.16   pd=8.58 ps=8.58
XMCN2 cmp_out cmp_m  vss      vss  sky130_fd_pr__nfet_01v8     w=4    l=8    ad=1.16   as=1.16   pd=8.58 ps=8.58
XMCOF cmp_out off    vss      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- output ------------------------------------------------------------------------------------
* mon_hi = not cmp_out and apc_on
XMQ1 cmp_n  cmp_out avdd   avdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMQ2 cmp_n  cmp_out vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQ3 mon_n  cmp_n   avdd   avdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMQ4 mon_n  apc_on  avdd   avdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMQ5 mon_n  cmp_n   mon_nb vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQ6 mon_nb apc_on  vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQ7 mon_hi mon_n   avdd   avdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMQ8 mon_hi mon_n   vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
.ends md_sense
