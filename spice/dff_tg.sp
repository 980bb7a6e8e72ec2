* dff_tg: static transmission-gate master-slave D flop, rising edge, 18 MOSFETs.
* Budget (architecture, Blocks and ports): clk->q <= 300 ps, setup <= 120 ps at ss (1.71 V, 85 C).
* Master transparent while ck is low, slave while ck is high; each latch holds with a clocked
* (tristate) inverter, so no node is ever fought and the keepers can be full strength.
*   d -> TG1 -> m1 -> inv1 -> m2 -> TG2 -> qb -> inv2 -> q
* qb is the slave's storage node: driven by inv1 through TG2 while ck is high and by the
* slave keeper while ck is low, so it carries an external load (a mux data gate) statically.
* All L = 0.15 um (minimum): speed. FO4 delay at ss is 91 ps (sizing tables, inverter_delay).
.subckt dff_tg d ck q qb vdd vss
* local clock inverter: ckb drives 2 TG gates and 2 keeper gates (about 5 fF); n 0.65 / p 1.3
* keeps the ck/ckb overlap near one light inverter delay (sets the hold time, about 25 ps)
XMc0 ckb ck vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMc1 ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
* master input TG, on while ck low: n 0.65 / p 1.0 so both halves pass about equal current
XMt0 d ckb m1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMt1 d ck m1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
* master forward inverter: drives TG2 and the slave node qb with its load; p/n 2 for equal edges
XMa0 m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XMa1 m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
* master keeper, clocked inverter m2 -> m1 on while ck high: minimum, it only holds m1
XMk0 m1 m2 mkn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMk1 mkn ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMk2 m1 m2 mkp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMk3 mkp ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave TG, on while ck high: n 1.0 / p 1.5, the clk->qb path; passes inv1's drive into qb + load
XMs0 m2 ck qb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XMs1 m2 ckb qb vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
* slave forward inverter, output q: n 1.0 / p 2.0 drives a load mux TG and the next flop (10-20 fF)
XMb0 q qb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XMb1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
* slave keeper, clocked inverter q -> qb on while ck low: holds qb with its external load
* (a cml_mux4 data gate, about 12 fF) through coupling from the mux, so 0.65 / 1.0 per device
XMh0 qb q shn vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMh1 shn ckb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMh2 qb q shp vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMh3 shp ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends dff_tg
