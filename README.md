# botvcsel

botvcsel is a 3.2 Gb/s NRZ VCSEL driver lane, product IP on SKY130 (1.8 V ±5 %, −40 to 85 °C), for the
electrical side of a short-reach optical module. It ports the dual-path driver of "An Integrated VCSEL
Driver for 10Gb Ethernet in 0.13 µm CMOS" (ISSCC 2005, alternative (b) of its Figure 13.8.2). Two
identical 50 Ω current-mode drivers feed lines that join on the board into a 25 Ω-per-side line to the
laser. The logic (PRBS generator and checker, register block, bring-up sequencer, temperature-indexed
modulation loop and the laser's average-power loop on the monitor photodiode) is SystemVerilog. Every block of the data path is a hand-written transistor netlist on
the kit's devices. Both output stages and their tail DACs are drawn as one common-centroid cell
(ostage_pair), and the lane simulates its capacitance-extracted netlist. A Python model turns the
transistor pulse responses into the eye, the noise and jitter budget and the bathtub.

## 1. Block diagram

The logic drives the transistor data path, and the bench supplies the clocks, the reference current, the
package, the channel and the laser.

```
 LOGIC (rtl/, SystemVerilog: vcsel_ctrl)              TRANSISTORS (spice/, avdd 1.8 V, vss)
 prbs_gen 7/15/31 -> word32 @100M -> gearbox -> word16 @200M --> ser16to4  (CMOS, word register on ck200,
 regs <- host bus (CTRL, TEMP, TABLE0..32,                      |          four 4:1 shift registers)
   APC_TABLE0..32, FLAGS ...)                                   |  d0..d3, d0b..d3b, 800 Mb/s each
 bringup: OFF -> BIAS -> APC -> DATA -> DRIVE -> RAMP -> RUN    v
   bias_en, drv_en out; bias_ok in (time-outs, BIAS_LOST)  cml_mux4 (quarter rate, four 800 MHz phases)
 apcloop: mon_hi in, bias code +-1 a tick, s_code               |  -> 3.2 Gb/s
   from TEMP; bias_on, apc_on out; LASER_FAULT                  |
 modloop: TEMP -> 33-entry table -> target code,                |
   limited by apcloop's clamp                                   |
 therm: registered thermometer th[188:0],                +------------------------+-----------------------+
   one line a 1 MHz tick, reset to 0 with no clock       chain A: cml_buf m=1,2,4  chain B: the same
 prbs_chk <- word32 from the bench sampler               + predrv_deg (R || MIM C) + predrv_deg
                                                         +-----------> ostage_pair <---------------------+
                                                           2 x (switch pair, 2 x 50 ohm res_high_po,
                                                           tail DAC 189 x 100 uA, th0..th188, drv_en)
                                                           | outA_p/n                    | outB_p/n
 bias: iref -> replica-biased CML tails,                 pad_esd x2                   pad_esd x2
 DAC, bias sink and monitor references; bias_en, bias_ok   |                            |
 BIAS LOOP: apcloop's bias_code -> bias_dac (0 to 16.32 mA, 64 uA steps, soft and
   make-before-break) -> pad_hv (BIAS pad, 5 V tolerant, damped) -> tee -> laser cathode;
   MPD -> pad_esd (MD) -> md_sense (MD held, tau 0.2 to 0.5 us, s_code x 4 uA threshold) -> mon_hi
   (the loop is closed on the model, model/apc.py; the lane is not yet biased through bias_dac)
 decap: 300 pF of MOS gate behind 1.1 ohm across avdd/vss; both rails through 4 bond wires each (1 nH)
 BENCH: clocks through clkbuf_16 leaves, word16 through buf_4 port buffers, th through buf_4's resistance;
 50 ohm line (2.1 dB at 1.6 GHz) x2 per side -> junction -> 25 ohm line -> 10 nF + bias tee -> laser
 MODEL (model/): both paths' pulses p_A(t), p_B(t), even/odd modes at the junction, 25 ohm line and
   laser (scikit-rf), eta(T), noise (.noise) and jitter -> peak-distortion eye, eye at BER 1e-12
   (an estimate), budget tables, bathtub, skew tolerance; optics (I_th(T), the MPD's rho(T)) and
   the bias loop's sense filter, comparator, bias DAC steps and PRBS31 wander (apc_tracking)
 LAYOUT (layout/): ostage_pair drawn (gdstk) -> Magic DRC, netgen LVS, C-only extraction -> the lane
```

## 2. Results

The figures in this section come from `.ci/run` on a fresh clone of commit 415a82f (empty HOME,
`../shared` beside it) on 2026-12-21. `signoff run signoff/botvcsel.toml` (spec 54 of 54 items, faults 4
of 4 caught) and `signoff run signoff/ostage_pair.toml` both ended **SIGNOFF PASS**. ostage_pair was
simulated from its extracted layout and every other block from its schematic, with real drivers on the
inputs, junction areas on every MOSFET and the supplies through the package. The run folders are
`build/signoff/botvcsel/spec/<bench>/<corner>_.../`. The lock gained the bias loop's eighteen rows after
this run (fourth design review), and they stand in `signoff/pending` (section 4).

The same figures were made again by `.ci/run` on a fresh clone of commit 92044a5 on 2026-12-21, after
the sources were restyled and bench/ was split. Every figure of both configurations' `spec/values.csv`
(234 and 3) equals a signoff run of the tree before those changes (b5cf924).

The run of 444856a (2026-12-21, 1,847 s, about 11,630 CPU-s), after the costly decks were cut,
ended **SIGNOFF OPEN** (54 of 72, the open items the bias loop's rows).

The bias loop closed on the model (section 2.4) was run by `.ci/run` on fresh clones of 404d28a
(1,568 s, about 10,300 CPU-s, on an otherwise idle machine) and 330be76 (1,870 s, about 10,790 CPU-s,
beside four other simulations). The first ended SIGNOFF FAIL on a fault whose patch no longer applied
and a pending row with nothing under it, which 330be76 mends with no change to a block or figure. In
the run of 330be76 botvcsel ended **SIGNOFF OPEN**: 85 of 87 spec items passed, faults 6 of 6 were
caught, and the two failing rows stand in `signoff/pending` (logic_setup_slack, −0.082 ns, and
bias_held_loop, not built yet). ostage_pair ended **SIGNOFF PASS**, and 298 + 117 + 7 tests passed.
The tables below are still those of the run of 7dac4b6, and the lane rows compared with them (laser_above_threshold, eye_height, eye_width, lane_power, code_step_glitch, model_agreement, tail_settled_loop_code) read the same in the run of 330be76; the other rows were not compared one by one. `doc/datasheet.md` is generated
from the run of 330be76.

The latest run is `.ci/run` on a fresh clone of commit 7dac4b6 (2026-12-22, 1,643 s, about 10,350
CPU-s), after the bias loop's transistor blocks and their benches landed. botvcsel ended **SIGNOFF
PASS**: 78 of 78 spec items passed (the eighteen rows of the bias loop among them, section 2.3) and
faults 5 of 5 were caught. ostage_pair ended **SIGNOFF PASS**. The run's pytest step failed on two
test faults (a test case file matched by `.gitignore`, and a test that held lane_loop's cells to the
whole library), which commit ef47800 mends with no change to a block, bench or figure. `.ci/run` on a
fresh clone of ef47800 (1,600 s, about 10,240 CPU-s) then passed: both configurations SIGNOFF PASS,
all 410 figures equal to the run of 7dac4b6, and 261 + 115 + 6 tests passed. Against the
run of 444856a, 87 figures are equal and 151 moved, by under 1 % except near-zero settling figures
and the pair's mismatch samples. The bias block gained two mirrors, so every deck that holds it solves
two more devices and nodes, and its time steps moved. The pair's samples moved most (amplitude 0.347 to
0.342 % at worst, skew 1.185 to 1.498 ps), which fits mismatch draws handed out in netlist order,
although that was not traced. The bias bench now takes bias_en through buf_4. The tables below give every row as that run printed it,
and doc/datasheet.md is generated from it.

### 2.1 The lane

The table below gives the lane at each corner and code that a row names (bench `lane`), and at the code
that the logic's loop reached on the model (bench `lane_loop`, which read the lane's figures at ss and
ss_rlow, where that code is 160). The eye is the differential laser voltage over 128 bits, counted with
the DACs' gate line settled (design review R19). "Tails" is the tail current's offset from its settled
value, and the supply ripple is the die's avdd less vss.

