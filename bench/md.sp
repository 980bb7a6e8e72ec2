botvcsel md: monitor photodiode sense, MD level, threshold, response and PRBS7 ripple
* ------------------------------------------------------------------------------------------------
* md.sp: monitor photodiode sense bench
* ------------------------------------------------------------------------------------------------
* s_code is the set code (threshold s_code x 4 uA of MPD current). The MD level sweep and the
* ripple case run at 113 only, the deck's own code, where the set current is the 452 uA mean of
* the PRBS7 light.
.param s_code = 113
.csparam s_code = {s_code}
.csparam supply = {vdd}

* ---- supply and reference ----------------------------------------------------------------------
vsupply avdd 0 {vdd}
* off-chip iref beside its pin
Iref  avdd iref 100u
Ciref iref 0    2p
* iref_md from the bias block, bias_en held high through the logic's buffer
ven      bias_en_logic 0 {vdd}
xbuf_en  bias_en_logic 0 0 avdd avdd bias_en sky130_fd_sc_hd__buf_4
xbias iref bias_en spare spare spare spare spare spare spare spare spare spare spare iref_md bias_ok
+ avdd 0 bias
* the bias block's other outputs, held at their diodes' level
vspare spare 0 0.8
Cok bias_ok 0 5f

* ---- logic lines -------------------------------------------------------------------------------
* set code and apc_on from the logic, each through buf_4
vs0 s0_logic 0 {floor(s_code / 1)   % 2 > 0 ? vdd : 0}
vs1 s1_logic 0 {floor(s_code / 2)   % 2 > 0 ? vdd : 0}
vs2 s2_logic 0 {floor(s_code / 4)   % 2 > 0 ? vdd : 0}
vs3 s3_logic 0 {floor(s_code / 8)   % 2 > 0 ? vdd : 0}
vs4 s4_logic 0 {floor(s_code / 16)  % 2 > 0 ? vdd : 0}
vs5 s5_logic 0 {floor(s_code / 32)  % 2 > 0 ? vdd : 0}
vs6 s6_logic 0 {floor(s_code / 64)  % 2 > 0 ? vdd : 0}
vs7 s7_logic 0 {floor(s_code / 128) % 2 > 0 ? vdd : 0}
von apc_on_logic 0 {vdd}
xbuf_s0 s0_logic     0 0 avdd avdd s0     sky130_fd_sc_hd__buf_4
xbuf_s1 s1_logic     0 0 avdd avdd s1     sky130_fd_sc_hd__buf_4
xbuf_s2 s2_logic     0 0 avdd avdd s2     sky130_fd_sc_hd__buf_4
xbuf_s3 s3_logic     0 0 avdd avdd s3     sky130_fd_sc_hd__buf_4
xbuf_s4 s4_logic     0 0 avdd avdd s4     sky130_fd_sc_hd__buf_4
xbuf_s5 s5_logic     0 0 avdd avdd s5     sky130_fd_sc_hd__buf_4
xbuf_s6 s6_logic     0 0 avdd avdd s6     sky130_fd_sc_hd__buf_4
xbuf_s7 s7_logic     0 0 avdd avdd s7     sky130_fd_sc_hd__buf_4
xbuf_on apc_on_logic 0 0 avdd avdd apc_on sky130_fd_sc_hd__buf_4

* ---- monitor photodiode ------------------------------------------------------------------------
* v(light) is the MPD current in mA. It is the level lin, scaled by 1 + depth x bit while the
* PRBS7 light runs (bit is +1 for a one and -1 for a zero, and depth is 0 otherwise). A 1 GHz pole
* follows, then the current flows from the cathode (avdd) into the MD pad, with the diode's 2 pF
* across it.
vlin   lin   0 dc 0.452
vbit   bit   0 pwl(0 0 1 0)
vdepth depth 0 dc 0
blight light 0 v = v(lin) * (1 + v(depth) * v(bit))
rpole  light lightf 1k
cpole  lightf 0     159.155f
gmpd   avdd  md_pad lightf 0 1m
cmpd   md_pad avdd  2p

