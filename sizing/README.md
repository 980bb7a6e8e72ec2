# Sizing tables

gm/ID, fT and delay tables of the kit's `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`
at the lane's corners, for the size comments of every block ("gm/ID 10 at L=0.15 from the sizing
tables" style).

## Regenerate

    python3 sizing/gmid.py            # or: make tables

It writes the decks and ngspice logs under `build/sizing/<corner>/` and the tables under
`sizing/tables/`. Six ngspice runs in sequence, one thread each; about 10 to 12 s in all on this machine.
`tests/test_sizing.py` (pytest, < 1 s) checks the committed tables; it runs no simulation.

Corners (from the project's corner header): tt = tt fets, 1.80 V, 27 °C; ss = ss fets, 1.71 V,
85 °C; ff = ff fets, 1.89 V, −40 °C. The sweep runs VGS from 0.10 V to the corner's supply.

## Method

One deck a corner holds every device at once: W = 5 µm, one finger, L = 0.15, 0.3, 0.5, 1, 2 µm,
|VDS| = 0.9 V, body tied to source; and one extra nfet at L = 0.15 whose source is 0.5 V above its body
(a CML pair device over its tail). A `foreach` loop sets VGS (0.05 V steps) and runs a one-point
1 MHz AC analysis; the operating point is read from the model instance
(`@m.x<dev>.msky130_fd_pr__nfet_01v8[id|gm|gds|vdsat|vth]`) and

    Cgg = -Im(I_gate) / (2 pi f)     1 V AC on the gate, drain and source at AC ground
    fT  = gm / (2 pi Cgg)

so Cgg is the whole gate load (intrinsic, overlap and fringe). The sweep devices have no
source/drain area given, so junction capacitance is not in these tables: add it from the layout.
The instance's own `cgg` reads lower than the AC value (3.7 fF against 6.1 fF for
nfet W = 5, L = 0.15 at VGS = 0.8 V, tt) because it leaves out the overlaps; the tables use the AC value.

The FO4 deck is a chain: an inverter drives 4 copies; one of them drives 4 copies (the measured stage
and 3 dummies); the measured stage drives 4 inverters, each loaded by 4 more. The inverters are
nfet W = 1, pfet W = 2, L = 0.15, with 0.29 µm of contacted diffusion on each side (area and
perimeter given). The second cycle is measured (pulse period 3 ns).

`cml_density.csv` is interpolated from the L = 0.15 nfet rows (log current density, linear in gm/ID)
on the upper branch, where gm/ID falls as current density rises. Against a 10 mV VGS grid,
run once by hand with the same code, the 50 mV grid's densities differ by 2.2 % or less
(largest at gm/ID = 15).

## Columns

`<dev>_<corner>.csv` (dev = nfet, pfet; corner = tt, ss, ff), 33 to 36 points per L:

| column | meaning |
|---|---|
| `L_um` | drawn gate length, µm |
| `vgs_v` | gate–source voltage, V (pfet: magnitude, source above gate) |
| `id_per_w_uA_per_um` | drain current per µm of width, µA/µm |
| `gm_id_per_v` | gm/ID, 1/V |
| `ft_ghz` | gm / (2π Cgg), GHz |
| `vdsat_v` | model's VDSAT, V (pfet: magnitude) |
| `cgg_per_w_fF_per_um` | Cgg per µm of width, fF/µm |
| `vth_v` | model's threshold at this bias, V (pfet: magnitude) |
| `gm_gds` | intrinsic gain gm/gds at |VDS| = 0.9 V |

`inverter_delay.csv`: `corner`, `tpd_ps` = (tphl + tplh)/2 at vdd/2, `trise_ps` and `tfall_ps`
20–80 % at the measured stage's output, `tphl_ps`, `tplh_ps`, `vdd_v`, `temp_c`.

`cml_density.csv`: per corner and `vsb_v` (0, or 0.5 for a pair device over its tail) at
gm/ID = 8, 10, 12, 15: `id_per_w_uA_per_um`; `w_per_mA_um` (W that carries 1 mA);
`w_pair_per_mA_tail_um` (W of each pair device per mA of tail, 0.5 mA each at balance);
`ft_ghz`; `vgs_v`; `vdsat_v`.

## Key numbers (W = 5 µm, |VDS| = 0.9 V)

- nfet L=0.15, gm/ID=10: 28 µA/µm, fT 36 GHz at tt; 23 µA/µm, fT 30 GHz at ss; 44 µA/µm, fT 55 GHz at ff.
- nfet L=0.15, gm/ID=8: 44 µA/µm (fT 44 GHz) at tt, 37 µA/µm (fT 38 GHz) at ss; gm/ID=12: 18 at tt, 13 at ss.
- CML pair (nfet L=0.15, VSB=0.5 V) at gm/ID=10: 24 µA/µm at ss, i.e. 42 µm per mA, 21 µm a side per mA of tail; VGS 0.93 V at ss.
- nfet L=0.15 VTH 0.71 V at tt (0.67 ss, 0.74 ff); L=0.5: 0.63 V; the model gives the short device the higher threshold (reverse short-channel effect).
- nfet L=0.15 at VGS=vdd: 452 µA/µm tt, 344 ss, 605 ff; Cgg 1.33 fF/µm; peak fT 59 GHz tt, 51 GHz ss.
- nfet L=0.5, gm/ID=10: 8.9 µA/µm, fT 4.5 GHz tt (6.7 µA/µm, 3.5 GHz ss); gm/gds ≈ 80 against 18 at L=0.15 (tt, VGS 0.9 V).
- pfet L=0.15, gm/ID=10: 5.2 µA/µm, fT 7.9 GHz at tt; 3.5 µA/µm, 5.7 GHz at ss; 150 µA/µm at VGS=vdd (tt).
- pfet |VTH| 0.70 V at L=0.15 but 0.94 V at L=0.3 and 0.98 V at L=0.5 (tt): a long pfet needs |VGS| ≈ 1.1 V at gm/ID=10.
- Short pfet (L=0.15): gm/ID tops out at 15.3 (|VGS| 0.65 V) at tt and 13.0 (0.55 V) at ss on its upper branch; below that a leakage floor sets the current. Bias it at gm/ID ≤ 12.
- FO4 inverter (1/2 µm, L=0.15): tpd 71 ps tt, 91 ps ss, 57 ps ff; 20–80 % rise 69/82/60 ps, fall 53/68/43 ps.

These figures come from the committed tables (read off or interpolated with `gmid.at_gmid`).
Only the corners above were run: no fs/sf corner, no mismatch, no 5 V or lvt devices.
