* ------------------------------------------------------------------------------------------------
* lane_start.inc: the lane deck's vb start, DAC replica and solver
* ------------------------------------------------------------------------------------------------

* vb start
* Hold vb at its operating point, because the data start kicks it about 5 mV and the diode alone
* restores it in about 90 ns. The gentle 40 mS after tstiff averages the tail level over about ten
* bits, and both 1 F stores sit on board ground (one on die_vss slowed the run about tenfold).
.param tstiff=5n trelease=11.5n ghold=40m
Rvbop   xlane.xop.vb vbop    1g
Cvbop   vbop         0       1
Rvssop  die_vss      vssop   1g
Cvssop  vssop        0       1
Bvbhold xlane.xop.vb die_vss I = (v(xlane.xop.vb, die_vss) - v(vbop, vssop)) * (time < {tstiff} ? 1 :
+ {ghold} * min(1, max(0, ({trelease} + 0.5n - time)/0.5n)))

* DAC replica: one unit at a fixed 0.6 V drain, whose current i(vsense) follows the tails' settling
Vsense sense die_vss 0.6
Xsense sense xlane.xop.vb die_vss die_vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* KLU, with device bypass off because with it on the operating point at codes 97 and 123 ended
* on a false state (serializer latches at mid-rail, 435 mA from the supply).
.option klu
