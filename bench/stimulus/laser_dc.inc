* ------------------------------------------------------------------------------------------------
* laser_dc.inc: the bench laser held at one data level
* ------------------------------------------------------------------------------------------------
* The DC form of laser.inc for the dac bench, with the terminals' 0.1 pF left out.

* coupling capacitors as DC sources, which the deck sets (these values only start the op)
vcp lp lasa dc -1.5
vcn ln lask dc 1.2
* bias tee's inductors, open in band, as an ideal 14 mA into the laser
ibias lask lasa 14m

* laser
.include vcsel.inc

* laser_vf: the laser alone at its 14 mA bias, v(vf) its voltage
ivf   0  vf  14m
rvf_s vf vfj 46
dvf vfj 0 dvcsel
