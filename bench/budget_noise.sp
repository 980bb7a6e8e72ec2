botvcsel budget: output noise of path A at the far end of its matched line (.noise, no KLU)
* The plan, section Model ("Budget"): thermal noise of the loads and pairs of chain A, the output
* stage and the pads' diodes, seen differentially at the far end of path A's line (bench/budget_path.inc),
* with the input held by ideal sources at cml_mux4's levels: first data at zero (the eye centre's
* noise), then the input balanced (in_p = in_n = vdd - 0.25 V: the noise at a crossing). KLU is left
* off: it breaks .noise in ngspice.
.param lvl=0
.option bypass=1
.include budget_path.inc
vip in_p 0 dc {vdd - 0.5 + 0.25*lvl} ac 1
vin in_n 0 dc {vdd - 0.25*lvl}
.control
set wr_singlescale
set wr_vecnames
noise v(farA_p,farA_n) vip dec 10 1meg 30g
setplot noise1
wrdata budget_noise0.dat onoise_spectrum
alterparam lvl=1
reset
noise v(farA_p,farA_n) vip dec 10 1meg 30g
setplot noise3
wrdata budget_noise1.dat onoise_spectrum
.endc
.end
