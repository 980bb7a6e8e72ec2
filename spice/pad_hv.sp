* ------------------------------------------------------------------------------------------------
* pad_hv.sp: BIAS pad, 5 V tolerant, damped against the tee
* ------------------------------------------------------------------------------------------------
* Ports
*   pad    bond pad, on the laser's cathode through the tee's 10 uH
*   core   to bias_dac's pad port
*   avdd   not used: the pad rises to VCC_LD while the bias is off, so it has no diode to avdd
.subckt pad_hv pad core avdd vss

* pad, an ideal 200 fF to vss
* No pad is drawn, so the bond pad and its metal stack are this ideal capacitor.
CPAD pad vss 200f

* ---- ESD ---------------------------------------------------------------------------------------
* n+/p-well to vss, 10 x 10 um
XDN vss pad sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
* gate-grounded thick clamp, 200 um
XMCL pad vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.6 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48

* ---- damping -----------------------------------------------------------------------------------
* At code 219 with the pad at 0.87 V the sink shows 4 to 8 pF at 30 MHz (behind its cascode the
* steered pairs' nodes), so the node and the tee's 10 uH ring near 20 MHz with sqrt(L/C) about
* 1.3 kohm. 1.2 kohm in series with 52 pF, about seven times the node, damps it with no DC path.
XRD pad nd vss sky130_fd_pr__res_high_po w=1.41 l=4
XCD1 nd vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
XCD2 nd vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
XCD3 nd vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
XCD4 nd vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80

* ---- strap -------------------------------------------------------------------------------------
* metal-3, 20 um wide and 50 um long (0.12 ohm at tt, 2 mV at 16.3 mA)
RSTRAP pad core sky130_fd_pr__res_generic_m3 w=20 l=50
.ends pad_hv