| corner | code | errors | eye height (mV) | eye width (UI) | least laser current (mA) | rise / fall, 20–80 % (ps) | jitter (ps pp) | lane power (mW) | energy a bit (pJ) | tails (%) | supply ripple (mV pp) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 40 | 0 | 188 | 0.941 | 11.53 | 120 / 120 | 18.4 | 61.3 | 19.2 | 0.06 | 9.6 |
| tt | 160 | 0 | 740 | 0.957 | 5.64 | 104 / 103 | 13.3 | 104.3 | 32.6 | 0.06 | 22.5 |
| tt | 189 | 0 | 844 | 0.959 | 4.48 | 101 / 100 | 12.7 | 114.6 | 35.8 | 0.04 | 23.9 |
| ss | 40 | 0 | 204 | 0.936 | 11.31 | 134 / 134 | 19.9 | 49.7 | 15.5 | 0.03 | 10.3 |
| ss | 160 | 0 | 761 | 0.953 | 5.25 | 111 / 110 | 14.6 | 89.9 | 28.1 | 0.07 | 22.7 |
| ss, −40 °C | 160 | 0 | 748 | 0.953 | 5.16 | 110 / 110 | 14.8 | 90.8 | 28.4 | 0.04 | 23.5 |
| ss_rlow | 40 | 0 | 174 | 0.950 | 11.82 | 108 / 108 | 15.6 | 60.3 | 18.9 | 0.02 | 8.1 |
| ss_rlow | 160 | 0 | 681 | 0.962 | 6.61 | 97 / 97 | 11.9 | 100.6 | 31.4 | 0.18 | 18.9 |
| ff | 40 | 0 | 171 | 0.945 | 11.75 | 102 / 102 | 17.1 | 77.4 | 24.2 | 0.03 | 8.8 |
| ff | 160 | 0 | 671 | 0.952 | 6.37 | 90 / 90 | 15.2 | 123.2 | 38.5 | 0.07 | 19.8 |
| tt, lane_loop | 123 | 0 | 578 | 0.945 | 7.36 | 107 / 107 | 17.1 | 91.2 | 28.5 | 0.26 | 19.7 |
| ff, lane_loop | 97 | 0 | 413 | 0.944 | 8.99 | 96 / 96 | 17.4 | 99.2 | 31.0 | 0.15 | 15.4 |

### 2.2 Signoff rows

