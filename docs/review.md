# Review table

Each finding of the plan's design review ("Design review of the plan", R1 to R10, its second round,
R11 to R17, and its third round, R18 to R24, and R28 of the plan's review) and each case of the second review ("Cases from a second
review of the plan", cases 1 and 2), with the test or run in this project that would fail if the fault
came back, and its status. "Pending" means the part is not
built yet; such a finding stands in `signoff/pending` under a key with no colon.

| finding | what it guards | test or run | status |
|---|---|---|---|
| R1 laser bias below the modulation | bench laser biased at 14 mA, Rs 46 Ω; least laser current ≥ 1 mA | row `laser_above_threshold` (lane bench, every corner, codes 40 and 160); tests/test_lane_ideal.py | built; met at every corner and both codes in the signoff run of 2026-12-19 (least 5.46 mA, ss, code 160; README) |
| R2 coupling capacitors started at a static-data point | coupling capacitors start at the balanced-data point of the corner and code (bench/clocks.inc: every clock low at the operating point, so both paths sit balanced) | row `coupling_settled` (mean laser current within 2 % of the bias); tests/test_lane_ideal.py | built; met at every corner and both codes in the signoff run of 2026-12-19 (largest 1.27 %, tt, code 160; README) |
| R3 sampler sliced v(laser) at 0 V | slice the laser current less the bias at the eye centre found from the run's crossings | tests/test_sampler.py (a waveform made with known offsets in time and current, and a laser voltage near 2.6 V) | built, passing |
| R4 serializer retiming scrambled the bit order | each shift register on the phase 2 UI before its window; framing from ck200 with every path ≥ 2 UI | tests/test_serializer.py walking-one through ser16to4 and cml_mux4 at tt; signoff fault `swapped_streams` (tests/faults/swap_streams.patch: streams d1 and d2 swapped) | built: walking-one passes at tt (and, run once each, at ss, ss_rlow and ff); the fault is caught in the signoff run |
| R5 temperature table ended at 84 °C | 33 entries to 88 °C; flag only outside −40.0…85.0 °C; tests at −40.0, 84.875, 85.0, 85.125 °C | rtl/tests/cocotb_modloop.py (r5_edges: −40.0, 84.875, 85.0, 85.125 °C and −40.125 and the extremes; table_and_model: 182 readings against the model's code(T); code_sat_from_table), counted by the `logic` bench (rows logic_failures, logic_tests); bench `tracking` (vcsel_ctrl with the model in the loop, −40 → 85 °C at 125 °C/ms: rows tracking, tracking_span) and its signoff fault `modloop_no_interp` (tests/faults/modloop_no_interp.patch: the interpolation dropped, 3.40 codes) | built; passing (logic bench 0 failures in 43 tests); tracking 0.807 code over 125 °C (signoff sim of the bench, 2026-12-20) |
| R6 binary code through a decoder glitches at carries | registered thermometer, one line a tick; glitch bench at 0↔1, 127↔128, 188↔189 | rtl/tests/cocotb_therm.py (a whole ramp 0 → 189 → 0 at the product's 1 MHz with at most one line a tick; the three step pairs both ways; no wrap; CODE_SAT) and a thermometer watch in every vcsel_ctrl test; signoff fault `therm_two_lines` (tests/faults/therm_two_lines.patch: two lines a tick, caught by the logic bench); bench `glitch` (row code_step_glitch, every corner) | built; met: largest overshoot 78.5 µA (ss) against 100 µA, the fault caught by the logic bench |
| R7 bring-up controls reached no transistor | bias_en gates the bias block, drv_en holds every DAC unit off, bias_ok from a replica comparator, thermometer reset to 0 with no clock | tests/test_bias.py (bias_en low: every output off), tests/test_ostage.py (drv_en low: tail current < 1 µA at code 189); rtl/tests/cocotb_bringup.py reset_without_clock; bench `powerup` (rows powerup_laser_before_ramp, powerup_mod_before_ramp, powerup_ramp_step_min and _max, powerup_bias_ok_rise_margin; every corner) | built; met at every corner |
| R8 simulation budget did not close | lane deck ≤ 1,800 MOSFETs; the whole `signoff run` ≤ 12,000 CPU-s before faults (the plan, section Benches and CI budget) | tests/test_netlists.py (MOSFET count of the lane); CPU-s of each bench in the README | count met (1,545 MOSFETs: the layout's 106 dummy units stand in the schematic as one instance with m = 106, and the extracted ostage_pair that the lane simulates merges them into two lines as well); the lane run takes about 230 to 280 CPU-s (over the 200 first planned; within the plan's 250 only at some corners), agreement 265 to 325 (plan 300; the lane deck is most of it); the whole run's CPU-s in the README |
| R9 CML swings budgeted at the wrong corner | replica-biased tails: swing = I·R over resistor corners | tests/test_chain.py (chain swing at tt, ss, ss_rlow: m = 4 ≥ 0.6 V, predriver ≥ 0.5 V a side) | built, passing |
| R10 the 50 Ω load could not be one resistor | ≥ 14 parallel res_high_po segments, heads counted | tests/test_ostage.py (one load at tt within 5 % of 50 Ω, by a DC run) | built, passing |
| second review, case 1: no bench starts the bias block or checks bias_ok | a transistor start-up from bias_en low: every CML tail settled and bias_ok high within the bring-up time-out, bias_ok low with iref missing; the driver started by the sequencer | bench `bias_startup` (rows `bias_start`, `bias_settle`, `bias_ok_without_iref`, every corner); bench `powerup` (bias block, ostage_pair and the laser from bias_en low, timed by an Icarus run of the logic's sequencer); tests/test_bias.py | built; met at every corner. The CML chain, serializer and mux are not in the power-up deck (its predriver inputs are ideal); their tails settle within 293 ns (row bias_settle), long before drv_en rises 4 µs later |
| second review, case 2: ck200's phase to the 800 MHz clocks undefined | ck200's rising edge specified within ±150 ps of a ck0 rising edge; ck200 sampled on ck180, 2 UI clear of its edges; every frame-marker path ≥ 2 UI | tests/test_serializer.py walking-one at ck200 skew −150, 0 and +150 ps | built |
| R11 the specification's own command failed (`make lane CORNER=ss TEMP=85`) | Make no longer exports TEMP or TMP to its recipes; Icarus and ngspice run with their own run folder as their temporary folder (rtl/simrun.py, rtl/bench.py, bench/spicerun.py) | tests/test_commands.py: `make lane CORNER=ss TEMP=85` to the end (ostage_pair extracted), `make budget`, `make layout` (DRC 0, LVS match, extraction written, the trunk table), `make tracking TSTART=-40 TEND=85` (vcsel_ctrl in Icarus with the model in the loop; TSTART and TEND are unexported and reach the script as arguments only) and `make datasheet` (from the signoff run that `make test` makes first), each run as written; tests/test_tracking.py: out-of-range, reversed, equal and non-numeric TSTART/TEND exit 2 with one line and no simulation | built, passing |
| R12 a transient dac bench reads held levels through the AC coupling | operating points a code and polarity (one DC sweep of the code a polarity), coupling capacitors as DC sources at their balanced voltages, the tee's inductors open | bench `dac` (rows mod_max, mod_step_min, mod_step_max at ss and ss_rlow); tests/test_dac.py | built; met: 9.68 / 8.40 mA at code 189, steps 50.1 to 52.1 / 43.7 to 45.1 µA over codes 40 to 160 at ss / ss_rlow, monotonic |
| R13 glitch levels against one end value measure ISI | each bit compared with the same bit of static runs at the old and the new code, with the same data and the same start (in place of the plan's "one PRBS7 period earlier": the data's start lifts vb by about 5 mV, which recovers over about 100 ns, so a bit one period earlier differs by up to 250 µA with no step at all; docs/failures.md) | tests/test_glitch.py (finds a planted 60 µA and 40 µA kick; counts no 0.8 mA ISI spread and no start drift; refuses bad input); bench `glitch` | built, passing |
| R14 ramps drag the laser current through the coupling network | the passive network alone, driven by the per-code DC levels read from the glitch bench's operating points, stepped one code a µs for 16 ticks; its largest excursion added to each step's kick | bench `glitch` (bench/glitch_ramp.sp, run by its post script: ramp terms printed); cross-checked by the power-up deck's ramp (26 to 34 µA) | built: 24.8 to 33.8 µA, inside overshoot_ua |
| R15 a lost bias ramped a DAC with no reference | BIAS_LOST takes drv_en (and bias_en) low and clears th in the same cycle; restart only through the whole sequence after the host clears the flag | rtl/tests/cocotb_bringup.py (bias_lost_in_drive, _in_ramp, _in_run, bias_timeout, disable_ramps_down); bench `powerup` case 2 (iref removed 5 µs in RUN: rows powerup_mod_after_loss, powerup_restart_after_loss, powerup_bias_ok_fall_margin) | built; met at every corner (modulation after the loss 2.8 to 3.8 µA against 20 µA) |
| R16 capacitance-only extraction cannot see the DAC's IR drop | the layout script states each trunk's width, resistance (sheet resistance x squares, the worst unit's path) and drop at full code; bench/r16.sp puts those resistances in series on tailA/B, vss, avdd and the outputs at ss with data running; only the wire loads inside the drawn cell go (ostage_pair had none; the predriver-to-cell routes' Cwp* stay in spice/lane.sp); the dummy units are in the schematic and the fingers merge at extraction | `make layout` (prints the trunk table, build/layout/trunks.json); tests/test_layout.py (the table, and bench/r16.py on it: headroom > 0; R16's example of 3 ohm on both tails leaves +28 mV with the low-Vt switch (it failed, −17.6 mV, with the standard-Vt one); the deck's own failing case is 6 ohm on both tails) | built; run of 2026-12-20 on the drawn cell: tails 0.37 ohm (6.9 mV at 18.9 mA), vss 0.016 ohm (0.6 mV), avdd 0.059 ohm (2.2 mV), outputs 0.22-0.23 ohm; at ss every unit stays above its knee (0.39 V since the DAC switch is low-Vt; 0.44 V before) by 78.5 mV at code 189 (83.7 mV with no trunk resistance) and 103.4 mV at code 160 (33.5 and 59.8 mV with the standard-Vt switch); tail currents within 0.05 % of the zero-resistance run (bench/r16.py, bias diode on the arrays' vss return, as drawn) |
| R17 the DAC's shared gate line ripples with the data | the pattern-dependent amplitude it causes, measured and bounded | bench/pair_r17.py at ss, code 160 (63 PRBS7 bits, vb as designed against vb held by 1 µF, bit by bit); the budget and agreement benches print the tail current at the operating point and under data | measured: 13.6 mV pp pattern-dependent amplitude (1.7 % of the swing), 0.6 % of the eye height; bounded in docs/failures.md. Related: after the lane's balanced start the tails run 6 to 10 % above their operating point through the counted bits (vb lifted by the data's common-mode step), see docs/failures.md |
| R18 a circuit fault that moves a row of the model | the budget bench builds both paths from spice/lane.sp's lane (chains, wire loads, ostage_pair, pads) and the model takes the junction's even and odd modes from the two simulated pulses; it prints the eye at BER 1e-12 as an estimate with the noise (.noise of the even mode), the clocks' 1 ps rms jitter and Q = 7.03 it assumes | rows eye_height_ber, eye_width_ber (budget bench, ss and ss_rlow, code 160); signoff fault `chain_b_crossed` (tests/faults/chain_b_crossed.patch: chain B's input pair crossed in the lane; row eye_height_ber must fail); tests/test_model.py | built; met in the CI run of 5a8f42d: eye at BER 1e-12 (estimate) 746.4 mV and 0.907 UI at ss, 639.6 mV and 0.930 UI at ss_rlow; the fault caught |
| R18 the lane at the logic's codes | bench `lane_loop`: vcsel_ctrl in Icarus with the model in the loop, the laser held at the corner's temperature until the code has settled (model/loop_code.py), then the corner's lane deck at that code; no code is typed in | rows prbs7_errors_loop_code, prbs7_bits_loop_code (every corner); tests/test_lane_loop.py (the reset table changed in a copy moves the code handed to the lane: 123 → 143 at 27 °C, 97 → 86 at −40 °C, 160 kept at 85 °C) ; row tail_settled_loop_code (lane_loop's tails within 1 % of their settled value) | built; met in the CI run of 73c7a62: codes 123 (tt, eye 576 mV), 160 (ss, ss_rlow), 97 (ff, 412 mV), 0 errors in 128 bits and tails within 0.15 to 0.28 % at each; the false operating point at codes 97 and 123 (device bypass) is mended (failure notes) |
| R18 the benches' real source impedances | every clock, word and thermometer line through the kit's standard cells or a stated resistance and edge: the four phases and ck200 through sky130_fd_sc_hd__clkbuf_16 leaves (each phase padded to about 124 fF), word16 through buf_4 port buffers, static thermometer and enable lines through buf_4's output resistance (1.03 kΩ high, 0.35 kΩ low), moving ones through buf_4 cells (glitch: the stepped lines; powerup: bias_en, drv_en, th0..th3; powerup_loss: bias_en, drv_en, th0..th159), every cell on the logic's own rail; CML-level data into a block through the driving stage's load resistance (pair, budget: the mux's; glitch: the m = 4 cml_buf's; powerup, skew: the predriver's); iref beside 1 pF | every bench of the lane (lane, lane_loop, agreement, budget, walk1, pair, glitch, powerup, powerup_loss, skew) at every corner it runs; tests/test_inputs.py (the generated sources), tests/test_powerup.py, tests/test_serializer.py (walking-one at ±150 ps behind the leaves) | built; met in the CI run of 415a82f (botvcsel and ostage_pair SIGNOFF PASS, every row at every corner): eyes 0 to 1.8 % above the ideal-source runs of 73c7a62, code_step_glitch 65.7 to 75.0 µA, ab_skew 0.182 to 0.201 ps; one block mended on the real clocks (ser16to4's pre270 gate, row prbs7_errors_ss_cold, failure notes) |
| R18 the review table's name and severity | the table moves to the statement's doc/design_review.rst with each finding's severity | none yet | not done: this table moves, with severities, when the documents are rewritten |
| R19 the lane counted its bits before the DAC had settled | the lane, glitch and model path decks hold the DACs' gate line vb at its own operating-point value (where vb settles under data) through the uncounted bits and let go before the counted ones; a replica DAC unit reads the tails' settling | rows tail_settled (lane bench, every corner, codes 40 and 160, ≤ 1 %) and model_tail_settled (budget bench, every corner, code 160, ≤ 1 %); tests/test_lane_tails.py, tests/test_model.py; a 400 ns run of the glitch deck's back end at tt, code 160 (vb within 0.002 mV of its operating point by extrapolation, docs/failures.md) | built; met in the CI run of 5a8f42d: tails 0.013 to 0.154 % off their settled value in the lane, 0.29 to 0.43 % in the model's fitted bits; eyes 3 to 6 % lower than before (tt, code 160: 762 → 729 mV); model_agreement 0.20 to 0.99 %; code_step_glitch 65.8 to 77.3 µA |
| R20 CI cost 2.8 times its aim | the flow's routing cost found and cut; `make test` runs the layout beside the tests that need nothing built, the lane's signoff beside the tests that need the layout, the drawn cell's signoff beside the lane's; no test repeats make layout, a signoff run or a signoff fault; each step's CPU-s in build/cost.txt | `.ci/run` on a fresh clone (README, section Bench costs) | not met: the CI run of 415a82f took 2,610 s (43.5 minutes) and about 19,500 CPU-s (plan 30 minutes, 12,000 CPU-s; 58.8 minutes and 22,600 CPU-s in the run of 73c7a62, 75.8 minutes and 25,000 in the run of 5a8f42d). The flow bench took 2,568 CPU-s and 952 s in that run (7,529 and 2,053 before the routing fixes): padded cells, met1 and met2 at 20 and 50 % for global routing, critical nets first, setup repaired 0.5 ns above the margin after the clock tree, delay buffers on the late clk100 registers' reset pins; every flow row met (setup +0.141, hold +0.141 ns). The drawn cell's signoff runs beside the lane's. signoff/pending: flow-cpu, ci-budget, ci-longest-first |
| R21 five schematics have no junction areas | every MOSFET line in spice/ with ad, as, pd, ps by the kit's symbol rule (0.29 µm of diffusion a side, shared diffusions of nf fingers counted, per device under m): cml_buf, predrv_deg, ostage, tail_dac, bias and cml_mux4's tail mirror; no block needed re-sizing | tests/test_junction_areas.py (every MOSFET line against the rule; six faulty cases refused); lane at ss, ss_rlow, tt, ff code 160 and ff code 40 one corner each (eyes moved −1.3 to +1.7 mV, 0 errors); chain stage delays up 1 to 3 ps (ss worst 29.3 ps, limit 45); `make layout` LVS match | closed; every row again in the CI run named in the README |
| R22 the supplies are ideal | avdd and vss through four bond wires a rail (1 nH, 100 mΩ each, bench/package.inc) from ideal board rails in the lane, lane_loop, agreement, glitch, powerup, powerup_loss and pair decks; the decap block (spice/decap.sp: 300 pF of nfet_01v8 gate behind 1.10 Ω of res_high_po at tt, 37,760 µm² of gate and about 2,100 µm² of resistor) placed in spice/lane.sp; the skew bench of the drawn cell stays on ideal rails, because its configuration loads only ostage_pair and its sub-blocks (a copy with package and decap read 0.188 ps at tt) | row supply_ripple (lane bench, every corner, codes 40 and 160, ≤ 50 mV pp); bench/decap_damping.py (Q of the die supply's resonance from a current step's ring-down with the lane's fitted admittance: 1.13 tt, 1.02 ss, 1.24 ss_rlow, 1.27 ff, at 378 to 397 MHz, budget 1.5); tests/test_lane_tails.py (the ripple reader); tests/test_decap.py (the decap alone 297 to 301 pF over the corners, at least 200; Q at most 1.5 at every corner; with the planted tests/faults/decap_undamped.patch, the damping resistor about 0.011 ohm, Q reads 6.6 and the bench fails) | built; met in the CI run of 415a82f: supply ripple 8.1 to 10.3 mV pp at code 40 and 18.9 to 22.7 mV pp at code 160 over the corners (limit 50); every lane row held through the package. The lane's supply current is mostly spikes at the bit boundaries (tt, code 160, ideal supply: 58.7 mA mean, 23.7 mA pp; a 2 mA part that follows the data's level comes from upstream in the lane), and the decap was sized from the spikes |
| R23 seven unexplained extraction warnings | each of Magic's "device missing 1 terminal" warnings placed on its device: the dummy DAC unit's four current-source fingers, two switch fingers and gate resistor, every terminal on vss, matched by LVS against the schematic's dummy (m = 106); layout/check.py fails on any other warning, and on a log or warning file it can't read | `make layout` (LVS: match; 7 extraction warnings, each a device accounted for; build/layout/extract_warnings.txt); tests/test_layout.py (the seven accounted, on the mirrored placement too; a warning on a real unit's switch, a dummy with a resistor head off the node, seven unreadable cases and a shorted toy run in Magic each fail) | built; no fault found: the drawing is unchanged |
| R24 the bias loss at code 160 was only estimated | bench `powerup_loss`: iref removed in RUN at code 160 with data on, BIAS_LOST clearing drv_en and th on the logic's edge (an Icarus run of the sequencer ramped to 160, bench/make_powerup.py --loss), iref restored after 5 µs | row laser_above_threshold_bias_loss (least laser current ≥ 1.0 mA, every corner); tests/test_powerup.py | built; met in the CI run of 5a8f42d: least laser current 5.78 (tt), 5.64 (ss), 6.55 (ss_rlow), 6.17 mA (ff) |
| R28 the CI budget did not close, and the new benches were not in it | the CI table rebuilt from measured CPU-s, one line a bench and fault (README, section Bench costs); static thermometer lines in the lane decks through buf_4's stated resistance, real cells only where lines move; the lane deck's MOSFETs counted without the bench's drivers | tests/test_netlists.py (the lane deck ≤ 1,800 MOSFETs: 1,546 with the decap); `.ci/run` on a fresh clone | fix built; the budget not met: the CI run of 415a82f took 2,610 s (43.5 minutes) and about 19,500 CPU-s against 30 minutes and 12,000 CPU-s; the table in the README gives each bench and fault; signoff/pending, ci-budget (after the attempts in the failure notes) |
