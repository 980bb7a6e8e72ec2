# botvcsel

botvcsel is a 3.2 Gb/s NRZ VCSEL driver lane, product IP on SKY130 (1.8 V ±5 %, −40 to 85 °C), for the
electrical side of a short-reach optical module. It ports the dual-path driver of "An Integrated VCSEL
Driver for 10Gb Ethernet in 0.13 µm CMOS" (ISSCC 2005, paper 13.8, alternative (b) of its Figure
13.8.2): two identical 50 Ω current-mode drivers whose lines join on the board into a 25 Ω-per-side
line to the laser. The logic (PRBS generator and checker, register block, bring-up sequencer, the
temperature-indexed modulation loop) is SystemVerilog; every block of the data path is a hand-written
transistor netlist on the kit's devices; both output stages with their tail DACs are drawn as one
common-centroid cell (ostage_pair, a gdstk script, checked by Magic and netgen), whose
capacitance-extracted netlist the lane simulates; a model (Python) turns the transistor pulse
responses into the eye, the noise and jitter budget and the bathtub.

## Block diagram

```
 LOGIC (rtl/, SystemVerilog: vcsel_ctrl)              TRANSISTORS (spice/, avdd 1.8 V, vss)
 prbs_gen 7/15/31 -> word32 @100M -> gearbox -> word16 @200M --> ser16to4  (CMOS, word register on ck200,
 regs <- host bus (CTRL, TEMP, TABLE0..32, FLAGS ...)            |          four 4:1 shift registers)
 bringup: OFF -> BIAS -> DATA -> DRIVE -> RAMP -> RUN           |  d0..d3, d0b..d3b, 800 Mb/s each
   bias_en, drv_en out; bias_ok in (time-out, BIAS_LOST)        v
 modloop: TEMP -> 33-entry table -> target code        cml_mux4 (quarter rate, four 800 MHz phases) -> 3.2 Gb/s
 therm: registered thermometer th[188:0],                +------------------------+-----------------------+
   one line a 1 MHz tick, reset to 0 with no clock       chain A: cml_buf m=1,2,4  chain B: the same
 prbs_chk <- word32 from the bench sampler               + predrv_deg (R || MIM C) + predrv_deg
                                                         +-----------> ostage_pair <---------------------+
                                                           2 x (switch pair, 2 x 50 ohm res_high_po,
                                                           tail DAC 189 x 100 uA, th0..th188, drv_en)
                                                           | outA_p/n                    | outB_p/n
 bias: iref -> replica-biased CML tails,                 pad_esd x2                   pad_esd x2
 DAC reference; bias_en, bias_ok                           |                            |
 BENCH: 50 ohm line (2.1 dB at 1.6 GHz) x2 per side -> junction -> 25 ohm line -> 10 nF + bias tee -> laser
 MODEL (model/): path pulse p_A(t), even/odd modes at the junction, 25 ohm line and laser (scikit-rf),
   eta(T), noise (.noise) and jitter -> peak-distortion eye, budget tables, bathtub, skew tolerance
 LAYOUT (layout/): ostage_pair drawn (gdstk) -> Magic DRC, netgen LVS, C-only extraction -> the lane
```

## Results

