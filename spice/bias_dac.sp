* ------------------------------------------------------------------------------------------------
* bias_dac.sp: soft-switched laser bias sink, 0 to 16.32 mA
* ------------------------------------------------------------------------------------------------
* Ports
*   b0..b7     in    code, b0 the LSB: 64 uA a code; b4..b7 select 15 units of 1.024 mA
*   bias_on    in    low steers every unit to the dump and lets the bias lines decay
*   iref_bias  in    100 uA sourced by the bias block
*   pad        out   sink through the thick cascode, to pad_hv's core side

* ---- logic cells -------------------------------------------------------------------------------
.subckt bias_dac_inv a y avdd vss
XMP y a avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN y a vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCY y vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
.ends bias_dac_inv

* y = not(a and b)
.subckt bias_dac_nand2 a b y avdd vss
XMPA y a avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB y b avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA y a n1   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB n1 b vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XCY y vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
.ends bias_dac_nand2

* y = not(a and b and c)
.subckt bias_dac_nand3 a b c y avdd vss
XMPA y a avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB y b avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPC y c avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA y a n1   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB n1 b n2  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC n2 c vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XCN2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XCY y vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
.ends bias_dac_nand3

* y = not(a or b)
.subckt bias_dac_nor2 a b y avdd vss
XMPA p1 a avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB y  b p1   avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA y  a vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB y  b vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP1 p1 vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XCY y vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
.ends bias_dac_nor2

* y = not(a and (b or c))
.subckt bias_dac_oai21 a b c y avdd vss
XMPA y  a avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB p1 b avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPC y  c p1   avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA y  a n1   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB n1 b vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC n1 c vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP1 p1 vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XCN1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XCY y vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
.ends bias_dac_oai21

* y = not(a and (b or (c and d)))
.subckt bias_dac_oaoi a b c d y avdd vss
XMPA y  a avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB p1 b avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPC y  c p1   avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPD y  d p1   avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA y  a n1   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB n1 b vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC n1 c n2   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND n2 d vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP1 p1 vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XCN1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XCN2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XCY y vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
.ends bias_dac_oaoi

* ---- soft gate pair ----------------------------------------------------------------------------
* Every unit has this same pair, whatever its weight, so that the gates of units going on and off
* in one code step follow the same curves: one rises as the other falls, and the units' current
* steers from dump to pad exactly as fast as the other units' steers from pad to dump (R34).
* off = not(on); ga (pad side) and gb (dump side) slew between vlo and avdd
.subckt bias_dac_soft off ga gb vlo avdd vss
XI  off on avdd vss bias_dac_inv
* drivers, low side on vlo
XMAP da off avdd avdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMAN da off vlo  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBP db on  avdd avdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMBN db on  vlo  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCDA da vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XCDB db vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
* RC, about 200 kohm and 2.5 pF (tau about 0.5 us, 10-90 % over 1.1 us)
XRA da ga vss sky130_fd_pr__res_high_po w=0.35 l=199
XRB db gb vss sky130_fd_pr__res_high_po w=0.35 l=199
XCA vss ga vss vss sky130_fd_pr__nfet_01v8 w=33 l=10 ad=9.57 as=9.57 pd=66.58 ps=66.58
XCB vss gb vss vss sky130_fd_pr__nfet_01v8 w=33 l=10 ad=9.57 as=9.57 pd=66.58 ps=66.58
.ends bias_dac_soft

* ---- steered cells -----------------------------------------------------------------------------
* mc cells of 64 uA: source, cascode and the pad / dump pair
* The pair is low-Vt so that its source node stays above the cascode's saturation while both
* gates pass each other at (vlo + avdd) / 2.
.subckt bias_dac_cell ga gb casc dump vb vcg s avdd vss mc=1
XMP casc ga  s   vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5       m={mc} mult={mc} ad=2.9 as=2.9
+ pd=20.58 ps=20.58
XMD dump gb  s   vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5       m={mc} mult={mc} ad=2.9 as=2.9
+ pd=20.58 ps=20.58
* cascode holds the source's drain at 0.16 to 0.23 V, so the current does not follow the pad
XMK s    vcg x   vss sky130_fd_pr__nfet_01v8     w=64 l=0.5 nf=16 m={mc} mult={mc} ad=9.28 as=10.44
+ pd=68.64 ps=77.22
* source, w 64 l 0.5 at 1 uA/um
XMS x    vb  vss vss sky130_fd_pr__nfet_01v8     w=64 l=0.5 nf=16 m={mc} mult={mc} ad=9.28 as=10.44
+ pd=68.64 ps=77.22
.ends bias_dac_cell

