* Bench clocks (not product): four 800 MHz phases (1.25 ns = 4 UI of 312.5 ps), rail to rail, 40 ps edges,
* 50 % duty at mid-swing; ck200 (5 ns) with its rising edge {ck200_skew} after a ck0 rising edge.
* Every clock is low until t0 = 0.5 ns: no mux stack conducts at the operating point, so the CML chain
* and both output stages sit balanced, each load carrying half its tail, and each coupling capacitor
* starts at the balanced-data point of its corner and code (review finding R2) without the bench
* having to know the corner's load resistance.
.param t0=0.5n ui=312.5p tedge=40p
vck0   ck0   0 pulse(0 {vdd} {t0}           {tedge} {tedge} {2*ui-tedge} {4*ui})
vck90  ck90  0 pulse(0 {vdd} {t0+ui}        {tedge} {tedge} {2*ui-tedge} {4*ui})
vck180 ck180 0 pulse(0 {vdd} {t0+2*ui}      {tedge} {tedge} {2*ui-tedge} {4*ui})
vck270 ck270 0 pulse(0 {vdd} {t0+3*ui}      {tedge} {tedge} {2*ui-tedge} {4*ui})
vck200 ck200 0 pulse(0 {vdd} {t0+ck200_skew} {tedge} {tedge} {8*ui-tedge} {16*ui})