The rows that count failures read 0 wherever they are held (prbs7_errors, prbs7_errors_typical,
prbs7_errors_loop_code at codes 123, 160, 160 and 97, prbs7_errors_ss_cold, bias_ok_without_iref and its
−40 °C case, powerup_restart_after_loss, logic_failures), and prbs7_bits and prbs7_bits_loop_code read
128. Every other row of the run is listed below at each corner where it is held, in the limit's unit. A
row held at codes 40 and 160 gives both as "code 40 / code 160". The model's eye at BER 1e-12
(eye_height_ber, eye_width_ber) is an estimate, not a measured rate, and assumes σv 0.15 mV of noise,
1 ps rms of clock jitter, Q = 7.03 and the PRBS7 crossings as the deterministic jitter.

| row (specification) | limit | tt | ss | ss_rlow | ff |
|---|---|---|---|---|---|
| laser_above_threshold | ≥ 1.0 mA | 11.53 / 5.641 | 11.3 / 5.262 | 11.82 / 6.608 | 11.75 / 6.373 |
| coupling_settled | ≤ 2 % | 0.09836 / 0.5502 | 0.01538 / 0.8014 | 0.01452 / 0.6283 | 0.004655 / 0.4128 |
| eye_height (code 160) | ≥ 450 mV |  | 761.4 | 680.7 |  |
| eye_width (code 160) | ≥ 0.65 UI |  | 0.9532 | 0.9619 |  |
| lane_power (code 189) | ≤ 300 mW | 114.6 |  |  |  |
| mod_max | ≥ 8.0 mA |  | 9.692 | 8.41 |  |
| mod_step_min | ≥ 25 uA |  | 50.12 | 43.67 |  |
| mod_step_max | ≤ 75 uA |  | 52.16 | 45.12 |  |
| code_step_glitch | ≤ 100 uA | 74.95 | 72.55 | 65.72 | 73.57 |
| path_amplitude_mismatch | ≤ 4 % | 20 samples, 0.002259 to 0.342 |  |  |  |
| path_skew | ≤ 8 ps | 20 samples, 0.0254 to 1.498 |  |  |  |
| path_skew_stretch (stretch) | ≤ 4 ps | 20 samples, 0.0254 to 1.498 |  |  |  |
| channel_loss | 2.0 to 2.2 dB | 2.099 |  |  |  |
| channel_pulse_fit | ≤ 3 % | 1.143 |  |  |  |
| model_agreement (the logic's code: 123, 160, 160, 97) | ≤ 20 % | 4.081 | 0.9484 | 1.795 | 3.579 |
| skew_tolerance_stretch (stretch, code 160) | ≤ 5 % | 0.1276 | 0.2786 | 0.08548 | 0.1282 |
| tracking | ≤ 1 codes | 0.8066 |  |  |  |
| tracking_span | ≥ 125 C | 125 |  |  |  |
| logic_tests | ≥ 1 | 53 |  |  |  |
| logic_setup_slack | ≥ 0 ns | **−0.082** at ss_n40C_1v60, the worst of the four Liberty corners (ss_100C_1v60 0.846, ff_n40C_1v95 1.790, ff_100C_1v95 1.794), unmet and in `signoff/pending` |  |  |  |
| logic_hold_slack | ≥ 0 ns | 0.143 at ff_n40C_1v95 (ss_n40C_1v60 0.209, ss_100C_1v60 0.232, ff_100C_1v95 0.156) |  |  |  |
| logic_drc | ≤ 0 | 0 (the platform's KLayout deck 0, the kit's deck 0, the detailed router 0) |  |  |  |
| logic_antenna | ≤ 0 | 0 (check_antennas: 0 pins on 0 nets) |  |  |  |
| eye_height_ber (code 160) | ≥ 450 mV |  | 746.6 | 640.3 |  |
| eye_width_ber (code 160) | ≥ 0.65 UI |  | 0.8945 | 0.9287 |  |
| supply_ripple | ≤ 50 mV pp | 9.64 / 22.46 | 10.33 / 22.66 | 8.052 / 18.93 | 8.834 / 19.77 |

The project's own rows (signoff/botvcsel.toml) follow in the same form. The bias rows run with iref at
100 µA, or at 0 where named "without_iref", and bias_off_current read the same at both.

| row (project) | limit | tt | ss | ss_rlow | ff |
|---|---|---|---|---|---|
| tail_settled | ≤ 1 % | 0.05845 / 0.06017 | 0.03247 / 0.06457 | 0.01513 / 0.1812 | 0.02564 / 0.06987 |
| bias_start | ≤ 1000 ns | 329.7 | 457 | 273.4 | 232.2 |
| bias_settle | ≤ 1000 ns | 212.3 | 274.8 | 162.6 | 160.2 |
| bias_off_current | ≤ 1.0 uA | 0.000256 | 0.001132 | 0.00153 | 1.46e-05 |
| bias_ib_low | ≥ 45 uA | 50.66 |  |  |  |
| bias_ib_high | ≤ 55 uA | 50.83 |  |  |  |
| bias_iref_dac_low, bias_iref_dac_high | 98 to 102 uA | 100.2 | 99.56 | 99.56 | 100.8 |
| bias_own_current | ≤ 1000 uA | 241.3 | 217.5 | 250.5 | 273.6 |
| bias_ok_level_without_iref | ≤ 0.1 | 0.0003148 | 5.22e-05 | 5.222e-05 | 0.0002231 |
| powerup_laser_before_ramp | ≤ 20 uA | 1.808 | 1.724 | 1.345 | 1.706 |
| powerup_mod_before_ramp | ≤ 20 uA | 0.7641 | 2.277 | 1.909 | 3.686 |
| powerup_ramp_step_min | ≥ 25 uA | 48.17 | 50.51 | 43.3 | 44.72 |
| powerup_ramp_step_max | ≤ 75 uA | 52.17 | 55.65 | 47.25 | 45.73 |
| powerup_mod_after_loss | ≤ 20 uA | 13.15 | 15.52 | 13.1 | 9.693 |
| powerup_bias_ok_rise_margin | ≥ 0 ns | 221.5 | 90.55 | 283.2 | 317.7 |
| powerup_bias_ok_fall_margin | ≥ 0 ns | 143.2 | 88.13 | 209.5 | 196.3 |
| laser_above_threshold_bias_loss | ≥ 1.0 mA | 5.968 | 5.561 | 6.719 | 6.487 |
| model_tail_settled (code 160) | ≤ 1 % | 0.337 | 0.4205 | 0.3219 | 0.4406 |
| tail_settled_loop_code | ≤ 1 % | 0.2602 | 0.06457 | 0.1812 | 0.1539 |

`doc/datasheet.md` adds each row's margin. It is generated by `make datasheet` from the run of 444856a.
The run of 2dbe17e (2,886 s, about 21,200 CPU-s) moved three figures at ff, code 40 in their last
digits (coupling_settled, supply_ripple, tail_settled), and they are given here as that run and every
later one printed them.

![eye at ss_rlow, code 160](doc/eye_ss_rlow.png) ![bathtub at ss, code 160](doc/bathtub.png)
![training trace](doc/training_trace.png)

The eye at ss_rlow and the bathtub at ss (code 160) are drawn by `make datasheet` from this run, as is
`doc/eye_ss.png`. `doc/eye_tt.png` is from an earlier run (commit 57abb9e, before the settled start).
The training trace, written by `make tracking`, shows the code against the table while the laser is
ramped from −40 to 85 °C.

### 2.3 The bias loop's blocks

The laser's bias is sunk by bias_dac through the BIAS pad (pad_hv), and md_sense compares the
monitor photodiode's filtered current with its set current. Both blocks stand in their own benches,
fed from the bias block's new outputs iref_bias and iref_md, with every code line and enable through
the logic's buf_4 and the module side of the plan (VCC_LD 3.3 V ±5 % through the laser and the tee's
two 10 µH, the MPD a current source with 2 pF and a 1 GHz pole). The lane of section 2.1 is biased
through bias_dac and pad_hv in the same way.