* gate load of (16 - mc) pairs that carry no current
* A binary unit's pair is smaller than a 16-cell unit's, and without this load its soft gates
* would run ahead of the 16-cell units' gates by 3 to 5 % of their slew. The dip or overshoot
* at a carry grows by about 10 uA for each ns of that lead.
.subckt bias_dac_load ga gb s avdd vss md=1
XMQ s ga s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m={md} mult={md} ad=2.9 as=2.9 pd=20.58
+ ps=20.58
XME s gb s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m={md} mult={md} ad=2.9 as=2.9 pd=20.58
+ ps=20.58
.ends bias_dac_load

* ---- sink --------------------------------------------------------------------------------------
.subckt bias_dac b0 b1 b2 b3 b4 b5 b6 b7 bias_on iref_bias pad avdd vss

* ---- reference ---------------------------------------------------------------------------------
* diode stack as one cell scaled 25/16: source and cascode at the units' Vds
XMRK refb iref_bias refx vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=25 ad=15.08 as=15.08
+ pd=111.54 ps=111.54
XMRS refx refb      vss  vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=25 ad=15.08 as=15.08
+ pd=111.54 ps=111.54
* cascode gate 100 uA x 2.3 kohm above the source gate
XRK iref_bias refb vss sky130_fd_pr__res_high_po w=1.41 l=8.5
* off while bias_on is low: the reference's 100 uA goes to vss
XION onf on_b avdd vss bias_dac_inv
XMSH iref_bias on_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- bias lines --------------------------------------------------------------------------------
* Both lines decay through about 30 kohm when iref_bias is lost, over several us, so the sink
* ramps down with no step (R25).
XRVB refb      vb  vss sky130_fd_pr__res_high_po w=0.35 l=30
XRVK iref_bias vcg vss sky130_fd_pr__res_high_po w=0.35 l=30
* vb, about 26 pF beside the sources' own 45 pF
XCVB vss vb  vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 m=20 mult=20 ad=5.8 as=7.25 pd=42.32
+ ps=52.9
* vcg, about 100 pF
* The swing of a steered pair's source couples into vcg through the cascodes' Cgd, and every
* unit's source follows vcg. With 26 pF here the static units sagged by 0.4 % during a carry.
XCVK vss vcg vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 m=80 mult=80 ad=5.8 as=7.25 pd=42.32
+ ps=52.9

* ---- soft gates' low rail ----------------------------------------------------------------------
* vlo, about 0.4 V, raises the level where a pair's gates cross so that its source stays above
* the cascode's saturation. An lvt diode sinks the falling gates' charge.
XRLO avdd vlo vss sky130_fd_pr__res_high_po w=0.35 l=1600
XCLO vss vlo vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 m=8 mult=8 ad=5.8 as=7.25 pd=42.32
+ ps=52.9
XMLO vlo vlo vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 m=4 mult=4 ad=14.5 as=17.4 pd=102.9
+ ps=123.48

* ---- cascodes ----------------------------------------------------------------------------------
* pad side, 2.4 mm: 0.08 V across it at 16.3 mA and ss, and every 1.8 V node below avdd - Vt
XMPT pad  avdd casc vss sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5 nf=40 m=3 mult=3 ad=116 as=121.8
+ pd=811.6 ps=852.18
* dump side, the same device, so that both drains of a steered pair sit near each other
XMDT avdd avdd dump vss sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5 nf=40 m=3 mult=3 ad=116 as=121.8
+ pd=811.6 ps=852.18

