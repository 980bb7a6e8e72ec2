# botvcsel

botvcsel is a 3.2 Gb/s NRZ VCSEL driver lane, product IP on SKY130 (1.8 V ±5 %, −40 to 85 °C), for the
electrical side of a short-reach optical module. It ports the dual-path driver of "An Integrated VCSEL
Driver for 10Gb Ethernet in 0.13 µm CMOS" (ISSCC 2005, paper 13.8, alternative (b) of its Figure
13.8.2): two identical 50 Ω current-mode drivers whose lines join on the board into a 25 Ω-per-side
line to the laser. The logic is SystemVerilog; every block of the data path is a hand-written
transistor netlist on the kit's devices.

## Block diagram

```
 LOGIC (rtl/, SystemVerilog)                          TRANSISTORS (spice/, avdd 1.8 V, vss)
 prbs_gen 7/15/31 -> word32 @100M -> gearbox -> word16 @200M --> ser16to4  (CMOS, word register on ck200,
                                                                 |          four 4:1 shift registers)
 prbs_chk <- word32 from the bench sampler                       |  d0..d3, d0b..d3b, 800 Mb/s each
                                                                 v
                                               cml_mux4 (quarter rate, four 800 MHz phases) -> 3.2 Gb/s
                                                 +------------------------+-----------------------+
                                                 chain A: cml_buf m=1,2,4  chain B: the same
                                                 + predrv_deg (R || MIM C) + predrv_deg
                                                 +-----------> ostage_pair <---------------------+
                                                   2 x (switch pair, 2 x 50 ohm res_high_po,
                                                   tail DAC 189 x 100 uA, th0..th188, drv_en)
                                                   | outA_p/n                    | outB_p/n
 bias: iref -> replica-biased CML tails,         pad_esd x2                   pad_esd x2
 DAC reference; bias_en, bias_ok                   |                            |
 BENCH: 50 ohm line (2.1 dB at 1.6 GHz) x2 per side -> junction -> 25 ohm line -> 10 nF + bias tee -> laser
```

## Results

Every figure below is from one `signoff run signoff/botvcsel.toml` on 2026-12-19 (verdict SIGNOFF
OPEN; per-run figures from its run folders `build/signoff/botvcsel/spec/<bench>/<corner>_.../`), all
blocks simulated from their schematics (no layout is drawn yet). Rows not listed here are open, each
with its reason, in `signoff/pending`.

| row (specification) | limit | result | where |
|---|---|---|---|
| prbs7_errors, prbs7_errors_typical | 0 | 0 errors at every corner | tt, ss, ss_rlow, ff; codes 40 and 160 |
| prbs7_bits | ≥ 127 | 128 bits checked by the RTL checker | every corner and code |
| eye_height | ≥ 450 mV | 809 mV (ss), 696 mV (ss_rlow) | code 160 |
| eye_width | ≥ 0.65 UI | 0.972 UI (ss), 0.967 UI (ss_rlow) | code 160 |
| laser_above_threshold | ≥ 1.0 mA | least 5.46 mA (ss, code 160) | every corner and code |
| coupling_settled | ≤ 2 % | largest 1.27 % (tt, code 160) | every corner and code |
| lane_power | ≤ 300 mW | 118.3 mW | tt, code 189 |
| channel_loss | 2.0 to 2.2 dB | 2.099 dB at 1.6 GHz | channel bench |
| channel_pulse_fit | ≤ 3 % | 1.14 % | channel bench |
| logic_failures, logic_tests | 0, ≥ 1 | 0 failures in 20 tests | logic bench (cocotb on Icarus) |
| bias_start (project row, second review case 1) | ≤ 1000 ns | 224 to 446 ns (worst ss) | bias bench, every corner |
| bias_settle (project row) | ≤ 1000 ns | 160 to 274 ns | bias bench, every corner |
| bias_ok_without_iref (project row) | 0 | 0 at every corner | bias bench |

The lane at every corner (same run; eye is the differential laser voltage, 128 bits after 40 settling
bits, sliced at the laser current less its 14 mA bias):