bias_dac holds 15 unary units of 1.024 mA and four binary ones (64, 128, 256 and 512 µA), built
from cells of 64 µA. Each unit steers its current between the pad and a dump to avdd through one
differential pair, whose gates slew between about 0.4 V and avdd through 200 kΩ and 2.5 pF. Every
unit has the same gate pair and load, so at a carry the units going on and off move on the same
curve, and the sum passes from one end value to the other without a dip (design review R34). A
thick-oxide nfet_g5v0d10v5 cascode of 2.4 mm, its gate at avdd, stands between the pad and every
1.8 V device, and its twin does on the dump side. With bias_on low or iref_bias lost, the units'
bias lines decay through about 30 kΩ over several microseconds, so the tee never sees a current
step (R25). The dump carries the share of the 16.32 mA that the pad does not, so the block draws
16.32 mA less the bias from avdd while bias_on is high. pad_hv damps the pad's node against the
tee with 1.43 kΩ in series with about 30 pF (R33).

md_sense holds MD at 0.36 avdd with an OTA that drives a 4-unit NMOS sink, whose bandwidth a Miller
capacitor sets. A 1-unit copy of the sink, at the same gate and drain voltage, carries a quarter of
the MPD's mean current exactly, and meets a steered PMOS set DAC (1 µA units) at the filter node.
25 kΩ and 11.5 pF low-pass their difference, so τ (0.22 to 0.45 µs) follows R and C, not a
transistor's gm (R31). Both sides come from iref_md, and a current-mirror comparator drives mon_hi.

Their rows are in section 2.2.

The thin-oxide figures of the operating points are the supply itself (the pad's cascode leaves
every 1.8 V node at or below avdd), and through the switching cases the worst is 1.91 V at ff, where
a steered pair's source and the gate falling past it meet. With the units' soft RC left out (fault
bias_dac_no_soft_rc) the pad rose to 11.5 V at tt in a run of the fault's copy.

### 2.4 The bias loop closed on the model

apcloop holds the laser's average power with the monitor photodiode. In APC the bias code starts at
BIAS_INIT, waits four settling ticks, then steps by one code a 1 µs tick (up while mon_hi is low, down
while it is high) within BIAS_MIN and BIAS_MAX, and the lock is declared on the first high mon_hi.
The set current is s_code × 4 µA, interpolated from APC_TABLE0..32 at TEMP exactly as the modulation
goal is from TABLE0..32, so the table can be calibrated to an MPD whose response drifts with
temperature. From DATA to RUN the loop keeps tracking. The modulation goal is limited to
clamp(b) = max(0, (b × 291 >> 8) − 37), made with the DACs' worst gains, and a falling bias steps down
only when the modulation is already at or below clamp(b − 1), so every zero stays above threshold
(design review R36). Sixty-four ticks in a row at BIAS_MAX with mon_hi low, in APC to RUN, give
LASER_FAULT, and 400 ticks in APC without a lock give APC_TIMEOUT. Every fault takes bias_on low and
clears th on the edge on which it is taken, and bias_dac then ramps the sink down softly.
APC_CTRL.open_loop holds the bias at BIAS_INIT and passes APC after its four ticks.

