* ------------------------------------------------------------------------------------------------
* vcsel.inc: bench VCSEL, one model for every bench
* ------------------------------------------------------------------------------------------------
* The anode side is lasa and the cathode lask, and vlas reads the laser current.

* laser: 46 ohm in series with the junction (rd about 4 ohm at 14 mA), Cj 0.3 pF
vlas   lasa las1 0
Rlas_s las1 lasj 46
Dlas   lasj lask dvcsel
Clas_j lasj lask 0.3p

* n*Vt = rd*I = 4 ohm * 14 mA = 56 mV (n = 2.17 at 27 C). The laser drops 2.60 V at 14 mA and 27 C,
* 1.956 V of it on the junction, so is = 14 mA * exp(-1.956 V / 56 mV). A VCSEL's forward voltage
* falls about 1.5 mV/K: with xti = 0 the junction's drop is linear in T, and eg = 1.956 V + 1.5 mV/K
* * 300.15 K gives that slope (2.70 V at -40 C, 2.51 V at 85 C).
.model dvcsel d(is=9.62e-18 n=2.166 rs=0 eg=2.406 xti=0)
