* ------------------------------------------------------------------------------------------------
* laser.inc: bench VCSEL load with coupling and bias tee
* ------------------------------------------------------------------------------------------------
* The 25 ohm lines end at lp (anode side) and ln (cathode side), and vlas reads the laser current.

* coupling, 10 nF a side
Cclp lp lasa 10n
Ccln ln lask 10n

* bias tee: 14 mA keeps the laser above its 1 mA threshold at +-10.2 mA (full code at ss)
* 10 uH is 1.6 kohm at 25 MHz (PRBS7's lowest line), 32x the laser's 50 ohm
Lbias_a nbias lasa 10u
* 1 Mohm across the feed inductor, because a current source in series with an ideal inductor
* leaves nbias undefined in the transient (the inductor shorts it at DC)
Rbias_a nbias lasa  1meg
Lbias_k lask  0     10u
Ibias   0     nbias 14m
* terminals, 0.1 pF each
Cterm_a lasa 0 0.1p
Cterm_k lask 0 0.1p

* laser
.include vcsel.inc