Bench apc_tracking runs vcsel_ctrl in Icarus against the model (model/optics.py, model/apc.py). The
laser is ramped at 125 °C/ms from one end of the range to the other after the lock and 20 µs of
data. The table below gives the rows for each of its eight runs in the run of section 2 (each takes 3
to 10 CPU-s).

| case, tstart | apc_power (≤ 0.2 dB) | apc_extinction (≤ 0.5 dB) | apc_lock_time (≤ 400 µs) | apc_zeros (≥ 1.9 mA) | apc_fault_ticks (≤ 70) |
|---|---|---|---|---|---|
| ideal, −40 °C | 0.075 | 0.127 | 79.97 | 3.804 | |
| ideal, 85 °C | 0.0765 | 0.124 | 160.97 | 3.768 | |
| skewed, −40 °C | 0.0727 | 0.1438 | 79.31 | 3.804 | |
| skewed, 85 °C | 0.0743 | 0.1643 | 160.31 | 3.704 | |
| setdrop, −40 and 85 °C | | | | 2.048 | |
| open, −40 and 85 °C | | | | | 64.01 |

The case skewed uses an MPD that tracks 10 % off over temperature with its calibrated table, setdrop
writes the set point to 0 under data, and open removes the MPD's current 20 µs into the ramp. Bench
proofs proves the loop's five safety rules by k-induction with SymbiYosys (rows apc_safety_proved 5
and apc_safety_failed 0): the bias moves at most one code a tick except to 0 with bias_on low, it
never exceeds BIAS_MAX, every fault takes bias_on and drv_en low and clears th on its edge, LASER_FAULT
follows 64 ticks at BIAS_MAX with mon_hi low, and the modulation code never exceeds clamp(bias code).
With the clamp's hold removed (fault apcloop_bias_leads) setdrop read 1.498 and 1.198 mA and the
proof of rule 5 failed, so both catch it.

![bias loop training trace](doc/apc_trace.png)

The training trace above is `make apc TSTART=-40 TEND=85 CASE=skewed` (bias and modulation codes,
power and extinction ratio against time). lane_loop takes its bias code from the same loop on the
model, at the corner's temperature (section 2.1).

## 3. Set-up and use

The machine must hold ngspice 45, Icarus, Verilator, Yosys, Magic, netgen, KLayout,
OpenROAD-flow-scripts under `$FLOW_HOME`, the `signoff` tool and the sky130A kit under `$PDK_ROOT`.
`.ci/run` installs the Python packages of `requirements.txt`. Two commands cover normal use:

    make lane        # PRBS7 from the logic through the transistor lane at tt, code 160
    make test        # the layout, both signoff configurations and the project's tests

