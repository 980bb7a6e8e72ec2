* ------------------------------------------------------------------------------------------------
* laser_tee.inc: bench VCSEL biased from VCC_LD into the BIAS pad
* ------------------------------------------------------------------------------------------------
* The 25 ohm lines end at lp (anode side) and ln (cathode side), and vlas reads the laser current.
* The deck places the BIAS pad (node pad) and the sink behind it.

* module's laser supply
vccld ld_supply 0 {vcc_ld}

* coupling, 10 nF a side
Cclp lp lasa 10n
Ccln ln lask 10n

* tee, 10 uH each way
Lbias_a ld_supply lasa 10u
Lbias_k lask      pad  10u

* terminals, 0.1 pF each
Cterm_a lasa 0 0.1p
Cterm_k lask 0 0.1p

* laser
.include vcsel.inc