* ---- sense -------------------------------------------------------------------------------------
xpad md_pad md avdd 0 pad_esd
xdut s0 s1 s2 s3 s4 s5 s6 s7 apc_on iref_md md mon_hi avdd 0 md_sense
* mon_hi into one logic input
Cmon mon_hi 0 5f

.option klu
.control
set wr_singlescale
set wr_vecnames
save v(light) v(mon_hi) v(md_pad) v(xdut.filt) v(xdut.md_avg)
let set_ma = s_code * 4e-3
let vhalf = supply / 2
set vhalf = "$&vhalf"
echo "md_case $&s_code $&supply"

* ---- threshold ---------------------------------------------------------------------------------
* -10 % to +10 % of the set current and back, from the operating point at -10 %. The ramp slows
* from 2 %/us to 0.5 %/us within 4 % of the set current, where the threshold must lie.
let ramp_lo = set_ma * 0.9
let ramp_in = set_ma * 0.96
let ramp_out = set_ma * 1.04
let ramp_hi = set_ma * 1.1
set ramp_lo = "$&ramp_lo"
set ramp_in = "$&ramp_in"
set ramp_out = "$&ramp_out"
set ramp_hi = "$&ramp_hi"
alter vlin dc = $ramp_lo
alter vlin pwl = [ 0 $ramp_lo 0.5u $ramp_lo 3.5u $ramp_in 19.5u $ramp_out 22.5u $ramp_hi 25.5u $ramp_out 41.5u $ramp_in 44.5u $ramp_lo ]
tran 100n 44.5u
wrdata md_ramp.dat v(light) v(mon_hi)
meas tran ramp_t_rise when v(mon_hi)=$vhalf rise=1
meas tran ramp_t_fall when v(mon_hi)=$vhalf fall=1
meas tran ramp_i_rise find v(light) at=ramp_t_rise
meas tran ramp_i_fall find v(light) at=ramp_t_fall

* ---- response ----------------------------------------------------------------------------------
* from 2 % below the threshold found above to 2 % above it at 0.2 us, and back at 2.2 us
let thr_ma = (ramp_i_rise + ramp_i_fall) / 2
let step_lo = thr_ma * 0.98
let step_hi = thr_ma * 1.02
set step_lo = "$&step_lo"
set step_hi = "$&step_hi"
alter vlin dc = $step_lo
alter vlin pwl = [ 0 $step_lo 0.2u $step_lo 0.201u $step_hi 2.2u $step_hi 2.201u $step_lo ]
tran 10n 3u
wrdata md_step.dat v(light) v(mon_hi) v(xdut.filt) v(xdut.md_avg)

* ---- MD level and ripple ----------------------------------------------------------------------
if abs(s_code - 113) < 0.5
  * MD level, 50 uA to 1 mA
  dc vlin 0.05 1.0 0.095
  wrdata md_level.dat v(light) v(md_pad)

  * DC at the mean and 1 % above it, for the filter's slope
  set ripple_lo = 0.452
  set ripple_hi = 0.45652
  alter vlin dc = $ripple_lo
  op
  let ripple_filt = v(xdut.filt)
  let ripple_avg = v(xdut.md_avg)
  echo "md_ripple_dc $ripple_lo $&ripple_filt $&ripple_avg"
  alter vlin dc = $ripple_hi
  op
  let ripple_filt = v(xdut.filt)
  let ripple_avg = v(xdut.md_avg)
  echo "md_ripple_dc $ripple_hi $&ripple_filt $&ripple_avg"

  * light P = eta (I - I_th): 14 mA +- 9.45 mA at code 189, I_th 0.85 mA at 85 C
.include generated/md_prbs7.inc
  let depth = 9.45 / (14 - 0.85)
  let level_ma = 0.452 / (1 + depth * bit_mean)
  set level_ma = "$&level_ma"
  alter vlin dc = $level_ma
  alter vlin pwl = [ 0 $level_ma 1 $level_ma ]
  alter vdepth dc = $&depth
  echo "md_ripple_periods $&bit_first $&bit_period"
  save v(light) v(xdut.filt) v(xdut.md_avg)
  tran 200p 1.3u
  wrdata md_ripple.dat v(light) v(xdut.filt) v(xdut.md_avg)
end
.endc
.end