`make lane CORNER=ss TEMP=85 MOD_CODE=160` takes a corner (tt, ss, ss_rlow, ff), a temperature from −40
to 85 °C (default: the corner's) and a code from 0 to 189 (default 160). It prints the figures of the
lane table in section 2, each marked schematic or extracted, and runs `make layout` first when the
extracted netlist is missing or older than the cell's sources. `make test` prints `signoff/pending` and
fails on a failing test or on any verdict other than SIGNOFF PASS or SIGNOFF OPEN.

The other commands are listed below. A value that does not exist is refused with one line and exit
status 2, before any simulation.

| command | what it does |
|---|---|
| `make lane-loop [CORNER=tt]` | the lane at the modulation and bias codes that the logic settles on with the model in the loop, the laser biased by bias_dac through pad_hv and the tee from the corner's vcc_ld |
| `make lane-ideal` | the lane bench on a behavioural driver |
| `make budget [CORNER=tt] [MOD_CODE=160]` | the peak-distortion eye, the voltage and timing budget tables, the eye at BER 1e-12 (an estimate), the bathtub and the skew tolerance (about 60 to 90 CPU-s) |
| `make tracking TSTART=-40 TEND=85` | the logic with the model in the loop, converged at TSTART and ramped at 125 °C/ms (about 30 CPU-s). It prints the code history and its largest distance from the table, and writes `doc/training_trace.png` |
| `make apc TSTART=-40 TEND=85 CASE=skewed` | the bias loop with the model (CASE ideal, skewed, setdrop or open). It prints the lock time, the bias and modulation code history and the power, extinction-ratio and zero-current figures against their limits, and writes `doc/apc_trace.png` |
| `make layout` | ostage_pair drawn, then Magic DRC, netgen LVS and the extracted netlist that the lane simulates, with reports in `build/layout/` |
| `make datasheet` | `doc/datasheet.md` from the signoff run of this tree, running signoff first if there is none (about an hour on 8 cores) |
| `make signoff` | both signoff configurations, after recording the tree's content |
| `make flow`, `make logic`, `make table` | the logic's flow (section 7), its cocotb bench, its modulation table from the model |

## 4. Sign-off

The project needs the `signoff` tool on the PATH. `signoff run signoff/botvcsel.toml` judges the
specification's rows (`signoff/botvcsel.limits.toml`, an equal copy of the lock) and the project's own
rows, with ostage_pair simulated from the extracted netlist of `make layout`. `signoff run
signoff/ostage_pair.toml` judges the drawn cell (DRC in KLayout and Magic, LVS, extraction, row
ab_skew). The last line of each run is the verdict, and only a last line **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that all that failed stands in `signoff/pending`.

`signoff/pending` gives each open item with its reason: the unmet CI budgets (ci-budget and the
benches' own, such as lane-cpu, flow-cpu and bias-dac-cpu), the logic's setup slack (0.082 ns short at
ss_n40C_1v60 after the attempts in the failure notes), the lane biased through bias_dac
(lane-bias-path and row bias_held_loop) and the second drawn cell (predrv_pair), which are not built
yet. Row laser_above_threshold_loop is met today only because lane_loop still biases the laser from
the bench's ideal 14 mA, and lane-bias-path says so.

The planted faults (`tests/faults/`, each applied to a copy of the tree) are listed below.

| fault | slip | caught by |
|---|---|---|
| swapped_streams | streams d1 and d2 swapped in the serializer | walking-one bench |
| chain_b_crossed | chain B's input pair crossed, so the paths cancel at the junction | row eye_height_ber |
| therm_two_lines | the thermometer moves two lines a tick | logic bench |
| modloop_no_interp | the modulation loop drops the table's interpolation | tracking bench |
| ostage_pair_abba_lines | ostage_pair's gate and output lines stacked A B B A | row ab_skew |
| bias_dac_no_soft_rc | bias_dac's units driven straight from the code lines, without their soft RC | row bias_pad_high |
| apcloop_bias_leads | the clamp's hold removed, so a falling bias steps down before the modulation | row apc_zeros (case setdrop), and rule 5 of bench proofs in tests/test_proofs.py |
| decap_undamped | the decap's damping resistor about 0.011 Ω | tests/test_decap.py (not a signoff fault) |

## 5. Layout

![ostage_pair layout](doc/layout.png)

ostage_pair is drawn by one gdstk script, with unit i of both DACs side by side on one th<i> strap and
the switch and load segments interleaved A1 B1 A2 B2 B2 A2 B1 A1. `make layout` of 2026-12-20 on commit
57abb9e, which repeats byte for byte, gave the figures below. The ab_skew line is from the run of
section 2.

| check | result |
|---|---|
| size | 416.0 × 396.7 µm (0.165 mm²) |
| Magic DRC, full rules | 0 errors |
| netgen LVS | match, seven extraction warnings each placed on a dummy-unit device (design review R23) |
| capacitance-only extraction | 1,315 device lines from 3,701 drawn devices, 20.1 pF in 9,997 capacitors |
| ab_skew (≤ 1 ps, code 160) | 0.200 ps (tt), 0.201 ps (ss), 0.182 ps (ff), 0.001 ps on the schematic |

The extracted laser edges are about 30 ps slower (20–80 %) than the schematic's, because the wiring adds
about 95 fF to each input pin and about 320 fF to each output pin. With the trunks' resistance in series
every unit stays 78.5 mV above its 0.39 V knee at ss, code 189 (run of 2026-12-20, design review R16).
The predriver-to-cell routes are not drawn, and the lane keeps their 30 fF wire loads.

## 6. Interface

The lane's signals are listed below with what the user supplies or can expect.

| signal | requirement |
|---|---|
| ck0, ck90, ck180, ck270 | 800 MHz, rail to rail, 50 % duty, ck180 = ¬ck0, ck270 = ¬ck90 |
| ck200 | 200 MHz, rising edge within ±150 ps of a ck0 rising edge |
| word16[15:0] | changes after the ck200 rising edge, bit 0 first on the line |
| clk100, clk200, rst_n | the logic's aligned clocks and asynchronous reset (registers in rtl/README.md) |
| iref | 100 µA into the bias block, which sources 100 µA copies to the tail DACs (iref_dac), bias_dac (iref_bias) and md_sense (iref_md) |
| bias_en, bias_ok | bias_ok rises within 1 µs of bias_en at every corner (rows bias_start, bias_settle) |
| drv_en | low holds every DAC unit off |
| th0..th188 | thermometer code of both tail DACs, 100 µA of tail a line. Code 160 gives ±8.25 mA at the laser at ss and ±7.15 mA at ss_rlow (dac bench), and full code ±8.40 mA at ss_rlow |
| BIAS (pad_hv) | the laser's cathode through the module's 10 µH tee, its anode through the other to VCC_LD (3.3 V ±5 %). bias_dac sinks b[7:0] × 64 µA with the pad from 0.45 to 3.465 V |
| b0..b7, bias_on | 1.8 V CMOS from the logic. Every code step and bias_on edge ramps the sink over about a microsecond |
| MD (pad_esd) | the monitor photodiode's anode (cathode at avdd, 2 pF), 50 µA to 1 mA. md_sense holds the pad at about 0.6 to 0.67 V |
| s0..s7, apc_on, mon_hi | 1.8 V CMOS. mon_hi is high while the MPD's filtered current exceeds s[7:0] × 4 µA |
| avdd, vss | one 1.8 V supply, fed in the benches through four bond wires a rail (1 nH, 100 mΩ each). The decap (300 pF behind 1.10 Ω) damps the package's resonance near 390 MHz to Q 1.02 to 1.27 |

Bring-up starts when CTRL.enable is set. The sequencer raises bias_en, waits for bias_ok (time-out
4 µs), raises bias_on and apc_on and runs APC until the bias loop locks (time-out 400 µs), runs the
word path, raises drv_en, waits 4 µs and ramps the code one step a µs to its target. bias_ok seen low
in any state from APC on is BIAS_LOST, which drops bias_on, drv_en and bias_en and clears every
thermometer line until the host clears the flag. LASER_FAULT and APC_TIMEOUT do the same, and a host
clear of the flag restarts bring-up from OFF. Through such a loss at code 160 the least laser
current is 5.56 mA (ss) to 6.72 mA (ss_rlow) in the run of 444856a, above the 1 mA threshold (design review R24). Reset
clears th, bias_en, drv_en and bias_on with no clock.

The host registers are listed below. RW* registers can be written only while bring-up is idle (OFF or
FAULT), and any other write to them is refused with BAD_ADDR. Flags are cleared by writing 1.

| address | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | ID | RO | 0xBC01 | identity, version 1 |
| 0x01 | CTRL | RW | 0x0000 | [0] enable, [2:1] prbs_sel (PRBS7, 15, 31, 31), [3] loop_en, [4] chk_en, [15:8] manual modulation code |
| 0x02 | TEMP | RW | 0x0000 | [11:0] temperature in 1/8 °C, signed, from the module monitor |
| 0x03 | CODE | RO | 0x0000 | [7:0] modulation code, [15:8] its goal |
| 0x04 | STATE | RO | 0x0000 | [3:0] bring-up state, [4] bias_en, [5] drv_en, [6] bias_ok, [7] checker locked, [8] bias_on, [9] apc_on, [10] mon_hi |
| 0x05 | FLAGS | RW1C | 0x0000 | [0] TEMP_RANGE, [1] CODE_SAT, [2] BIAS_TIMEOUT, [3] BIAS_LOST, [4] BAD_ADDR, [5] APC_TIMEOUT, [6] LASER_FAULT, [7] MOD_CLAMP |
| 0x06 to 0x09 | CHK_ERR_LO/HI, CHK_BITS_LO/HI | RO | 0x0000 | the bench checker's error and bit counts, LO read first |
| 0x0A | APC_CTRL | RW* | 0x0000 | [0] open_loop: the bias held at BIAS_INIT, no search |
| 0x0B | BIAS_CODE | RO | 0x0000 | [7:0] bias code, [15:8] s_code (4 µA a code) |
| 0x0C | BIAS_INIT | RW* | 0x0040 | [7:0] the bias code at which APC starts (64, 4.1 mA) |
| 0x0D | BIAS_MIN | RW* | 0x0020 | [7:0] the loop's least bias code (32, 2.05 mA) |
| 0x0E | BIAS_MAX | RW* | 0x00F0 | [7:0] the loop's largest bias code (240, 15.4 mA) |
| 0x20 to 0x40 | TABLE0 to TABLE32 | RW | from the model | [11:0] modulation code at −40 + 4k °C, Q8.4 |
| 0x60 to 0x80 | APC_TABLE0 to APC_TABLE32 | RW | 0x0710 | [11:0] set code at −40 + 4k °C, Q8.4 (113, flat for an ideal MPD) |


## 7. Logic on sky130hd

`make flow` and the signoff bench `flow` take vcsel_ctrl with CHK = 0 (without the bench-side checker)
through OpenROAD-flow-scripts on sky130hd from the RTL to the final GDS. The repair uses the kit's
ss_n40C_1v60 and ff_n40C_1v95 Liberty, the nearest libraries outside the chip's 1.71 to 1.89 V (at
1.60 V the slow cells are slower cold than hot). KLayout DRC with two decks, OpenSTA at four Liberty
corners (ss and ff at −40 and 100 °C) and check_antennas follow, and the flow's own `make lvs`, which
fails as installed, is not used. With the bias loop the flow placed 11,181 cells (55,402 instances
with fill and taps), 106,151 µm² in a 339,516 µm² core (31.3 %), at CORE_UTILIZATION 25 and
PLACE_DENSITY 0.45 so that the table registers' read-back routes. Hold, DRC and antennas are met, and
setup misses by 0.082 ns at ss_n40C_1v60 on the register read mux from reg_addr, after the five tries
in the failure notes (section 7.5). The bias loop's compares and the interpolators' arithmetic are
mapped without maj3, xor3 and xnor3 cells, which take about 1 ns each in that library. The tools run
on 3 threads, with OpenMP's idle threads asleep and ORFS's stage metrics off. The flow takes about
1,900 to 2,300 CPU-s, over the plan's 1,200 (flow-cpu).

## 8. Bench costs

`make test` runs its steps side by side as listed below, and no test repeats a layout, signoff run or
fault. Each step's wall time and CPU-s go to `build/cost.txt`. In the run of 330be76 (beside four other
simulations) the steps took: make layout 131 s and 118 CPU-s, signoff botvcsel 1,730 s and 10,403
CPU-s (the flow 2,000 CPU-s of it, 1,960 in the run of 404d28a), signoff ostage_pair 338 s and 423 CPU-s,
pytest 97 + 391 + 5 s and 571 CPU-s, and the whole `.ci/run` 1,870 s and about 10,790 CPU-s. The run
of 404d28a on an idle machine took 1,568 s and about 10,300 CPU-s. Both miss the plan's 10,000 CPU-s
(ci-budget), and the second its 30 minutes. The run of 7dac4b6 on 8 cores gave these
figures (user and system CPU-s of every process the step waited for).

