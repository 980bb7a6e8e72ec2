# Review table

Each finding of the plan's design review ("Design review of the plan", R1 to R10) and each case of the
second review (issue "Cases from a second review of the plan", cases 1 and 2), with the test or run in
this project that would fail if the fault came back, and its status. "Pending" means the part is not
built yet; such a finding stands in `signoff/pending` under a key with no colon.

| finding | what it guards | test or run | status |
|---|---|---|---|
| R1 laser bias below the modulation | bench laser biased at 14 mA, Rs 46 Ω; least laser current ≥ 1 mA | row `laser_above_threshold` (lane bench, every corner, codes 40 and 160); tests/test_lane_ideal.py | built; met at every corner and both codes in the signoff run of 2026-12-19 (least 5.46 mA, ss, code 160; README) |
| R2 coupling capacitors started at a static-data point | coupling capacitors start at the balanced-data point of the corner and code (bench/clocks.inc: every clock low at the operating point, so both paths sit balanced) | row `coupling_settled` (mean laser current within 2 % of the bias); tests/test_lane_ideal.py | built; met at every corner and both codes in the signoff run of 2026-12-19 (largest 1.27 %, tt, code 160; README) |
| R3 sampler sliced v(laser) at 0 V | slice the laser current less the bias at the eye centre found from the run's crossings | tests/test_sampler.py (a waveform made with known offsets in time and current, and a laser voltage near 2.6 V) | built, passing |
| R4 serializer retiming scrambled the bit order | each shift register on the phase 2 UI before its window; framing from ck200 with every path ≥ 2 UI | tests/test_serializer.py walking-one through ser16to4 and cml_mux4 at tt; signoff fault `swapped_streams` (tests/faults/swap_streams.patch: streams d1 and d2 swapped) | built: walking-one passes at tt (and, run once each, at ss, ss_rlow and ff); the fault is caught in the signoff run |
| R5 temperature table ended at 84 °C | 33 entries to 88 °C; tests at −40.0, 84.875, 85.0, 85.125 °C | — | pending: the modulation loop is not built |
| R6 binary code through a decoder glitches at carries | registered thermometer, one line a tick; glitch bench at 0↔1, 127↔128, 188↔189 | — | pending: the modulation loop and the glitch bench are not built |
| R7 bring-up controls reached no transistor | bias_en gates the bias block, drv_en holds every DAC unit off, bias_ok from a replica comparator, thermometer reset to 0 | tests/test_bias.py (bias_en low: every output off), tests/test_ostage.py (drv_en low: tail current < 1 µA at code 189); the power-up deck | transistor side built; the power-up deck and the RTL reset are pending |
| R8 simulation budget did not close | lane deck ≤ 1,800 MOSFETs, ≤ 200 CPU-s a run | tests/test_netlists.py (MOSFET count of the lane); CPU-s of each bench in the README | count met (1,542 MOSFETs); the lane run takes 206 to 241 CPU-s, over the 200 planned (docs/failures.md), recorded in the README |
| R9 CML swings budgeted at the wrong corner | replica-biased tails: swing = I·R over resistor corners | tests/test_chain.py (chain swing at tt, ss, ss_rlow: m = 4 ≥ 0.6 V, predriver ≥ 0.5 V a side) | built, passing |
| R10 the 50 Ω load could not be one resistor | ≥ 14 parallel res_high_po segments, heads counted | tests/test_ostage.py (one load at tt within 5 % of 50 Ω, by a DC run) | built, passing |
| second review, case 1: no bench starts the bias block or checks bias_ok | a transistor start-up from bias_en low: every CML tail settled and bias_ok high within the bring-up time-out (1 µs here until the sequencer states its own), bias_ok low with iref missing | bench `bias_startup` (signoff rows `bias_start` and `bias_ok_without_iref`, every corner); tests/test_bias.py | built; the lane itself still starts biased (the bring-up sequencer is not built) |
| second review, case 2: ck200's phase to the 800 MHz clocks undefined | ck200's rising edge specified within ±150 ps of a ck0 rising edge; ck200 sampled on ck180, 2 UI clear of its edges; every frame-marker path ≥ 2 UI | tests/test_serializer.py walking-one at ck200 skew −150, 0 and +150 ps | built |
