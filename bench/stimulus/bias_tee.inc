* ------------------------------------------------------------------------------------------------
* bias_tee.inc: laser biased from VCC_LD into the BIAS pad
* ------------------------------------------------------------------------------------------------
* The laser is vcsel.inc's. Its anode reaches VCC_LD and its cathode the BIAS pad (node pad)
* through the tee's two 10 uH. The data lines are their 25 ohm terminations behind the 10 nF
* coupling capacitors; vline in the cathode's termination drives the .ac case.

* module's laser supply
vccld vcc_ld 0 3.3

* tee
Lbias_a vcc_ld lasa 10u
Lbias_k lask   pad  10u

* coupling, 10 nF a side, into the lines' terminations
Cclp lp   lasa 10n
Ccln ln   lask 10n
Rlp  lp   0    25
Rln  ln   lsrc 25
vline lsrc 0   0 ac 1

* terminals, 0.1 pF each
Cterm_a lasa 0 0.1p
Cterm_k lask 0 0.1p

* laser
.include vcsel.inc
