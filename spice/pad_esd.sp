* pad_esd: one output pad with its ESD diodes (botvcsel)
*
* No pad is drawn: the pad is its 200 fF, an ideal capacitor to vss (the one documented
* exception to transistors-only blocks). The kit's ESD diodes clamp the pad to both rails:
* diode_pw2nd_05v5 (n+ in p-well: anode vss, cathode pad) and diode_pd2nw_05v5 (p+ in
* n-well: anode pad, cathode vdd). Their areas are set so that both together load the pad
* with <= 150 fF at its bias: 85 to 122 fF over tt, ss, ss_rlow and ff at 0.9, 1.2 and
* 1.6 V (the pad's range over codes and corners; bench/ostage_load.sp).
* Both diodes take rs_int = 0, as the kit's own diode_*_05v5_esd wrappers do: the base
* models' rs_int of about 1e-9 ohm gives each diode an internal node that stalled the
* output-stage transient here ("timestep too small", 2.5e-24 s, with the 0.5 ohm strap).
* The pad's metal strap to the core is a metal-3 wire (a subckt cannot short two ports),
* given as the kit's metal resistor so that it stays a kit device: 0.46 ohm at tt.
.subckt pad_esd pad core vdd vss
* pad capacitance: ideal 200 fF (bond pad and its metal stack, per the specification)
CPAD pad vss 200f
* to vss: 7.5 x 7.5 um n+/p-well, about 50 fF at 1.2 V reverse bias (cj 1.35 fF/um2 at 0 V, tt)
XDN vss pad sky130_fd_pr__diode_pw2nd_05v5 area=56.25 perim=30 rs_int=0
* to vdd: 9 x 9 um p+/n-well, about 50 fF at 0.5 V reverse bias (cj 0.74 fF/um2 at 0 V, tt)
XDP pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=81 perim=36 rs_int=0
* metal strap pad -> core: metal 3, 10 um wide, 100 um long (10 squares of 0.046 ohm: 0.46 ohm)
RSTRAP pad core sky130_fd_pr__res_generic_m3 w=10 l=100
.ends pad_esd
