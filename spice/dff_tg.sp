* dff_tg: static transmission-gate master-slave D flop, rising edge, 18 MOSFETs.
* Budget (architecture, Blocks and ports): clk->q <= 300 ps, setup <= 120 ps at ss (1.71 V, 85 C).
* Master transparent while ck is low, slave while ck is high; each latch holds with a clocked
* (tristate) inverter, so no node is ever fought and the keepers can be full strength.
*   d -> TG1 -> m1 -> inv1 -> m2 -> TG2 -> qb -> inv2 -> q
* qb is the slave's storage node: driven by inv1 through TG2 while ck is high and by the
* slave keeper while ck is low, so it carries an external load (15 fF) statically.
* All L = 0.15 um (minimum): speed. FO4 delay at ss is 91 ps (sizing tables, inverter_delay).
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29) um (single-finger drains).
* Timing quoted below: tests/test_serializer.py deck, 15 fF on q and on qb, 40 ps clock edge.
.subckt dff_tg d ck q qb vdd vss
* local clock inverter: ckb drives 2 TG gates and 2 keeper gates (about 7 fF); n 1.0 / p 2.0
* keeps the ck/ckb overlap short: hold <= 5 ps at ss and ff (data moved 5 ps after the edge is
* not taken; measured, 15 fF on q and qb)
XMc0 ckb ck vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc1 ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* master input TG, on while ck low: n 1.0 / p 1.5 (halves pass about equal current); up from
* 0.65 / 1.0: 92 -> 70 ps setup for a rising d at ss (both without junction areas); 80 ps now
XMt0 d ckb m1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1 d ck m1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* master forward inverter: drives TG2 and the slave node qb with its 15 fF load; n 1.5 / p 3.0
* (p/n 2 for equal edges): the clk->qb path
XMa0 m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMa1 m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* master keeper, clocked inverter m2 -> m1 on while ck high: minimum, it only holds m1
XMk0 m1 m2 mkn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk1 mkn ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk2 m1 m2 mkp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk3 mkp ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave TG, on while ck high: n 1.5 / p 2.0, passes inv1's drive into qb and its load
XMs0 m2 ck qb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMs1 m2 ckb qb vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* slave forward inverter, output q: n 1.5 / p 3.0 drives a load mux TG and the next flop (15 fF)
* With n 1.0 / p 2.0 here and in inv1, TG2 1.0 / 1.5 and the clock inverter 0.65 / 1.3:
* clk->q 281 ps at ss into 15 fF without junction areas (203 ps at these sizes); with them,
* at these sizes: 172 ps (q rising), 221 ps (q falling), setup 80 ps (rising d), 40 ps (falling).
XMb0 q qb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMb1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* slave keeper, clocked inverter q -> qb on while ck low: holds qb and its external load
* (15 fF) against coupling from the gates it drives, so 0.65 / 1.0 rather than minimum
XMh0 qb q shn vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMh1 shn ckb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMh2 qb q shp vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh3 shp ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dff_tg
