botvcsel lane: PRBS7 words through the transistor lane to the laser
* ------------------------------------------------------------------------------------------------
* lane.sp: the transistor lane from words to laser
* ------------------------------------------------------------------------------------------------

* blocks, channel, laser and stimulus
.include ../spice/lane.sp
.include ../channel/channel.sp
.include stimulus/laser.inc
.include lane_body.inc
.include lane_start.inc

* transient
.control
set wr_singlescale
set wr_vecnames
save i(vlas) v(lasa) v(lask) v(vpwr) i(vsupply) i(vsense) v(padA_p) v(padA_n) v(padB_p) v(padB_n) v(die_avdd) v(die_vss)
tran 20p 53.5n
rusage time
wrdata lane.dat i(vlas) v(lasa) v(lask) v(vpwr) i(vsupply) i(vsense) v(padA_p) v(padA_n) v(padB_p) v(padB_n) v(die_avdd) v(die_vss)
.endc
.end
