botvcsel bias_dac: the bias sink's operating points over code and pad voltage
* ------------------------------------------------------------------------------------------------
* bias_dac.sp: bias sink current over code and pad voltage
* ------------------------------------------------------------------------------------------------

* ---- die ---------------------------------------------------------------------------------------
vsupply avdd 0 {vdd}

* off-chip reference beside its pin
iiref 0 iref 100u
ciref iref 0 1p

* bias_en held high through buf_4
ven  en_q 0 {vdd}
xben en_q 0 0 avdd avdd bias_en sky130_fd_sc_hd__buf_4
xbias iref bias_en ib_mux ib_a1 ib_a2 ib_a3 ib_a4 ib_b1 ib_b2 ib_b3 ib_b4 iref_dac iref_bias iref_md
+ bias_ok avdd 0 bias

* code lines from vcode's voltage, bit k = floor(code / 2^k) mod 2, each through buf_4
.func bit(n, p) {floor(n / p) - 2 * floor(n / (2 * p))}
vcode code 0 255
bq0 b0q 0 v = {vdd} * bit(v(code) + 0.5, 1)
bq1 b1q 0 v = {vdd} * bit(v(code) + 0.5, 2)
bq2 b2q 0 v = {vdd} * bit(v(code) + 0.5, 4)
bq3 b3q 0 v = {vdd} * bit(v(code) + 0.5, 8)
bq4 b4q 0 v = {vdd} * bit(v(code) + 0.5, 16)
bq5 b5q 0 v = {vdd} * bit(v(code) + 0.5, 32)
bq6 b6q 0 v = {vdd} * bit(v(code) + 0.5, 64)
bq7 b7q 0 v = {vdd} * bit(v(code) + 0.5, 128)
von onq 0 {vdd}
xbb0 b0q 0 0 avdd avdd b0 sky130_fd_sc_hd__buf_4
xbb1 b1q 0 0 avdd avdd b1 sky130_fd_sc_hd__buf_4
xbb2 b2q 0 0 avdd avdd b2 sky130_fd_sc_hd__buf_4
xbb3 b3q 0 0 avdd avdd b3 sky130_fd_sc_hd__buf_4
xbb4 b4q 0 0 avdd avdd b4 sky130_fd_sc_hd__buf_4
xbb5 b5q 0 0 avdd avdd b5 sky130_fd_sc_hd__buf_4
xbb6 b6q 0 0 avdd avdd b6 sky130_fd_sc_hd__buf_4
xbb7 b7q 0 0 avdd avdd b7 sky130_fd_sc_hd__buf_4
xbon onq 0 0 avdd avdd bias_on sky130_fd_sc_hd__buf_4

* BIAS pad held by vpad, the module's side being a voltage here
vpad pad 0 0.45
xpad pad core avdd 0 pad_hv
xdac b0 b1 b2 b3 b4 b5 b6 b7 bias_on iref_bias core avdd 0 bias_dac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vhi = @vsupply[dc]
set hi = "$&vhi"

* every code with the pad at 0.45 V, each point from the last
dc vcode 0 255 1
wrdata bias_dac_codes.dat i(vpad)
destroy all

* the pad from 0.45 to 3.465 V at full code, in two sweeps that meet at 1.2 V
alter vcode dc = 255
dc vpad 0.45 1.2 0.075
wrdata bias_dac_pad_low.dat i(vpad)
destroy all
dc vpad 1.2 3.465 0.0755
wrdata bias_dac_pad_high.dat i(vpad)
destroy all

* pad at 3.465 V: codes 0 and 255, bias_on low and high, for the devices' terminals
alter vpad dc = 3.465
alter vcode dc = 0
alter von dc = 0
op
write bias_dac_op_0_off.raw
destroy all
alter von dc = $hi
op
write bias_dac_op_0_on.raw
destroy all
alter vcode dc = 255
op
write bias_dac_op_255_on.raw
destroy all
alter von dc = 0
op
write bias_dac_op_255_off.raw
destroy all
echo "bias_dac done"
.endc
.end