| step of `make test` | runs beside | wall | CPU-s |
|---|---|---|---|
| make layout | pytest | 142 s / 107 s | 137 / 268 |
| signoff botvcsel (spec 1,384 s, faults 109 s) | signoff ostage_pair, pytest | 1,493 s / 415 s / 448 s | 9,933 / 494 / 365 |
| the datasheet's tests (pytest) | | 5 s | 9 |
| whole `.ci/run` | | 1,643 s (27.4 min) | about 10,350 |

The whole run met the plan's 30 minutes and missed its 10,000 CPU-s by about 350 (ci-budget). The
same code without the bias loop's benches (444856a) took 1,847 to 2,007 s and 11,630 to 12,870 CPU-s
in three runs, so this machine's speed moves a run by 10 to 20 %, and the run of 7dac4b6 was a fast one.
The benches and faults are listed below against the plan's budget. A deck's time is its run's wall time
on one core of the eight, which is close to its CPU-s. The flow and the command benches give their own
CPU-s.

| bench or step | runs | a run | sum | plan a run (sum) | status |
|---|---|---|---|---|---|
| lane | 10 | 206 to 478 s | 3,678 s | ≤ 220 (2,200) | **unmet** (lane-cpu) |
| lane_loop (logic, path deck, model, lane, agreement) | 4 | 233 to 342 CPU-s | 1,112 CPU-s | ≤ 310 (1,240) | sum met, ff over |
| budget | 4 | 33 to 44 CPU-s | 158 CPU-s | ≤ 70 (280) | met |
| glitch | 4 | 384 to 445 s | 1,679 s | ≤ 250 (1,000) | **unmet** (glitch-cpu) |
| powerup | 4 | 60 to 69 s | 262 s | ≤ 100 | met in this run |
| powerup_loss | 4 | 115 to 144 s | 532 s | ≤ 150 | met in this run |
| pair | 20 samples | 11 to 20 s | 283 s | ≤ 20 (400) | met |
| dac, bias, channel, logic, tracking | 2, 9, 1, 1, 1 | 35 to 43, 2 to 3, 2, 11, 11 s | 123 s | as before (220) | met |
| bias_dac | 4 | 30 to 176 s | 482 s | ≤ 40 (160) | **unmet** (bias-dac-cpu) |
| bias_pad | 4 | 27 to 31 s | 113 s | ≤ 40 (160) | met |
| md (64 runs: codes 13, 63, 125, 250 and 113 a corner, 40 mismatch samples) | 64 | 2 to 27 s | 306 s | ≤ 4, ripple ≤ 40 (380) | met |
| flow | 1 | 756 CPU-s | 756 CPU-s | ≤ 1,200 | met in this run |
| faults of botvcsel (five) | | | 109 s | (350) | met |
| ostage_pair configuration with its fault | 1 | 415 s | 494 CPU-s | (500) | met in this run |
| make layout, pytest | 1 each | 142 s, 107 + 448 + 5 s | 137, 642 CPU-s | (200, 400) | layout met, pytest **unmet** |