| corner | code | errors | eye height | eye width | least laser current | lane power |
|---|---|---|---|---|---|---|
| tt | 40 | 0 | 184 mV | 0.965 UI | 11.78 mA | 61.6 mW |
| tt | 160 | 0 | 756 mV | 0.966 UI | 5.88 mA | 107.4 mW |
| tt | 189 | 0 | 869 mV | 0.965 UI | 4.62 mA | 118.3 mW |
| ss | 40 | 0 | 198 mV | 0.972 UI | 11.64 mA | 50.0 mW |
| ss | 160 | 0 | 809 mV | 0.972 UI | 5.46 mA | 92.4 mW |
| ss_rlow | 40 | 0 | 168 mV | 0.966 UI | 11.98 mA | 60.8 mW |
| ss_rlow | 160 | 0 | 696 mV | 0.967 UI | 6.66 mA | 103.5 mW |
| ff | 40 | 0 | 164 mV | 0.960 UI | 11.90 mA | 77.7 mW |
| ff | 160 | 0 | 661 mV | 0.961 UI | 6.51 mA | 127.1 mW |

![eye at tt, code 160](docs/eye_tt.png)

The eye at tt, code 160, from the signoff run above (its run folder
`build/signoff/botvcsel/spec/lane/tt_mod_code_160`: 756 mV, 0.966 UI, 0 errors in 128 bits), drawn by
`bench/plot_eye.py RUN_DIR docs/eye_tt.png`.

Bench costs (CPU-s a run, one thread, measured here on 2026-12-19 with other runs sharing the machine):
lane 206 to 241 (over the plan's 200: docs/failures.md), walking-one 51 to 78, channel 3 to 4,
logic 17, bias start-up 3 to 5, chain swing 8 to 9; the whole `signoff run` took 459 s of wall time for
its rows and 100 s for its fault on 8 cores.

## Set-up and use

On a fresh machine of this project's kind (ngspice 45, Icarus, signoff and the sky130A kit under
`$PDK_ROOT` are on it):

    make lane        # the main job: PRBS7 from the logic through the transistor lane at tt, code 160
    make test        # the project's tests, then signoff; prints signoff/pending

`make lane CORNER=ss TEMP=85 MOD_CODE=160` takes a corner (tt, ss, ss_rlow, ff), a temperature
within −40 to 85 °C (default: the corner's) and a tail-DAC code 0 to 189 (default 160, ±8 mA at the
laser); it regenerates the PRBS7 words from the RTL (Icarus), runs the deck `bench/lane.sp` in ngspice
and prints the bit errors over the checked bits, the eye, the laser current and the lane power, each
with the netlist it comes from (schematic or extracted layout; today every block is its schematic).
A corner, code or temperature that doesn't exist is refused with exit status 2. `make lane-ideal`
runs the same bench on a behavioural driver. `.ci/run` installs the Python packages
(`requirements.txt`) and runs `make test`.

Not built yet (each stands in `signoff/pending`): `make tracking`, `make budget`, `make layout` and
`make datasheet` say so and exit 2.

## Sign-off

The project needs `signoff` (on this machine's PATH): `signoff run signoff/botvcsel.toml` judges the
rows of the specification (the locked `signoff/botvcsel.limits.toml`, an equal copy of the lock) on
the project's benches. Its last line is the verdict; only **SIGNOFF PASS** is signed off. Today it ends
**SIGNOFF OPEN**: every item that fails is listed, with its reason, in `signoff/pending`, which
`make test` prints. `make test` fails on SIGNOFF FAIL.

## Interface notes for the SerDes designer

- Clocks (from the user): ck0, ck90, ck180, ck270 at 800 MHz, rail to rail, 50 % duty, ck180 = ¬ck0,
  ck270 = ¬ck90; ck200 at 200 MHz whose rising edge lies within ±150 ps of a ck0 rising edge
  (the serializer samples ck200 on ck180, 2 UI clear of its edges, and passes the frame marker on
  over paths of 2 UI or more; tests/test_serializer.py runs the walking-one word at −150, 0 and
  +150 ps). word16 changes after the ck200 rising edge (bit 0 first on the line).
- iref: 100 µA into the bias block. bias_en high starts the bias block; bias_ok rises within 1 µs
  at every corner (rows bias_start, bias_settle); drv_en low holds every DAC unit off.
- th0..th188: the thermometer code of both tail DACs (100 µA of tail a line; code 160 is ±8 mA at the
  laser with 50 Ω loads).
- Supply port: `avdd` on the top and on ostage_pair (see docs/failures.md: ngspice 45 and long
  instance lines), `vdd` on the other blocks; every block ends its ports with its supply and vss.

## Where things are

`spice/` blocks (one a file) · `bench/` decks and their scripts · `rtl/` · `channel/` (line model,
generated SPICE, `channel` bench) · `sizing/` (gm/ID and delay tables) · `tests/` (pytest; `cases/`,
`fixtures/`, `faults/`) · `signoff/` · `docs/` (`failures.md`, `review.md`) · `Makefile` · `.ci/run`.