* ---- input filters -----------------------------------------------------------------------------
* 20 kohm and 60 fF on every input: the cells' 100 ps edges, and their ring, would otherwise kick
* the gates' stacked nodes past the rails.
XRI0 b0 b0f vss sky130_fd_pr__res_high_po w=0.35 l=20
XCI0 b0f vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XRI1 b1 b1f vss sky130_fd_pr__res_high_po w=0.35 l=20
XCI1 b1f vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XRI2 b2 b2f vss sky130_fd_pr__res_high_po w=0.35 l=20
XCI2 b2f vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XRI3 b3 b3f vss sky130_fd_pr__res_high_po w=0.35 l=20
XCI3 b3f vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XRI4 b4 b4f vss sky130_fd_pr__res_high_po w=0.35 l=20
XCI4 b4f vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XRI5 b5 b5f vss sky130_fd_pr__res_high_po w=0.35 l=20
XCI5 b5f vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XRI6 b6 b6f vss sky130_fd_pr__res_high_po w=0.35 l=20
XCI6 b6f vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XRI7 b7 b7f vss sky130_fd_pr__res_high_po w=0.35 l=20
XCI7 b7f vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XRION bias_on onf vss sky130_fd_pr__res_high_po w=0.35 l=20
XCION onf vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7

* ---- decoder -----------------------------------------------------------------------------------
* r1 = b7 or b6, r2 = b7, r3 = b7 and b6; c1 = b5 or b4, c2 = b5, c3 = b5 and b4. Every line that
* reaches a unit's gate, the binary bits too, passes two cells here, so that no unit's edge
* leads another's at a carry: a lead of 2 ns dipped the current by 20 uA at 15 -> 16.
XR1N b7f b6f r1b avdd vss bias_dac_nor2
XR1  r1b r1 avdd vss bias_dac_inv
XR3N b7f b6f r3b avdd vss bias_dac_nand2
XR3  r3b r3 avdd vss bias_dac_inv
XC1N b5f b4f c1b avdd vss bias_dac_nor2
XC1  c1b c1 avdd vss bias_dac_inv
XC3N b5f b4f c3b avdd vss bias_dac_nand2
XC3  c3b c3 avdd vss bias_dac_inv
XR2N b7f r2b avdd vss bias_dac_inv
XR2  r2b r2 avdd vss bias_dac_inv
XC2N b5f c2b avdd vss bias_dac_inv
XC2  c2b c2 avdd vss bias_dac_inv
XD0N b0f d0b avdd vss bias_dac_inv
XD0  d0b d0 avdd vss bias_dac_inv
XD1N b1f d1b avdd vss bias_dac_inv
XD1  d1b d1 avdd vss bias_dac_inv
XD2N b2f d2b avdd vss bias_dac_inv
XD2  d2b d2 avdd vss bias_dac_inv
XD3N b3f d3b avdd vss bias_dac_inv
XD3  d3b d3 avdd vss bias_dac_inv

* ---- binary units ------------------------------------------------------------------------------
* b0, 64 uA
XG0 onf d0 off0 avdd vss bias_dac_nand2
XS0 off0 ga0 gb0 vlo avdd vss bias_dac_soft
XU0 ga0 gb0 casc dump vb vcg s0 avdd vss bias_dac_cell mc=1
XL0 ga0 gb0 s0 avdd vss bias_dac_load md=15
* b1, 128 uA
XG1 onf d1 off1 avdd vss bias_dac_nand2
XS1 off1 ga1 gb1 vlo avdd vss bias_dac_soft
XU1 ga1 gb1 casc dump vb vcg s1 avdd vss bias_dac_cell mc=2
XL1 ga1 gb1 s1 avdd vss bias_dac_load md=14
* b2, 256 uA
XG2 onf d2 off2 avdd vss bias_dac_nand2
XS2 off2 ga2 gb2 vlo avdd vss bias_dac_soft
XU2 ga2 gb2 casc dump vb vcg s2 avdd vss bias_dac_cell mc=4
XL2 ga2 gb2 s2 avdd vss bias_dac_load md=12
* b3, 512 uA
XG3 onf d3 off3 avdd vss bias_dac_nand2
XS3 off3 ga3 gb3 vlo avdd vss bias_dac_soft
XU3 ga3 gb3 casc dump vb vcg s3 avdd vss bias_dac_cell mc=8
XL3 ga3 gb3 s3 avdd vss bias_dac_load md=8

