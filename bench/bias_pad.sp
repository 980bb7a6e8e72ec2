botvcsel bias_pad: BIAS pad switching, carries, port gain and leakage through the tee
* ------------------------------------------------------------------------------------------------
* bias_pad.sp: BIAS pad transients, port gain and leakage
* ------------------------------------------------------------------------------------------------

* module side: VCC_LD, tee and laser
.include stimulus/bias_tee.inc

* ---- die ---------------------------------------------------------------------------------------
vsupply avdd 0 {vdd}

* off-chip reference beside its pin, and bias_en held high through buf_4
iiref 0 iref dc 100u pwl(0 100u 1 100u)
ciref iref 0 1p
ven   en_q 0 {vdd}
xben  en_q 0 0 avdd avdd bias_en sky130_fd_sc_hd__buf_4
xbias iref bias_en ib_mux ib_a1 ib_a2 ib_a3 ib_a4 ib_b1 ib_b2 ib_b3 ib_b4 iref_dac iref_bias iref_md
+ bias_ok avdd 0 bias

* code lines and bias_on from the logic, each through buf_4; the cases set their levels (dc for
* the operating points, pwl for the transients)
vb0 b0q 0 dc 0 pwl(0 0 1 0)
vb1 b1q 0 dc 0 pwl(0 0 1 0)
vb2 b2q 0 dc 0 pwl(0 0 1 0)
vb3 b3q 0 dc 0 pwl(0 0 1 0)
vb4 b4q 0 dc 0 pwl(0 0 1 0)
vb5 b5q 0 dc 0 pwl(0 0 1 0)
vb6 b6q 0 dc 0 pwl(0 0 1 0)
vb7 b7q 0 dc 0 pwl(0 0 1 0)
von onq 0 dc 0 pwl(0 0 1 0)
xbb0 b0q 0 0 avdd avdd b0 sky130_fd_sc_hd__buf_4
xbb1 b1q 0 0 avdd avdd b1 sky130_fd_sc_hd__buf_4
xbb2 b2q 0 0 avdd avdd b2 sky130_fd_sc_hd__buf_4
xbb3 b3q 0 0 avdd avdd b3 sky130_fd_sc_hd__buf_4
xbb4 b4q 0 0 avdd avdd b4 sky130_fd_sc_hd__buf_4
xbb5 b5q 0 0 avdd avdd b5 sky130_fd_sc_hd__buf_4
xbb6 b6q 0 0 avdd avdd b6 sky130_fd_sc_hd__buf_4
xbb7 b7q 0 0 avdd avdd b7 sky130_fd_sc_hd__buf_4
xbon onq 0 0 avdd avdd bias_on sky130_fd_sc_hd__buf_4

* BIAS pad and sink; vsink reads the sink current
xpad  pad  core avdd 0 pad_hv
vsink core sink 0
xdac  b0 b1 b2 b3 b4 b5 b6 b7 bias_on iref_bias sink avdd 0 bias_dac

* pad held at 3.465 V for the leakage point only (rforce is 1 mohm there, 1 Tohm elsewhere)
rforce pad force 1e12
vforce force 0 3.465

.option klu method=gear
.control
set num_threads=1
let vhi = @vsupply[dc]
set hi = "$&vhi"

* ---- leakage -----------------------------------------------------------------------------------
alter rforce = 1m
alter vccld dc = 3.465
op
let leak = -i(vforce)
echo "leak $&leak"
alter rforce = 1e12

* ---- port gain at code 219 ---------------------------------------------------------------------
alter vb0 dc = $hi
alter vb1 dc = $hi
alter vb3 dc = $hi
alter vb4 dc = $hi
alter vb6 dc = $hi
alter vb7 dc = $hi
alter von dc = $hi
foreach vcc 3.135 3.465
  alter vccld dc = $vcc
  ac dec 20 100k 1g
  let gain = mag(v(pad) / v(lask))
  let peak = vecmax(gain)
  echo "gain $vcc $&peak"
  destroy all
end

* ---- switching cases ---------------------------------------------------------------------------
.include generated/bias_pad_cases.inc
echo "bias_pad done"
.endc
.end
