botvcsel budget: output noise of the paths' even mode at the far ends of their matched lines (.noise, no KLU)
* The plan, section Model ("Budget"): thermal noise of the loads and pairs of both chains, the output
* stages, the bias and the pads' diodes, seen as the even mode (v_A + v_B)/2 of the two far ends
* (bench/budget_path.inc), so that noise the paths share adds as it does at the junction. The input
* is held by ideal sources at cml_mux4's levels behind the mux load's resistance: first data at zero
* (the eye centre's noise), then the input balanced (in_p = in_n = vdd - 0.25 V: the noise at a
* crossing). KLU is left off: it breaks .noise in ngspice.
.param lvl=0
.option bypass=1
.include budget_path.inc
vip mux_src_p 0 dc {vdd - 0.5 + 0.25*lvl} ac 1
vin mux_src_n 0 dc {vdd - 0.25*lvl}

* even mode: half of each far end's differential voltage, in series
Eeven_a even_a 0      farA_p farA_n 0.5
Eeven_b even   even_a farB_p farB_n 0.5

.control
set wr_singlescale
set wr_vecnames
noise v(even) vip dec 10 1meg 30g
setplot noise1
wrdata budget_noise0.dat onoise_spectrum
alterparam lvl=1
reset
noise v(even) vip dec 10 1meg 30g
setplot noise3
wrdata budget_noise1.dat onoise_spectrum
.endc
.end