Two runs of `signoff run signoff/botvcsel.toml` stand behind this section, both of 2026-12-20:
**extracted**, on commit 57abb9e (06:49 to 07:09 UTC; run folders
`build/signoff/botvcsel/spec/<bench>/<corner>_.../`), with ostage_pair simulated from its
capacitance-extracted layout (written by `make layout`) and the other blocks from their schematics;
and **schematic**, on commit d22facb (00:54 to 01:19 UTC), before the layout, every block from its
schematic (`.ci/run` on a fresh clone of 05be3f2 gave the same figures, value for value). Both end
**SIGNOFF OPEN**, spec 32 of 38 items passed, both faults caught; the six rows not met are not built yet
(the logic's flow and the tracking run, a later issue); they and every other open item are listed, each
with its reason, in `signoff/pending`. The drawn cell's own configuration is in the section Layout.

| row (specification) | limit | extracted (worst over its corners) | schematic | where |
|---|---|---|---|---|
| prbs7_errors, prbs7_errors_typical | 0 | 0 errors | 0 errors | tt, ss, ss_rlow, ff; codes 40 and 160 (lane bench) |
| prbs7_bits | ≥ 127 | 128 bits checked by the RTL checker | 128 | every corner and code |
| eye_height | ≥ 450 mV | 696 mV (ss_rlow), 774 mV (ss) | 696 mV (ss_rlow), 809 mV (ss) | code 160 |
| eye_width | ≥ 0.65 UI | 0.949 UI (ss), 0.955 UI (ss_rlow) | 0.964 UI (ss_rlow), 0.972 UI (ss) | code 160 |
| laser_above_threshold | ≥ 1.0 mA | 4.90 mA (ss, code 160) | 5.47 mA | every corner and code |
| coupling_settled | ≤ 2 % | 1.07 % (ff, code 160) | 1.27 % (tt) | every corner and code |
| lane_power | ≤ 300 mW | 118.7 mW | 118.2 mW | tt, code 189 |
| mod_max | ≥ 8.0 mA | 8.40 mA (ss_rlow), 9.68 mA (ss) | the same | dac bench (operating points) |
| mod_step_min | ≥ 25 µA | 43.7 µA (ss_rlow), 50.1 µA (ss) | the same | dac bench, codes 40 to 160, monotonic |
| mod_step_max | ≤ 75 µA | 52.1 µA (ss), 45.1 µA (ss_rlow) | the same | dac bench |
| code_step_glitch | ≤ 100 µA | 79.3 µA (ff); 76.6 tt, 74.1 ss, 66.7 ss_rlow | 78.5 µA (ss); 75.7 tt, 66.9 ss_rlow, 76.0 ff | glitch bench, steps 0↔1, 127↔128, 188↔189 |
| path_amplitude_mismatch | ≤ 4 % | 0.36 % | 0.20 % | pair bench, tt, 20 mismatch samples |
| path_skew | ≤ 8 ps | 1.39 ps | 1.22 ps | pair bench, tt, 20 mismatch samples |
| path_skew_stretch (stretch) | ≤ 4 ps | 1.39 ps | 1.22 ps | the same runs |
| channel_loss | 2.0 to 2.2 dB | 2.099 dB at 1.6 GHz | the same | channel bench |
| channel_pulse_fit | ≤ 3 % | 1.14 % | the same | channel bench |
| model_agreement | ≤ 20 % | 2.76 % (ff); 1.85 tt, 0.50 ss, 1.31 ss_rlow | 1.77 % (ff) | agreement bench, code 160 |
| skew_tolerance_stretch (stretch) | ≤ 5 % | 0.44 % (ss) | 0.15 % (ff) | budget bench, 1,000 draws of 8 ps rms |
| logic_failures, logic_tests | 0, ≥ 1 | 0 failures in 43 tests | the same | logic bench (cocotb on Icarus) |
| tracking, tracking_span | ≤ 1 code, ≥ 125 °C | not built yet | | later issue (signoff/pending) |
| logic_setup_slack, logic_hold_slack, logic_drc, logic_antenna | ≥ 0, 0 | not built yet | | later issue (signoff/pending) |

Project rows (signoff/botvcsel.toml; the specification's rows are never restated there):

| row | limit | extracted (worst) | schematic | bench |
|---|---|---|---|---|
| bias_start (second review, case 1) | ≤ 1000 ns | 454 ns (ss) | the same | bias, every corner (no drawn block) |
| bias_settle | ≤ 1000 ns | 274 ns (ss) | the same | bias |
| bias_ok_without_iref, _cold (ss at −40 °C) | 0 | 0 | 0 | bias |
| powerup_laser_before_ramp (R7) | ≤ 20 µA | 2.5 µA (ss) | 0.06 µA (ff) | powerup, every corner |
| powerup_mod_before_ramp (R7) | ≤ 20 µA | 3.7 µA (ff) | 1.1 µA (ff) | powerup |
| powerup_ramp_step_min / _max (one code a tick) | 25 to 75 µA | 42.4 (ss_rlow) to 56.5 µA (ss) | 43.3 to 50.7 µA | powerup |
| powerup_mod_after_loss (R15) | ≤ 20 µA | 15.4 µA (ss) | 3.7 µA (ss) | powerup, iref removed 5 µs in RUN |
| powerup_restart_after_loss (R15) | 0 | 0 | 0 | powerup |
| powerup_bias_ok_rise_margin, _fall_margin | ≥ 0 ns | 97.6 ns, 89.4 ns (ss) | 96.6 ns, 89.4 ns | powerup |
| prbs7_errors_ss_cold (crossed corners) | 0 | 0 errors, 769 mV | 0 errors, 789 mV | lane at ss, −40 °C, code 160 |

On the extracted cell the power-up rows that read small currents rose (before the ramp 0.06 → 2.5 µA,
after a bias loss 3.7 → 15.4 µA, still under 20): the drawn cell's capacitances (vb 3.5 pF of wiring,
each tail 6 pF, every th line 6 to 32 fF) were not in the schematic.

The lane at every corner (extracted run; eye of the differential laser voltage over 128 bits after
40 settling bits, sliced at the laser current less its 14 mA bias; rise and fall are the laser
current's 20–80 % times; jitter is the spread of its crossings over the counted bits, peak to peak;
the schematic run's eye height and rise time beside them):

| corner | code | errors | eye height | eye width | least laser current | rise / fall | jitter pp | lane power | energy a bit | schematic: eye, rise |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 40 | 0 | 190 mV | 0.941 UI | 11.49 mA | 119 / 119 ps | 18.4 ps | 61.7 mW | 19.3 pJ | 183 mV, 69 ps |
| tt | 160 | 0 | 755 mV | 0.948 UI | 5.19 mA | 104 / 102 ps | 16.3 ps | 107.6 mW | 33.6 pJ | 755 mV, 75 ps |
| tt | 189 | 0 | 865 mV | 0.954 UI | 3.97 mA | 101 / 100 ps | 14.4 ps | 118.7 mW | 37.1 pJ | 868 mV, 74 ps |
| ss | 40 | 0 | 205 mV | 0.929 UI | 11.28 mA | 133 / 133 ps | 22.1 ps | 50.0 mW | 15.6 pJ | 198 mV, 83 ps |
| ss | 160 | 0 | 774 mV | 0.949 UI | 4.90 mA | 112 / 111 ps | 16.1 ps | 92.7 mW | 29.0 pJ | 809 mV, 85 ps |
| ss, −40 °C | 160 | 0 | 769 mV | 0.945 UI | 4.66 mA | 111 / 110 ps | 17.2 ps | 94.3 mW | 29.5 pJ | 789 mV, 82 ps |
| ss_rlow | 40 | 0 | 175 mV | 0.951 UI | 11.82 mA | 107 / 107 ps | 15.5 ps | 60.8 mW | 19.0 pJ | 168 mV, 67 ps |
| ss_rlow | 160 | 0 | 696 mV | 0.955 UI | 6.25 mA | 97 / 96 ps | 14.0 ps | 103.6 mW | 32.4 pJ | 696 mV, 71 ps |
| ff | 40 | 0 | 172 mV | 0.950 UI | 11.71 mA | 101 / 101 ps | 15.7 ps | 77.7 mW | 24.3 pJ | 162 mV, 54 ps |
| ff | 160 | 0 | 699 mV | 0.945 UI | 5.82 mA | 89 / 88 ps | 17.1 ps | 127.5 mW | 39.8 pJ | 659 mV, 61 ps |

The extracted cell's edges are about 30 ps slower at the laser (20–80 %): its wiring adds about 95 fF
to each input pin (the four gate lines and the segments' stubs) and about 320 fF to each output pin
(the four output lines across the loads' row and their stubs), and the common centroid asks for every
stub to cross the whole stack (section Layout). The eye height moves by −4 % (ss) to +6 % (ff) and the
eye width by under 3 %.

These lane figures are taken about 50 ns after the data start from a balanced operating point; in
that time the DACs' shared gate line has not settled, and the tails run 6 to 10 % above their
operating point (docs/failures.md, "the tails run 6 to 10 % above their operating point"; measured on
the schematic). The modulation rows are read from operating points and do not carry it.

![eye at ss_rlow, code 160](docs/eye_ss_rlow.png)

The eye at ss_rlow, code 160 (extracted run, folder
`build/signoff/botvcsel/spec/lane/ss_rlow_mod_code_160`: 696 mV, 0.955 UI, 0 errors in 128 bits);
`docs/eye_tt.png` and `docs/eye_ss.png` are the same at tt and ss; all three drawn by
`bench/plot_eye.py RUN_DIR PNG` from that run.

### Budget at the slow corners (model, code 160)

From the budget bench of the extracted run (`build/signoff/botvcsel/spec/budget/{ss,ss_rlow}_mod_code_160`;
`make budget CORNER=ss` prints the same tables). Voltage at the laser, differential, mV:

| | ss | ss_rlow |
|---|---|---|
| ideal swing (I_A + I_B)/4 · 2R/(R + 50) into Rs + rd (tails under data) | 916.0 | 800.6 |
| settled swing at the laser (long runs) | 946.3 | 799.6 |
| ISI of the paths (chains, output nodes, pads, 50 Ω lines) | −156.9 | −111.1 |
| ISI of the 25 Ω line and the laser | −14.0 | −10.7 |
| peak-distortion eye | 775.5 | 677.8 |
| noise, 2Qσ (σ 0.15 mV, Q 7.03) | −2.1 | −2.1 |
| eye height at 1e-12 | 773.4 | 675.7 |
| 8 ps rms skew between the paths, 99th percentile | −3.4 | −2.4 |
| eye height at 1e-12 with that skew (limit 450) | 770.0 | 673.4 |

Timing, ps (UI 312.5):

| | ss | ss_rlow |
|---|---|---|
| ISI jitter of the PRBS7 crossings, pp | −10.2 | −6.7 |
| random jitter 2Qσ (clock 1 ps rms stated; noise 1.05 / 0.52 ps) | −20.3 | −15.8 |
| eye width at 1e-12 (bathtub of DJ and RJ) | 283.8 (0.908 UI) | 291.1 (0.932 UI) |
| peak-distortion eye width (worst pattern), with 8 ps skew | 294.9 | 298.7 |

The schematic run gave 787.1 and 664.8 mV at 1e-12 and 0.932 and 0.938 UI. The plan's eye budget
booked −40 mV for the odd mode and the laser's Cj: in the model, with equal back-terminations the odd
mode returns to the drivers and none reaches the laser; 8 ps rms of skew costs at most 0.44 % of the
eye.

![bathtub at ss, code 160](docs/bathtub.png)

The bathtub at ss, code 160, drawn by `model/plot_bathtub.py RUN_DIR docs/bathtub.png` from the budget
run above: 0.908 UI at 1e-12.

### Bench costs

CPU-s a run, one thread, measured while building the benches with other runs sharing the machine
(schematic run): lane 225 to 285, glitch 476 to 585 (12 transients), agreement 265 to 325 (the lane deck
is 230 to 283 of it; the plan gives 300), budget 43 to 54, powerup 102 to 133, dac 92 to 112, pair 19 a
sample, logic 32, walking-one 51 to 78, channel 3 to 4, bias 3 to 5, chain swing 8 to 9. The schematic
run took 7,745 CPU-s (plan: ≤ 12,000) and 24.5 minutes of wall time on 8 cores, faults included (147 s);
the extracted run took 7,700 CPU-s (127.0 min user, 1.3 min system) and 20.0 minutes of wall time on
8 cores, faults included (48 s), the lane deck with the extracted cell holding 1,545 MOSFETs (R8:
≤ 1,800). `make layout` takes about 2.5 minutes
(DRC 30 s, extraction and LVS 80 s, on one core).

## Layout (ostage_pair, the drawn cell)

![ostage_pair layout](docs/layout.png)

Both output stages and both tail DACs are one common-centroid cell, drawn by one gdstk script
(`layout/ostage_pair.py`, from a DAC unit cell, its dummy, a switch segment and the bias cell) and
checked by `make layout`: **416.0 × 396.7 µm (0.165 mm²)**; **Magic DRC (full rules): 0 errors**;
**netgen LVS: match** against `spice/ostage_pair.sp` with its sub-blocks (parallel fingers merged);
capacitance-only extraction: 1,315 device lines from 3,701 drawn devices (each MOSFET's fingers merged
into the schematic's form, w their total and nf their count; the 106 dummy units fall into two lines)
and 20.1 pF in 9,997 capacitors (`make layout` of 2026-12-20 on commit 57abb9e, which repeats byte
for byte; reports in `build/layout/`). The DAC array is 9 rows × 21 slots: a slot holds unit i of path A and unit i of
path B side by side, th<i> on one strap to both, A|B left of the centre and B|A right of it, codes
filled from the centre out, and a ring of 106 dummy units (all on vss, in the schematic too). The
two switch pairs are 120 segments of two fingers in the order A1 B1 A2 B2 B2 A2 B1 A1; the 64 load
segments follow the same order (Ap Bp An Bn Bn An Bp Ap); the gate and output lines are stacked
Ap Bp An Bn, with every stub crossing the whole stack, so that both paths see the same wiring.

| cell's row (signoff/ostage_pair.toml) | limit | result | run |
|---|---|---|---|
| ab_skew: A/B output crossing-time difference, same input, code 160, extracted | ≤ 1 ps | 0.20 ps (tt), 0.20 ps (ss), 0.17 ps (ff) | skew bench (bench/skew.sp) in `signoff run signoff/ostage_pair.toml` of 2026-12-20 on commit 57abb9e (SIGNOFF PASS: KLayout and Magic DRC, LVS, extraction, the row, and the planted fault caught; run folders `build/signoff/ostage_pair/spec/skew/`); the schematic gives 0.001 ps |

The trunks (design review R16: a capacitance-only extraction cannot see IR drop), as the layout
script states them from their own geometry, for the worst unit at full code (18.9 mA a path):

| trunk | drawn as | resistance | drop |
|---|---|---|---|
| tailA, tailB | 21 met4 straps of 4 µm, a met3 collector, the segments' met1 source straps | 0.367 Ω | 6.9 mV |
| vss | the units' via stacks and a met5 plane over the array | 0.016 Ω | 0.6 mV |
| avdd | met3, met4 and met5 lines over the loads | 0.059 Ω | 2.2 mV |
| outA_p, outA_n, outB_p, outB_n | met3 lines of 2.2 µm | 0.22 to 0.23 Ω | 4.2 to 4.4 mV |

With those in series (bench/r16.py on build/layout/trunks.json, ss, data running) every unit stays
above its 0.44 V knee by 33.5 mV at code 189 (39.3 mV with no trunk resistance) and 59.8 mV at
code 160; the tail currents move by under 0.05 %.

## Set-up and use

On a fresh machine of this project's kind (ngspice 45, Icarus, Verilator, Yosys, Magic, netgen, KLayout,
signoff and the sky130A kit under `$PDK_ROOT` are on it; `.ci/run` installs the Python packages):

    make lane        # the main job: PRBS7 from the logic through the transistor lane at tt, code 160
    make test        # the project's tests, the layout, then signoff; prints signoff/pending

`make lane CORNER=ss TEMP=85 MOD_CODE=160` takes a corner (tt, ss, ss_rlow, ff), a temperature
within −40 to 85 °C (default: the corner's) and a tail-DAC code 0 to 189 (default 160, ±8 mA at the
laser with 50 Ω loads); it regenerates the PRBS7 words from the RTL (Icarus), runs the deck
`bench/lane.sp` in ngspice and prints the bit errors over the checked bits, the eye, the laser
current, its rise and fall times and jitter, the lane power and the energy a bit, each with the
netlist it comes from (ostage_pair: extracted layout; the rest schematic). It runs `make layout` first
when the extracted netlist is missing or older than the cell's sources. A corner, code or temperature
that doesn't exist is refused with exit status 2. `make lane-ideal` runs the same bench on a
behavioural driver.

`make layout` draws ostage_pair (`build/layout/ostage_pair.gds`, never committed; `docs/layout.png`),
prints its size and the trunk table (R16, also `build/layout/trunks.json`), then runs Magic's full DRC,
netgen's LVS and the capacitance-only extraction (`layout/check.py`), printing each result with its
report (`build/layout/drc.txt`, `lvs.txt`, `ostage_pair.ext.spice`); a step that fails, or whose
report can't be read, fails the command.

`make budget [CORNER=tt] [MOD_CODE=160]` simulates path A's pulse response and its noise at the corner
(about 40 CPU-s, ostage_pair extracted) and prints the peak-distortion eye, the voltage and timing budget tables, the bathtub's
width and the skew tolerance; a corner that doesn't exist exits 2. `make logic` runs the logic's
cocotb bench; `make table` regenerates the modulation loop's temperature table from the model's η(T).

`make tracking TSTART=-40 TEND=85` (these are the defaults) runs vcsel_ctrl in Icarus with the model in
the loop (model/tracking.py, about 30 CPU-s): the laser's temperature held at TSTART until the loop has
converged, then ramped at 125 °C/ms to TEND, the module monitor writing TEMP every 1 µs (the nearest
1/8 °C of the temperature one conversion, 1 µs, before), the code read every tick. It prints the
convergence, the code history (each change of the code with the laser's temperature, TEMP, the goal
and the table code at the laser's temperature), the largest |code − table code| and the span, and
writes the training trace `docs/training_trace.png` (generated; the same run gives the same bytes) and
`build/tracking/trace.csv`. A range outside −40 to 85 °C, TEND not above TSTART, or a value that is
not a number is refused with one line and exit status 2, before any simulation.

`make datasheet` writes `docs/datasheet.md` (generated by `datasheet/make_datasheet.py`; committed)
from the signoff run in `build/signoff/botvcsel`: every row with its limit, worst figure, corner and
margin and every run's figure, the open items of `signoff/pending`, the power and energy a bit of
every lane run, the model's budget at the slow corners, the plots (the eyes and the bathtub redrawn
from that run, its training trace, the channel loss, the layout) and every change from the original
design with its reason. The run must be of the tree as it is (`make signoff` records the tree's
content before it starts signoff); with none, the command runs `signoff run signoff/botvcsel.toml`
first (about 35 minutes on 8 cores) and says so.

`make flow` takes the logic (vcsel_ctrl with CHK = 0, less the bench-side checker) through
OpenROAD-flow-scripts on sky130hd (`flow/`; section Logic on sky130hd).

`.ci/run` installs the Python packages (`requirements.txt`) and runs `make test`.

## Sign-off

The project needs `signoff` (on this machine's PATH): `signoff run signoff/botvcsel.toml` judges the
rows of the specification (the locked `signoff/botvcsel.limits.toml`, an equal copy of the lock) and
the project's own rows on the project's benches, with ostage_pair simulated from the extracted netlist
that `make layout` writes (its `extracted` key; signoff checks that it matches the schematic);
`signoff run signoff/ostage_pair.toml` judges the drawn cell (the kit's KLayout deck and Magic's rules,
LVS, extraction and its row ab_skew; `signoff/ostage_pair.limits.toml` is an unchanged copy of the
specification's file for the cell). The last line of each is the verdict; only **SIGNOFF PASS** is
signed off. Today botvcsel ends **SIGNOFF OPEN** (every item that fails is listed, with its reason, in
`signoff/pending`, which `make test` prints) and ostage_pair **SIGNOFF PASS**. `make test` fails on
SIGNOFF FAIL in either. Three planted faults (`tests/faults/`) must be caught: streams d1 and d2 swapped
in the serializer (walking-one bench), a thermometer that moves two lines a tick (logic bench), and
ostage_pair's gate and output lines stacked A B B A (the layout remade; row ab_skew).

## Interface notes for the SerDes designer

- Clocks (from the user): ck0, ck90, ck180, ck270 at 800 MHz, rail to rail, 50 % duty, ck180 = ¬ck0,
  ck270 = ¬ck90; ck200 at 200 MHz whose rising edge lies within ±150 ps of a ck0 rising edge
  (the serializer samples ck200 on ck180, 2 UI clear of its edges, and passes the frame marker on
  over paths of 2 UI or more; tests/test_serializer.py runs the walking-one word at −150, 0 and
  +150 ps). word16 changes after the ck200 rising edge (bit 0 first on the line).
- Logic: `vcsel_ctrl` (rtl/) runs on clk100 and clk200 (aligned), rst_n asynchronous; the host bus and
  the register map are in `rtl/README.md`. Bring-up: set CTRL.enable; the sequencer raises bias_en,
  waits for bias_ok (time-out 4 µs: BIAS_TIMEOUT), runs the word path, raises drv_en, waits 4 µs, then
  ramps the code one step a µs to the table's target (CTRL.loop_en, from TEMP written by the module
  monitor in 1/8 °C) or to the manual code. bias_ok falling once the driver is up is BIAS_LOST: drv_en
  and bias_en fall and every thermometer line clears at once; a restart waits until the host clears
  the flag. Reset clears th, bias_en and drv_en with no clock.
- iref: 100 µA into the bias block. bias_en high starts the bias block; bias_ok rises within 1 µs
  at every corner (rows bias_start, bias_settle); drv_en low holds every DAC unit off.
- th0..th188: the thermometer code of both tail DACs (100 µA of tail a line). Code 160 is ±8 mA at
  the laser with 50 Ω loads: ±8.25 mA at ss and ±7.15 mA at ss_rlow, where the on-chip loads are low
  (dac bench, code 160; the loop's table holds code 160 at 85 °C). Full code gives ±8.40 mA at ss_rlow.
- A lost bias at a high code steps the outputs' common level, and the coupling network pulls the
  laser's mean current for about 2 µs: 85 to 102 µA at code 4 in the power-up bench, about 3.4 to
  4.1 mA at code 160 by linear scaling (not simulated); the laser stays above its threshold.
- Supply port: `avdd` on the top and on ostage_pair (see docs/failures.md: ngspice 45 and long
  instance lines), `vdd` on the other blocks; every block ends its ports with its supply and vss.
- ostage_pair's pins (layout): th<i> on met2 at the DAC array's left (slots left of the centre) and
  right edges; inA_p/n, inB_p/n on met3 at the gate lines' right end; the outputs on met3 at the cell's
  right edge; iref and drv_en on met2 at the left of the bias band; avdd on the met5 plane over the
  loads; vss on the met5 plane over the array (both planes are meant to be fed from above along
  their length, as the trunk table assumes). The predriver-to-cell routes are not drawn: the lane
  keeps their 30 fF wire loads.

## Design records

`docs/review.md` is the review table (R1 to R17 and the second review's cases, each with its test or
run and status); `docs/failures.md` holds each design failure (what, cause, fix, the layout's too) and
the open ones;
`docs/crossed-corners.md` is the run of every block's shortest bench at the crossings of the corners
(slow and cold, fast and hot at low supply, fast with high passives): four things failed at slow and
cold and were mended (ser16to4's load enable, bias_ok with iref missing, iref_dac, and the DAC's knee,
0.49 V against the plan's 0.45 V, now 0.39 V with a low-Vt unit switch after three recorded attempts
at other sizes), two of those cases kept as project rows;
`docs/datasheet.md` is the datasheet (`make datasheet`).

## Where things are

`spice/` blocks (one a file) · `layout/` (the ostage_pair script and its checker) · `bench/` decks and their scripts · `rtl/` (logic, its cocotb tests and
README with the register map) · `model/` (optics, link model, budget script, tracking run) · `flow/`
(the logic's ORFS configuration, SDC and runner) · `datasheet/` (the datasheet's generator) · `channel/` (line model,
generated SPICE, `channel` bench) · `sizing/` (gm/ID and delay tables) · `tests/` (pytest; `cases/`,
`fixtures/`, `faults/`) · `signoff/` · `docs/` (`failures.md`, `review.md`, `crossed-corners.md`, plots)
· `Makefile` · `.ci/run`.