* ---- unary units -------------------------------------------------------------------------------
* Unit k (1 to 15) is on while b7f..b4f >= k. With k = 4h + l: t_k = r(h+1) or (r(h) and c(l)).
XGT1 onf r1 c1 offt1 avdd vss bias_dac_oai21
XST1 offt1 gat1 gbt1 vlo avdd vss bias_dac_soft
XUT1 gat1 gbt1 casc dump vb vcg st1 avdd vss bias_dac_cell mc=16
XGT2 onf r1 c2 offt2 avdd vss bias_dac_oai21
XST2 offt2 gat2 gbt2 vlo avdd vss bias_dac_soft
XUT2 gat2 gbt2 casc dump vb vcg st2 avdd vss bias_dac_cell mc=16
XGT3 onf r1 c3 offt3 avdd vss bias_dac_oai21
XST3 offt3 gat3 gbt3 vlo avdd vss bias_dac_soft
XUT3 gat3 gbt3 casc dump vb vcg st3 avdd vss bias_dac_cell mc=16
XGT4 onf r1 offt4 avdd vss bias_dac_nand2
XST4 offt4 gat4 gbt4 vlo avdd vss bias_dac_soft
XUT4 gat4 gbt4 casc dump vb vcg st4 avdd vss bias_dac_cell mc=16
XGT5 onf r2 r1 c1 offt5 avdd vss bias_dac_oaoi
XST5 offt5 gat5 gbt5 vlo avdd vss bias_dac_soft
XUT5 gat5 gbt5 casc dump vb vcg st5 avdd vss bias_dac_cell mc=16
XGT6 onf r2 r1 c2 offt6 avdd vss bias_dac_oaoi
XST6 offt6 gat6 gbt6 vlo avdd vss bias_dac_soft
XUT6 gat6 gbt6 casc dump vb vcg st6 avdd vss bias_dac_cell mc=16
XGT7 onf r2 r1 c3 offt7 avdd vss bias_dac_oaoi
XST7 offt7 gat7 gbt7 vlo avdd vss bias_dac_soft
XUT7 gat7 gbt7 casc dump vb vcg st7 avdd vss bias_dac_cell mc=16
XGT8 onf r2 offt8 avdd vss bias_dac_nand2
XST8 offt8 gat8 gbt8 vlo avdd vss bias_dac_soft
XUT8 gat8 gbt8 casc dump vb vcg st8 avdd vss bias_dac_cell mc=16
XGT9 onf r3 r2 c1 offt9 avdd vss bias_dac_oaoi
XST9 offt9 gat9 gbt9 vlo avdd vss bias_dac_soft
XUT9 gat9 gbt9 casc dump vb vcg st9 avdd vss bias_dac_cell mc=16
XGT10 onf r3 r2 c2 offt10 avdd vss bias_dac_oaoi
XST10 offt10 gat10 gbt10 vlo avdd vss bias_dac_soft
XUT10 gat10 gbt10 casc dump vb vcg st10 avdd vss bias_dac_cell mc=16
XGT11 onf r3 r2 c3 offt11 avdd vss bias_dac_oaoi
XST11 offt11 gat11 gbt11 vlo avdd vss bias_dac_soft
XUT11 gat11 gbt11 casc dump vb vcg st11 avdd vss bias_dac_cell mc=16
XGT12 onf r3 offt12 avdd vss bias_dac_nand2
XST12 offt12 gat12 gbt12 vlo avdd vss bias_dac_soft
XUT12 gat12 gbt12 casc dump vb vcg st12 avdd vss bias_dac_cell mc=16
XGT13 onf r3 c1 offt13 avdd vss bias_dac_nand3
XST13 offt13 gat13 gbt13 vlo avdd vss bias_dac_soft
XUT13 gat13 gbt13 casc dump vb vcg st13 avdd vss bias_dac_cell mc=16
XGT14 onf r3 c2 offt14 avdd vss bias_dac_nand3
XST14 offt14 gat14 gbt14 vlo avdd vss bias_dac_soft
XUT14 gat14 gbt14 casc dump vb vcg st14 avdd vss bias_dac_cell mc=16
XGT15 onf r3 c3 offt15 avdd vss bias_dac_nand3
XST15 offt15 gat15 gbt15 vlo avdd vss bias_dac_soft
XUT15 gat15 gbt15 casc dump vb vcg st15 avdd vss bias_dac_cell mc=16
.ends bias_dac
