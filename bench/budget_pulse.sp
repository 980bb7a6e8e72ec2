botvcsel budget: both paths under 60 bits of data (chains, ostage_pair, pads, each line matched at the far end)
* The plan, section Model ("Paths"): both chains as spice/lane.sp wires them (bench/budget_path.inc)
* from one ideal differential source at cml_mux4's output levels (high vdd, low vdd - 0.5 V:
* cml_mux4 measures 485 to 507 mV a side), 40 ps edges centred on the bit boundaries, 312.5 ps a bit
* (bench/budget_bits.inc): 4 bits balanced (as cml_mux4 sits at the lane's op), then 56 bits of
* PRBS7. The model (model/budget.py) fits each path's pulse to its far-end waveform over bits 6..47
* and checks it on bits 48..59. The first point (the op, input balanced) gives the tails' current and
* the load R from the pads' level.
* KLU and device bypass as in the lane deck; the paths' .noise is bench/budget_noise.sp (no KLU).
.include budget_path.inc
.include budget_bits.inc
.option klu bypass=1
.control
set wr_singlescale
set wr_vecnames
tran 20p 18.75n
wrdata budget_pulse.dat v(farA_p) v(farA_n) v(farB_p) v(farB_n) v(padA_p) v(padA_n) i(vsupo) v(vpo)
.endc
.end