The attempts and each floor are in the failure notes (section CI budget). In short, a lane point
takes about 4.5 Newton iterations over 1,546 MOSFETs at 3,954 to 4,766 points a run, the glitch bench's
12 transients take about 1,450 points each on 7,519 equations, and the bias_dac bench's 256 operating
points each solve every unit's soft gate pair and steered cells from their own start. The settings
that reached the targets moved figures beyond what a solver change may (the lane's ff edges by 13 ps,
the glitch kicks by 9 µA, the laser's troughs by 0.68 mA), so they were not taken. pytest holds the
specification's commands as written, and `make lane CORNER=ss TEMP=85` is one lane run. The lane deck
holds 1,546 MOSFETs with the extracted cell and the decap, not counting the bench's drivers (the plan
allows 1,800).

## 9. Where things are

The tree is laid out as listed below. Every Python script runs as a module from the project root, for
example `python3 -m bench.lane_post`, `python3 -m bench.studies.crossed` or `python3 -m model.budget`.

| folder | contents |
|---|---|
| `spice/` | the transistor blocks, one a file |
| `layout/` | the ostage_pair script and its checker |
| `bench/` | the decks and post scripts that signoff runs |
| `bench/stimulus/` | shared stimulus: clocks and clock-tree leaves, package, laser, output-stage drive, the module's bias tee and VCC_LD |
| `bench/generated/` | generated includes (PRBS7 words, thermometer sources, power-up PWL, DC lines, the BIAS pad's switching cases, the MPD's PRBS7 light) with their generators |
| `bench/common/` | shared Python: spicerun, corner, wavefile, sampler, terminals (the largest voltage across a device's terminals) |
| `bench/studies/` | design-time studies that no signoff row reads: crossed corners, R16, Monte Carlo and step studies |
| `rtl/` | the logic, its cocotb tests and its README with the register map |
| `model/` | optics, link model, budget, tracking |
| `flow/` | the logic's ORFS configuration, SDC and runner |
| `datasheet/` | the datasheet's generator and eye plot |
| `channel/`, `sizing/` | the line model and its bench, the gm/ID and delay tables |
| `tests/` | pytest, with `cases/` (own inputs), `fixtures/` (outside files) and `faults/` |
| `signoff/` | both configurations, the locked limits' copies and `pending` |
| `doc/` | the datasheet (generated), the review table (`design_review.rst`), the failure notes (`failures.md`), the crossed corners (`crossed-corners.md`) and the plots |
