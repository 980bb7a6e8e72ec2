# botvcsel

botvcsel is a 3.2 Gb/s NRZ VCSEL driver lane, product IP on SKY130 (1.8 V ±5 %, −40 to 85 °C), for the
electrical side of a short-reach optical module. It ports the dual-path driver of "An Integrated VCSEL
Driver for 10Gb Ethernet in 0.13 µm CMOS" (ISSCC 2005, paper 13.8, alternative (b) of its Figure
13.8.2): two identical 50 Ω current-mode drivers whose lines join on the board into a 25 Ω-per-side
line to the laser. The logic (PRBS generator and checker, register block, bring-up sequencer, the
temperature-indexed modulation loop) is SystemVerilog; every block of the data path is a hand-written
transistor netlist on the kit's devices; a model (Python) turns the transistor pulse responses into
the eye, the noise and jitter budget and the bathtub.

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
```

## Results

Every figure in this section is from one `signoff run signoff/botvcsel.toml` of 2026-12-20 (00:54 to
01:19 UTC, on commit d22facb; verdict **SIGNOFF OPEN**, spec 32 of 38 items passed, both faults caught;
run folders `build/signoff/botvcsel/spec/<bench>/<corner>_.../`); `.ci/run` on a fresh clone of
commit 05be3f2 with an empty HOME gave the same figures, value for value. Every block is simulated
from its schematic (no layout is drawn yet). The six rows not met are not built yet (the logic's flow
and the tracking run, later issues); they and every other open item are listed, each with its reason,
in `signoff/pending`.

| row (specification) | limit | result (worst over its corners) | where |
|---|---|---|---|
| prbs7_errors, prbs7_errors_typical | 0 | 0 errors | tt, ss, ss_rlow, ff; codes 40 and 160 (lane bench) |
| prbs7_bits | ≥ 127 | 128 bits checked by the RTL checker | every corner and code |
| eye_height | ≥ 450 mV | 696 mV (ss_rlow), 809 mV (ss) | code 160 |
| eye_width | ≥ 0.65 UI | 0.964 UI (ss_rlow), 0.972 UI (ss) | code 160 |
| laser_above_threshold | ≥ 1.0 mA | 5.47 mA (ss, code 160) | every corner and code |
| coupling_settled | ≤ 2 % | 1.27 % (tt, code 160) | every corner and code |
| lane_power | ≤ 300 mW | 118.2 mW | tt, code 189 |
| mod_max | ≥ 8.0 mA | 8.40 mA (ss_rlow), 9.68 mA (ss) | dac bench |
| mod_step_min | ≥ 25 µA | 43.7 µA (ss_rlow), 50.1 µA (ss) | dac bench, codes 40 to 160, monotonic |
| mod_step_max | ≤ 75 µA | 52.1 µA (ss), 45.1 µA (ss_rlow) | dac bench |
| code_step_glitch | ≤ 100 µA | 78.5 µA (ss); 75.7 tt, 66.9 ss_rlow, 76.0 ff | glitch bench, steps 0↔1, 127↔128, 188↔189 |
| path_amplitude_mismatch | ≤ 4 % | 0.20 % | pair bench, tt, 20 mismatch samples |
| path_skew | ≤ 8 ps | 1.22 ps | pair bench, tt, 20 mismatch samples |
| path_skew_stretch (stretch) | ≤ 4 ps | 1.22 ps | the same runs |
| channel_loss | 2.0 to 2.2 dB | 2.099 dB at 1.6 GHz | channel bench |
| channel_pulse_fit | ≤ 3 % | 1.14 % | channel bench |
| model_agreement | ≤ 20 % | 1.77 % (ff); 1.00 tt, 0.22 ss, 0.37 ss_rlow | agreement bench, code 160 |
| skew_tolerance_stretch (stretch) | ≤ 5 % | 0.15 % (ff) | budget bench, 1,000 draws of 8 ps rms |
| logic_failures, logic_tests | 0, ≥ 1 | 0 failures in 43 tests | logic bench (cocotb on Icarus) |
| tracking, tracking_span | ≤ 1 code, ≥ 125 °C | not built yet | later issue (signoff/pending) |
| logic_setup_slack, logic_hold_slack, logic_drc, logic_antenna | ≥ 0, 0 | not built yet | later issue (signoff/pending) |

Project rows (signoff/botvcsel.toml; the specification's rows are never restated there):

| row | limit | result (worst) | bench |
|---|---|---|---|
| bias_start (second review, case 1) | ≤ 1000 ns | 454 ns (ss) | bias, every corner |
| bias_settle | ≤ 1000 ns | 274 ns (ss) | bias |
| bias_ok_without_iref, _cold (ss at −40 °C) | 0 | 0 | bias |
| powerup_laser_before_ramp (R7) | ≤ 20 µA | 0.06 µA (ff) | powerup, every corner |
| powerup_mod_before_ramp (R7) | ≤ 20 µA | 1.1 µA (ff) | powerup |
| powerup_ramp_step_min / _max (one code a tick) | 25 to 75 µA | 43.3 (ss_rlow) to 50.7 µA (ss) | powerup |
| powerup_mod_after_loss (R15) | ≤ 20 µA | 3.7 µA (ss) | powerup, iref removed 5 µs in RUN |
| powerup_restart_after_loss (R15) | 0 | 0 | powerup |
| powerup_bias_ok_rise_margin, _fall_margin | ≥ 0 ns | 96.6 ns, 89.4 ns (ss) | powerup |
| prbs7_errors_ss_cold (crossed corners) | 0 | 0 errors, 789 mV | lane at ss, −40 °C, code 160 |

The lane at every corner (same run; eye of the differential laser voltage over 128 bits after 40
settling bits, sliced at the laser current less its 14 mA bias; rise and fall are the laser current's
20–80 % times; jitter is the spread of its crossings over the counted bits, peak to peak):

| corner | code | errors | eye height | eye width | least laser current | rise / fall | jitter pp | lane power | energy a bit |
|---|---|---|---|---|---|---|---|---|---|
| tt | 40 | 0 | 183 mV | 0.965 UI | 11.77 mA | 69 / 70 ps | 10.8 ps | 61.6 mW | 19.2 pJ |
| tt | 160 | 0 | 755 mV | 0.966 UI | 5.91 mA | 75 / 75 ps | 10.7 ps | 107.2 mW | 33.5 pJ |
| tt | 189 | 0 | 868 mV | 0.966 UI | 4.64 mA | 74 / 74 ps | 10.7 ps | 118.2 mW | 36.9 pJ |
| ss | 40 | 0 | 198 mV | 0.971 UI | 11.64 mA | 83 / 82 ps | 9.0 ps | 50.0 mW | 15.6 pJ |
| ss | 160 | 0 | 809 mV | 0.972 UI | 5.47 mA | 85 / 84 ps | 8.8 ps | 92.5 mW | 28.9 pJ |
| ss, −40 °C | 160 | 0 | 789 mV | 0.968 UI | 5.35 mA | 82 / 82 ps | 9.9 ps | 93.9 mW | 29.4 pJ |
| ss_rlow | 40 | 0 | 168 mV | 0.966 UI | 11.98 mA | 67 / 67 ps | 10.5 ps | 60.8 mW | 19.0 pJ |
| ss_rlow | 160 | 0 | 696 mV | 0.964 UI | 6.66 mA | 71 / 71 ps | 11.2 ps | 103.6 mW | 32.4 pJ |
| ff | 40 | 0 | 162 mV | 0.958 UI | 11.94 mA | 54 / 54 ps | 13.2 ps | 77.7 mW | 24.3 pJ |
| ff | 160 | 0 | 659 mV | 0.960 UI | 6.56 mA | 61 / 61 ps | 12.4 ps | 126.8 mW | 39.6 pJ |

These lane figures are taken about 50 ns after the data start from a balanced operating point; in
that time the DACs' shared gate line has not settled, and the tails run 6 to 10 % above their
operating point (docs/failures.md, "the tails run 6 to 10 % above their operating point"). With that
excess taken off, the slow corners' eyes are about 760 mV (ss) and 651 mV (ss_rlow), still well over
450 mV. The modulation rows are read from operating points and do not carry it.

![eyes at tt, ss and ss_rlow, code 160](docs/eye_ss_rlow.png)

The eye at ss_rlow, code 160 (run folder `build/signoff/botvcsel/spec/lane/ss_rlow_mod_code_160`: 696
mV, 0.964 UI, 0 errors in 128 bits); `docs/eye_tt.png` and `docs/eye_ss.png` are the same at tt and
ss; all three drawn by `bench/plot_eye.py RUN_DIR PNG` from that run.

### Budget at the slow corners (model, code 160)

From the budget bench of the same run (`build/signoff/botvcsel/spec/budget/{ss,ss_rlow}_mod_code_160`;
`make budget CORNER=ss` prints the same tables). Voltage at the laser, differential, mV:

| | ss | ss_rlow |
|---|---|---|
| ideal swing (I_A + I_B)/4 · 2R/(R + 50) into Rs + rd (tails under data) | 908.8 | 793.1 |
| settled swing at the laser (long runs) | 894.6 | 771.8 |
| ISI of the paths (chains, output nodes, pads, 50 Ω lines) | −93.1 | −96.9 |
| ISI of the 25 Ω line and the laser | −12.3 | −8.0 |
| peak-distortion eye | 789.2 | 666.9 |
| noise, 2Qσ (σ 0.15 mV, Q 7.03) | −2.1 | −2.1 |
| eye height at 1e-12 | 787.1 | 664.8 |
| 8 ps rms skew between the paths, 99th percentile | −0.1 | −0.3 |
| eye height at 1e-12 with that skew (limit 450) | 786.9 | 664.4 |

Timing, ps (UI 312.5):

| | ss | ss_rlow |
|---|---|---|
| ISI jitter of the PRBS7 crossings, pp | −4.7 | −5.5 |
| random jitter 2Qσ (clock 1 ps rms stated; noise 0.80 / 0.43 ps) | −18.0 | −15.3 |
| eye width at 1e-12 (bathtub of DJ and RJ) | 291.1 (0.932 UI) | 293.0 (0.938 UI) |
| peak-distortion eye width (worst pattern), with 8 ps skew | 302.9 | 302.5 |

The plan's eye budget booked −40 mV for the odd mode and the laser's Cj: in the model, with equal
back-terminations the odd mode returns to the drivers and none reaches the laser; 8 ps rms of skew
costs at most 0.15 % of the eye.

![bathtub at ss, code 160](docs/bathtub.png)

The bathtub at ss, code 160, drawn by `model/plot_bathtub.py RUN_DIR docs/bathtub.png` from the budget
run above: 0.932 UI at 1e-12.

### Bench costs

CPU-s a run, one thread, measured while building the benches with other runs sharing the machine:
lane 225 to 285, glitch 476 to 585 (12 transients), agreement 265 to 325 (the lane deck is 230 to 283 of
it; the plan gives 300), budget 43 to 54, powerup 102 to 133, dac 92 to 112, pair 19 a sample, logic 32,
walking-one 51 to 78, channel 3 to 4, bias 3 to 5, chain swing 8 to 9. The whole `signoff run` above took
7,745 CPU-s (plan: ≤ 12,000) and 24.5 minutes of wall time on 8 cores, faults included (147 s).

## Set-up and use

On a fresh machine of this project's kind (ngspice 45, Icarus, Verilator, Yosys, signoff and the sky130A
kit under `$PDK_ROOT` are on it):

    make lane        # the main job: PRBS7 from the logic through the transistor lane at tt, code 160
    make test        # the project's tests, then signoff; prints signoff/pending

`make lane CORNER=ss TEMP=85 MOD_CODE=160` takes a corner (tt, ss, ss_rlow, ff), a temperature
within −40 to 85 °C (default: the corner's) and a tail-DAC code 0 to 189 (default 160, ±8 mA at the
laser with 50 Ω loads); it regenerates the PRBS7 words from the RTL (Icarus), runs the deck
`bench/lane.sp` in ngspice and prints the bit errors over the checked bits, the eye, the laser
current, its rise and fall times and jitter, the lane power and the energy a bit, each with the
netlist it comes from (schematic or extracted layout; today every block is its schematic). A corner,
code or temperature that doesn't exist is refused with exit status 2. `make lane-ideal` runs the same
bench on a behavioural driver.

`make budget [CORNER=tt] [MOD_CODE=160]` simulates path A's pulse response and its noise at the corner
(about 40 CPU-s) and prints the peak-distortion eye, the voltage and timing budget tables, the bathtub's
width and the skew tolerance; a corner that doesn't exist exits 2. `make logic` runs the logic's
cocotb bench; `make table` regenerates the modulation loop's temperature table from the model's η(T).

`.ci/run` installs the Python packages (`requirements.txt`) and runs `make test`. Not built yet (each
stands in `signoff/pending`): `make tracking`, `make layout` and `make datasheet` say so and exit 2.

## Sign-off

The project needs `signoff` (on this machine's PATH): `signoff run signoff/botvcsel.toml` judges the
rows of the specification (the locked `signoff/botvcsel.limits.toml`, an equal copy of the lock) and
the project's own rows on the project's benches. Its last line is the verdict; only **SIGNOFF PASS** is
signed off. Today it ends **SIGNOFF OPEN**: every item that fails is listed, with its reason, in
`signoff/pending`, which `make test` prints. `make test` fails on SIGNOFF FAIL. Two planted faults
(`tests/faults/`) must be caught: streams d1 and d2 swapped in the serializer (walking-one bench), and a
thermometer that moves two lines a tick (logic bench).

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

## Design records

`docs/review.md` is the review table (R1 to R17 and the second review's cases, each with its test or
run and status); `docs/failures.md` holds each design failure (what, cause, fix) and the open ones;
`docs/crossed-corners.md` is the run of every block's shortest bench at the crossings of the corners
(slow and cold, fast and hot at low supply, fast with high passives): three blocks failed at slow and
cold and were mended (ser16to4's load enable, bias_ok with iref missing, iref_dac), two of those cases
kept as project rows; the DAC's knee there (0.49 V against the plan's 0.45 V) is open in
`signoff/pending`.

## Where things are

`spice/` blocks (one a file) · `bench/` decks and their scripts · `rtl/` (logic, its cocotb tests and
README with the register map) · `model/` (optics, link model, budget script) · `channel/` (line model,
generated SPICE, `channel` bench) · `sizing/` (gm/ID and delay tables) · `tests/` (pytest; `cases/`,
`fixtures/`, `faults/`) · `signoff/` · `docs/` (`failures.md`, `review.md`, `crossed-corners.md`, plots)
· `Makefile` · `.ci/run`.
