botvcsel lane_bias: PRBS7 words through the transistor lane to a laser biased by bias_dac
* ------------------------------------------------------------------------------------------------
* lane_bias.sp: the lane with the laser biased through the BIAS pad
* ------------------------------------------------------------------------------------------------

* blocks, channel, laser and stimulus
.include ../spice/lane.sp
.include ../channel/channel.sp
.include stimulus/laser_tee.inc
.include lane_body.inc

* ---- bias sink ---------------------------------------------------------------------------------
* Code lines and bias_on from the logic are static here, so each is held through buf_4's output
* resistance (1.03 kohm high, 0.35 kohm low), as the thermometer lines are. bias_code is set by
* the bench.
vbc0 bc0_set 0 {floor(bias_code/1) - 2*floor(bias_code/2) > 0.5 ? vdd : 0}
rbc0 bc0_set bc0 {floor(bias_code/1) - 2*floor(bias_code/2) > 0.5 ? 1.03k : 0.35k}
vbc1 bc1_set 0 {floor(bias_code/2) - 2*floor(bias_code/4) > 0.5 ? vdd : 0}
rbc1 bc1_set bc1 {floor(bias_code/2) - 2*floor(bias_code/4) > 0.5 ? 1.03k : 0.35k}
vbc2 bc2_set 0 {floor(bias_code/4) - 2*floor(bias_code/8) > 0.5 ? vdd : 0}
rbc2 bc2_set bc2 {floor(bias_code/4) - 2*floor(bias_code/8) > 0.5 ? 1.03k : 0.35k}
vbc3 bc3_set 0 {floor(bias_code/8) - 2*floor(bias_code/16) > 0.5 ? vdd : 0}
rbc3 bc3_set bc3 {floor(bias_code/8) - 2*floor(bias_code/16) > 0.5 ? 1.03k : 0.35k}
vbc4 bc4_set 0 {floor(bias_code/16) - 2*floor(bias_code/32) > 0.5 ? vdd : 0}
rbc4 bc4_set bc4 {floor(bias_code/16) - 2*floor(bias_code/32) > 0.5 ? 1.03k : 0.35k}
vbc5 bc5_set 0 {floor(bias_code/32) - 2*floor(bias_code/64) > 0.5 ? vdd : 0}
rbc5 bc5_set bc5 {floor(bias_code/32) - 2*floor(bias_code/64) > 0.5 ? 1.03k : 0.35k}
vbc6 bc6_set 0 {floor(bias_code/64) - 2*floor(bias_code/128) > 0.5 ? vdd : 0}
rbc6 bc6_set bc6 {floor(bias_code/64) - 2*floor(bias_code/128) > 0.5 ? 1.03k : 0.35k}
vbc7 bc7_set 0 {floor(bias_code/128) - 2*floor(bias_code/256) > 0.5 ? vdd : 0}
rbc7 bc7_set bc7 {floor(bias_code/128) - 2*floor(bias_code/256) > 0.5 ? 1.03k : 0.35k}
vbon bon_set 0 {vdd}
rbon bon_set bias_on 1.03k

* BIAS pad and sink on the die's rails; iref_bias from the lane's bias block, and vsink reads the
* sink current
xpadhv pad  core    die_avdd die_vss pad_hv
vsink  core sink    0
xsink  bc0 bc1 bc2 bc3 bc4 bc5 bc6 bc7 bias_on xlane.iref_bias sink die_avdd die_vss bias_dac

.include lane_start.inc

* transient
.control
set wr_singlescale
set wr_vecnames
save i(vlas) i(vsink) v(pad) v(lasa) v(lask) v(vpwr) i(vsupply) i(vsense) v(padA_p) v(padA_n) v(padB_p) v(padB_n) v(die_avdd) v(die_vss)
tran 20p 53.5n
rusage time
wrdata lane.dat i(vlas) i(vsink) v(pad) v(lasa) v(lask) v(vpwr) i(vsupply) i(vsense) v(padA_p) v(padA_n) v(padB_p) v(padB_n) v(die_avdd) v(die_vss)
.endc
.end
