1. Design review
================

Each finding of the design reviews is listed below with its failing case, severity, fix or reason
for none, and the test or run that covers it, where "the run of 415a82f" is the fresh-clone CI
run whose figures the README gives.

.. list-table::
   :header-rows: 1
   :widths: 8 22 6 22 22 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - R1
     - With 6 mA of bias through the tee, code 160 asks for −2 mA. The laser diode cuts off, the amplitude clips at about ±6 mA, and mod_max and the step rows fail.
     - high
     - The bench laser is biased at 14 mA with Rs 46 Ω, and a row holds its least current ≥ 1 mA.
     - Row laser_above_threshold (lane bench, every corner, codes 40 and 160), tests/test_lane_ideal.py.
     - Met. Least 5.25 mA (ss, code 160) in the run of 415a82f, 5.46 mA in the signoff run of 2026-12-19.
   * - R2
     - The coupling capacitors (τ 0.5 µs) start at a static-data point, so 90 % of a one-bit offset (about 0.8 V at code 160) is still on them when counting ends.
     - high
     - Each capacitor starts at the balanced-data point of its corner and code. bench/stimulus/clocks.inc holds every clock low at the operating point, so both paths sit balanced.
     - Row coupling_settled (mean laser current within 2 % of the bias), tests/test_lane_ideal.py.
     - Met. Largest 0.7101 % (ss, code 160) in the run of 415a82f, 1.27 % (tt, code 160) in the signoff run of 2026-12-19.
   * - R3
     - The sampler sliced v(laser) at 0 V, but the biased laser sits near 2.2 V, so every bit reads one.
     - high
     - The laser current less the bias is sliced at the eye centre found from the run's own crossings, and the eye is measured about the same level.
     - tests/test_sampler.py (a waveform with known offsets in time and current, laser voltage near 2.6 V).
     - Passing.
   * - R4
     - With every shift register on one phase, one stream has a 1 UI CMOS path (312.5 ps, less than a flop's clk→q plus setup at ss), and the obvious wiring sends w0 w1 w6 w7 w4 w5 in place of PRBS7.
     - high
     - Each shift register steps on the phase 2 UI before its own mux window. Framing comes from ck200 with every path ≥ 2 UI.
     - tests/test_serializer.py (walking-one through ser16to4 and cml_mux4 at tt), signoff fault swapped_streams (tests/faults/swap_streams.patch, streams d1 and d2 swapped).
     - Passing at tt, and once each at ss, ss_rlow and ff. The fault is caught in the run of 415a82f.
   * - R5
     - 32 entries at 4 °C from −40 °C leave 84 to 85 °C without an upper entry. An index wrap drops the target by about 19 codes, or a guard flags a rated temperature, and tracking fails either way.
     - high
     - 33 entries to 88 °C, a flag only outside −40.0 to 85.0 °C, and tracking held at TSTART until converged.
     - rtl/tests/cocotb_modloop.py (r5_edges at −40.0, 84.875, 85.0 and 85.125 °C, −40.125 °C and the extremes, table_and_model with 182 readings against the model's code(T), code_sat_from_table), counted by the logic bench (rows logic_failures, logic_tests). Bench tracking (rows tracking, tracking_span), in which the monitor writes TEMP every 1 µs as the nearest 1/8 °C of the temperature 1 µs before. Fault modloop_no_interp (the interpolation dropped).
     - Passing, 0 failures in 43 tests. Tracking in the run of 415a82f converged at −40 °C (code 97 = goal, 102 ticks after enable) and followed the laser to 85 °C at 125 °C/ms in 63 single-code steps. The largest distance from the table was 0.807 code at 81.1 °C (about 0.5 from the goal's rounding, about 0.3 from the 1 µs conversion, the goal's pipeline and the tick at 0.125 °C/µs), 0.802 code against the model's exact code(T). The same 0.807 code in a signoff sim of the bench on 2026-12-20. The fault gives 3.40 codes and is caught. About 30 CPU-s a run (plan ≤ 300).
   * - R6
     - A binary code register through a decoder moves eight bits at 127→128, and up to 128 thermometer lines pulse, about 0.6 mA at the laser against 100 µA. A bench with ideal th sources never sees it.
     - high
     - The modulation state is the registered thermometer, one line a tick, saturating at 0 and 189 with no wrap. The glitch bench steps 0↔1, 127↔128 and 188↔189.
     - rtl/tests/cocotb_therm.py (a whole ramp 0 → 189 → 0 at 1 MHz with at most one line a tick, the three step pairs both ways, no wrap, CODE_SAT), a thermometer watch in every vcsel_ctrl test, fault therm_two_lines (tests/faults/therm_two_lines.patch, caught by the logic bench), bench glitch (row code_step_glitch, every corner).
     - Met. Largest overshoot 74.95 µA (tt) in the run of 415a82f, 78.5 µA (ss) in an earlier run, against 100 µA. The fault is caught.
   * - R7
     - bias_en, drv_en and bias_ok had no ports, so before reset and clocks up to 189 units a path could switch on and step the laser by several mA.
     - high
     - bias_en gates the bias block, drv_en holds every DAC unit off, bias_ok comes from a replica comparator, and the thermometer resets to 0 with no clock.
     - tests/test_bias.py (bias_en low, every output off), tests/test_ostage.py (drv_en low, tail current < 1 µA at code 189), rtl/tests/cocotb_bringup.py reset_without_clock, bench powerup (rows powerup_laser_before_ramp, powerup_mod_before_ramp, powerup_ramp_step_min and _max, powerup_bias_ok_rise_margin, every corner).
     - Met at every corner in the run of 415a82f.
   * - R8
     - A naïve code sweep (150 codes × 12 UI at two corners) takes about 30 minutes a run, signoff's time-out, and the whole run was about 7,500 CPU-s (63 minutes on 2 cores before faults).
     - high
     - The dac deck holds only ostage_pair, the pads, the channel and the laser behind an ideal predriver source (later operating points, R12), the faults aim at short benches, the lane deck stays ≤ 1,800 MOSFETs, and the architecture keeps a CI budget table.
     - tests/test_netlists.py (MOSFETs in the lane deck), the README's bench cost table.
     - Count met: 1,546 MOSFETs with the decap, not counting the bench's drivers (1,545 before it). The layout's 106 dummy units are one instance with m = 106 in the schematic and two lines in the extraction. CPU time unmet (R20, R28). An earlier lane run took 230 to 280 CPU-s (planned 200, later 250) and agreement 265 to 325 (plan 300).
   * - R9
     - Tails mirrored from a fixed reference give swing I·R, and res_high_po moves about ±17 %, so a 0.5 V swing sized at ss is 0.375 V at ss_rlow, where the eye budget is thinnest (about 540 mV).
     - medium
     - Replica-biased CML tails (swing = I·R over resistor corners), the m = 4 stage ≥ 0.6 V, the predriver at 6 mA, and the eye budget at both slow corners.
     - tests/test_chain.py (chain swing at tt, ss and ss_rlow: m = 4 ≥ 0.6 V, predriver ≥ 0.5 V a side).
     - Passing.
   * - R10
     - One res_high_po head is about 59 Ω even at w = 5.73 µm, and the smallest build carries 1.65 mA/µm, over the model's 0.5 mA/µm.
     - medium
     - At least 14 parallel segments of w = 5.73 µm with their heads counted (≤ 120 µA/µm mean).
     - tests/test_ostage.py (one load at tt within 5 % of 50 Ω, by a DC run).
     - Passing.
   * - Second review, case 1
     - No bench starts the bias block or checks bias_ok.
     - medium
     - A transistor start-up from bias_en low: every CML tail settled and bias_ok high within the bring-up time-out, bias_ok low with iref missing, and the driver started by the sequencer.
     - Bench bias_startup (rows bias_start, bias_settle, bias_ok_without_iref, every corner), bench powerup (bias block, ostage_pair and laser from bias_en low, timed by an Icarus run of the sequencer), tests/test_bias.py.
     - Met at every corner. The CML chain, serializer and mux are not in the power-up deck (its predriver inputs are ideal), and their tails settle within 293 ns (row bias_settle), long before drv_en rises 4 µs later.
   * - Second review, case 2
     - ck200's phase to the 800 MHz clocks was undefined.
     - medium
     - ck200's rising edge is specified within ±150 ps of a ck0 rising edge. ck200 is sampled on ck180, 2 UI clear of its edges, and every frame-marker path is ≥ 2 UI.
     - tests/test_serializer.py (walking-one at ck200 skew −150, 0 and +150 ps behind the clock leaves). Signoff's fault swapped_streams runs it at 0 ps on the clean tree as its control.
     - Passing.
   * - R11
     - ``make lane CORNER=ss TEMP=85`` stopped before any simulation, because Make exported TEMP and Icarus took it as its temporary folder.
     - high
     - Make exports neither TEMP nor TMP, and Icarus and ngspice take their own run folder as temporary folder (rtl/simrun.py, rtl/bench.py, bench/common/spicerun.py).
     - tests/test_commands.py runs each command as written: ``make lane CORNER=ss TEMP=85`` to the end (ostage_pair extracted), ``make budget``, ``make layout`` (DRC 0, LVS match, extraction, trunk table), ``make tracking TSTART=-40 TEND=85`` and ``make datasheet``. tests/test_tracking.py: out-of-range, reversed, equal and non-numeric TSTART and TEND exit 2 with one line and no simulation.
     - Passing.
   * - R12
     - A transient dac bench reads held levels through the AC coupling. The step to resolve is 53.9 µA at ss and 46.8 µA at ss_rlow, each step's kick is about 50 µA decaying in about 90 ns, and a held level droops by about 34 % over the 210 ns that a clean reading needs.
     - medium
     - Operating points a code and polarity (one DC sweep of the code a polarity), the coupling capacitors as DC sources at their balanced voltages, the tee's inductors open.
     - Bench dac (rows mod_max, mod_step_min, mod_step_max at ss and ss_rlow), tests/test_dac.py.
     - Met in the run of 415a82f: 9.692 and 8.41 mA at code 189, steps of 50.12 to 52.16 µA (ss) and 43.67 to 45.12 µA (ss_rlow) over codes 40 to 160, monotonic. An earlier run gave 9.68 and 8.40 mA, 50.1 to 52.1 and 43.7 to 45.1 µA.
   * - R13
     - Glitch levels against one end value measure ISI. In the lane's tt run the ones spread 7.52 to 8.32 mA with the pattern, 6 to 8 times the 100 µA limit.
     - medium
     - Each bit is compared with the same bit of static runs at the old and the new code, with the same data and start. This replaces "one PRBS7 period earlier", because the data's start lifts vb by about 5 mV, which recovers over about 100 ns, so a bit one period earlier differs by up to 250 µA with no step at all.
     - tests/test_glitch.py (finds a planted 60 µA and 40 µA kick, counts no 0.8 mA ISI spread and no start drift, refuses bad input), bench glitch.
     - Passing.
   * - R14
     - Each code moves the outputs' DC level by 50 µA·R, so a ramp of one code a µs draws about 29 µA through the laser, about 95 µA at 188→189 at ss with the kick (estimate). An isolated step never sees it.
     - medium
     - The passive network alone, driven by the per-code DC levels from the glitch bench's operating points, is stepped one code a µs for 16 ticks, and its largest excursion is added to each step's kick.
     - Bench glitch (bench/glitch_ramp.sp, ramp terms printed by its post script), cross-checked by the power-up deck's ramp (26 to 34 µA).
     - Built: 24.8 to 33.8 µA, inside overshoot_ua.
   * - R15
     - With iref gone for 5 µs in RUN, a 160 µs ramp-down starts with drv_en high, and when iref returns the DAC comes back near code 155 in one tick, about ±8.4 mA at once.
     - high
     - BIAS_LOST takes drv_en and bias_en low and clears th in the same cycle. A restart goes through the whole sequence after the host clears the flag.
     - rtl/tests/cocotb_bringup.py (bias_lost_in_drive, _in_ramp, _in_run, bias_timeout, disable_ramps_down), bench powerup case 2 (iref removed 5 µs in RUN: rows powerup_mod_after_loss, powerup_restart_after_loss, powerup_bias_ok_fall_margin).
     - Met at every corner. Modulation after the loss 9.612 to 15.57 µA in the run of 415a82f, 2.8 to 3.8 µA in an earlier run, against 20 µA.
   * - R16
     - The tail sits 60 mV above the DAC's knee at ss, and 3 Ω of trunk at 18.9 mA takes 57 mV, while DRC, LVS and the C-extracted eye all still pass.
     - high
     - The layout script states each trunk's width, resistance (sheet resistance × squares along the worst unit's path) and drop at full code, and bench/studies/r16.sp puts those resistances in series at ss with data running. Only the wire loads inside the drawn cell go (ostage_pair had none, and the predriver-to-cell Cwp* stay in spice/lane.sp). The DAC array is 9 rows × 21 slots with a ring of 106 dummy units on vss, in the schematic too, and fingers merge at extraction.
     - ``make layout`` (the trunk table, build/layout/trunks.json), tests/test_layout.py (the table, and ``python3 -m bench.studies.r16`` on it: headroom > 0). R16's own example of 3 Ω on both tails leaves +28 mV with the low-Vt switch and failed at −17.6 mV with the standard-Vt one. The test's failing case is 6 Ω on both tails.
     - Run of 2026-12-20 on the drawn cell, worst unit at full code (18.9 mA a path): tailA and tailB 0.367 Ω and 6.9 mV (21 met4 straps of 4 µm, a met3 collector, the segments' met1 source straps), vss 0.016 Ω and 0.6 mV (the units' via stacks and a met5 plane over the array), avdd 0.059 Ω and 2.2 mV (met3, met4 and met5 lines over the loads), outputs 0.22 to 0.23 Ω and 4.2 to 4.4 mV (met3 lines of 2.2 µm). Every unit stays above its knee at ss (0.39 V with the low-Vt switch) by 78.5 mV at code 189 (83.7 mV with no trunk resistance) and 103.4 mV at code 160. The standard-Vt switch left 33.5 and 59.8 mV above a 0.44 V knee. The tails move by under 0.05 % (bias diode on the arrays' vss return, as drawn). Both met5 planes are meant to be fed from above along their length, as the table assumes.
   * - R17
     - vb moves 5 mV pp at the data rate at ss, code 160, about ±3 % of every unit's current at gm/ID ≈ 11.5.
     - low
     - None. The effect is measured and bounded at 1.7 % of the amplitude and 0.6 % of the eye, and a capacitor on vb would slow the glitch row's recovery.
     - ``python3 -m bench.studies.pair_r17`` at ss, code 160 (63 PRBS7 bits, vb as designed against vb held by 1 µF, bit by bit). The budget bench prints the tail current at the operating point and under data.
     - Measured: 13.6 mV pp of pattern-dependent amplitude (1.7 % of the swing), 0.6 % of the eye height. The tails' excess after the start is R19.
   * - R18, a circuit fault that moves a model row
     - The statement asks for two circuit faults, one moving a row of the model. The project had one (swapped_streams), and it moved no model row.
     - high
     - The budget bench builds both paths from spice/lane.sp (chains, wire loads, ostage_pair, pads, driven from the mux load's Thevenin form on ideal supplies), fitted with the tails settled, and the model takes the junction's even and odd modes from the two pulses. The eye at BER 1e-12 is printed as an estimate with the noise it assumes (.noise of the even mode), the clocks' 1 ps rms jitter, Q = 7.03 and the PRBS7 crossings as deterministic jitter. Five rows were added to the lock (prbs7_errors_loop_code, prbs7_bits_loop_code, eye_height_ber, eye_width_ber, supply_ripple).
     - Rows eye_height_ber, eye_width_ber (budget bench, ss and ss_rlow, code 160), fault chain_b_crossed (tests/faults/chain_b_crossed.patch, chain B's input pair crossed in the lane, row eye_height_ber must fail), tests/test_model.py.
     - Met in the run of 415a82f: 746.7 mV and 0.895 UI at ss, 640.4 mV and 0.929 UI at ss_rlow (peak-distortion eye 749 and 643 mV, DJ 11.4 and 6.8 ps pp, σv 0.15 mV at the eye centre, 8 ps rms of skew costs 0.28 % and 0.09 % at the 99th percentile). The odd mode is about 1 mV peak, because path B swings about 0.8 % more than path A at the far end (888 against 881 mV at ss). With the fault the even mode vanishes and the estimate falls to −2.5 mV. In the CI run of 5a8f42d: 746.4 mV and 0.907 UI at ss, 639.6 mV and 0.930 UI at ss_rlow.
   * - R18, real source impedances
     - Every bench drove its blocks from zero-impedance pulse and PWL sources.
     - high
     - The four phases and ck200 come through sky130_fd_sc_hd__clkbuf_16 leaves (about 124 fF on each phase, 131 fF on ck200), word16 through buf_4 port buffers, static thermometer and enable lines through buf_4's output resistance (1.03 kΩ high, 0.35 kΩ low), and moving ones through buf_4 cells (glitch: the stepped lines, powerup: bias_en, drv_en and th0..th3, powerup_loss: bias_en, drv_en and th0..th159), every cell on the logic's own rail. CML-level data enter a block through the driving stage's load resistance (pair and budget: the mux's, glitch: the m = 4 cml_buf's, powerup and skew: the predriver's), and iref has 1 pF beside it.
     - Every bench of the lane at every corner it runs (lane, lane_loop, agreement, budget, walk1, pair, glitch, powerup, powerup_loss, skew), tests/test_inputs.py, tests/test_powerup.py, tests/test_serializer.py (walking-one at ±150 ps behind the leaves).
     - Met in the run of 415a82f (both configurations SIGNOFF PASS). Against the CI run of 73c7a62, with ideal clocks, words and supplies, the eyes rose by 0 to 1.8 % (tt, code 160: 729 → 740 mV, ss_rlow: 674 → 681 mV, ff: 668 → 671 mV), the jitter moved by −3.7 to +2.1 ps, and code_step_glitch fell by 1.0 to 16.1 µA to 65.7 to 75.0 µA (ff: 89.9 → 73.8 µA). The largest moves toward a limit were model_agreement at tt (0.03 → 1.48 %), powerup_bias_ok_fall_margin at ss (86.8 → 84.1 ns) and eye_width_ber at ss (0.900 → 0.895 UI). ab_skew 0.182 to 0.201 ps. ser16to4's pre270 gate was re-sized after row prbs7_errors_ss_cold failed behind the leaves (failure notes).
   * - R18, the lane at the logic's codes
     - The lane ran only the rows' fixed codes, not the codes that the real logic found on the model.
     - high
     - Bench lane_loop runs vcsel_ctrl in Icarus with the model in the loop at the corner's temperature until the code has settled (model/loop_code.py), then the corner's lane deck at that code. No code is typed in.
     - Rows prbs7_errors_loop_code, prbs7_bits_loop_code and tail_settled_loop_code (every corner), tests/test_lane_loop.py (a changed reset table moves the code handed to the lane: 123 → 143 at 27 °C, 97 → 86 at −40 °C, 160 kept at 85 °C).
     - Met in the run of 415a82f: codes 123 (tt, 578 mV), 160 (ss, ss_rlow) and 97 (ff, 413 mV), 0 errors in 128 bits, tails 0.07243 to 0.2604 %. In the CI run of 73c7a62: 576 and 412 mV, tails 0.15 to 0.28 %. The false operating point at codes 97 and 123 (device bypass) is mended (failure notes).
   * - R18, the review table
     - The statement names doc/design_review.rst as the review table, with each finding's severity, and the project kept its table elsewhere with no severity.
     - low
     - This table, one row a finding with its severity.
     - None (a document).
     - Done.
   * - R19
     - After the lane's balanced start the tails ran 6 to 10 % above their operating point through all 128 counted bits (the agreement bench printed 15.81 mA at the operating point and 17.31 mA under data at tt). Every lane eye, and the model compared with it, read high by up to that much.
     - medium
     - The lane, glitch and model path decks hold the DACs' gate line vb at its operating-point value through the uncounted bits (the first 37 in the lane) and let go 0.5 ns before the counted ones. A replica DAC unit reads the tails' settling.
     - Rows tail_settled (lane bench, every corner, codes 40 and 160, ≤ 1 %) and model_tail_settled (budget bench, every corner, code 160, ≤ 1 %), tests/test_lane_tails.py, tests/test_model.py, a 400 ns run of the glitch deck's back end at tt, code 160 (vb within 0.002 mV of its operating point by extrapolation).
     - Met in the run of 415a82f: tails 0.01516 to 0.1816 % off their settled value in the lane, 0.328 to 0.4506 % over the model's fitted bits. In the CI run of 5a8f42d: 0.013 to 0.154 % and 0.29 to 0.43 %, eyes 3 to 6 % lower than before (tt, code 160: 762 → 729 mV), model_agreement 0.20 to 0.99 %, code_step_glitch 65.8 to 77.3 µA.
   * - R20
     - ``.ci/run`` took 5,040 s on 8 cores against 30 minutes. The flow bench alone took 7,180 CPU-s (plan 900) and started after the spice benches, so on 2 cores the run would pass the 120-minute limit.
     - high
     - The flow's routing cost was found and cut: padded cells, met1 and met2 at 20 and 50 % for global routing, critical nets first, setup repaired 0.5 ns above the margin after the clock tree, hold repaired with a 0.1 ns margin, delay buffers on the late clk100 registers' reset pins. The checks after the flow run side by side, the parasitics are extracted once per RC rule set, and the final report runs no IR-drop analysis. ``make test`` runs the layout beside the tests that need nothing built and both signoff configurations side by side, no test repeats a layout, signoff run or fault, and each step's CPU-s go to build/cost.txt.
     - ``.ci/run`` on a fresh clone (the README, section 8).
     - Unmet. The run of 415a82f took 2,610 s (43.5 minutes) and about 19,500 CPU-s against 30 minutes and 12,000 CPU-s (58.8 minutes and 22,600 CPU-s for 73c7a62, 75.8 minutes and 25,000 for 5a8f42d). The flow took 2,568 CPU-s and 952 s (7,529 and 2,053 before the routing fixes) and met every flow row (setup +0.141 ns, hold +0.141 ns). signoff started it 20 minutes into the 37-minute spec check, and it ended at 35 minutes. Since the lock puts the flow's rows first, the flow starts with the spec check and ends well before it (run of 444856a: 838 s of a 1,539 s spec check). Open in signoff/pending as flow-cpu and ci-budget (R30).
   * - R21
     - cml_buf, predrv_deg, ostage, tail_dac and bias gave their MOSFETs no ad, as, pd or ps, so their drains carried no junction capacitance and the lane's edges and jitter were optimistic.
     - medium
     - Every MOSFET line in spice/ carries them by the kit's rule (0.29 µm of diffusion a side, shared diffusions of nf fingers counted, per device under m), cml_mux4's tail mirror too. No block needed re-sizing.
     - tests/test_junction_areas.py (every line against the rule, six faulty cases refused), the lane at ss, ss_rlow, tt and ff at code 160 and at ff, code 40 once each (eyes moved −1.3 to +1.7 mV, 0 errors), chain stage delays (up 1 to 3 ps, ss worst 29.3 ps against 45 ps), ``make layout`` (LVS match).
     - Closed. Every row met again in the run of 415a82f.
   * - R22
     - The supplies were ideal. A trial lane at tt, code 160, with the package (four bond wires a rail, 1 nH and 100 mΩ each) showed 255 mV pp between the die's rails and an eye of 583 mV against 762 mV.
     - high
     - avdd and vss come through the package (bench/stimulus/package.inc) in the lane, lane_loop, agreement, glitch, powerup, powerup_loss and pair decks, with the decap block in spice/lane.sp (spice/decap.sp: 300 pF of nfet_01v8 gate behind 1.10 Ω of res_high_po at tt, 37,760 µm² of gate and about 2,100 µm² of resistor). The skew bench of the drawn cell stays on ideal rails, because its configuration loads only ostage_pair and its sub-blocks (a copy with package and decap read 0.188 ps at tt).
     - Row supply_ripple (lane bench, every corner, codes 40 and 160, ≤ 50 mV pp), ``python3 -m bench.studies.decap_damping`` (Q of the die supply's resonance from a current step's ring-down with the lane's fitted admittance, 1.13 at tt, 1.02 at ss, 1.24 at ss_rlow and 1.27 at ff, at 378 to 397 MHz, budget 1.5), tests/test_lane_tails.py (the ripple reader), tests/test_decap.py (the decap 297 to 301 pF over the corners, at least 200, Q at most 1.5 at every corner, and the planted tests/faults/decap_undamped.patch, with a damping resistor of about 0.011 Ω, reads Q 6.6 and fails).
     - Met in the run of 415a82f: 8.052 to 10.33 mV pp at code 40 and 18.93 to 22.66 mV pp at code 160, every lane row held through the package. The supply current is mostly spikes at the bit boundaries (tt, code 160, ideal supply: 58.7 mA mean, 23.7 mA pp, with a 2 mA part that follows the data from upstream in the lane), and the decap was sized from the spikes.
   * - R23
     - ``make layout`` reported an LVS match with seven unexplained "device missing 1 terminal" warnings at one place. A real device with a merged terminal can match by chance.
     - low
     - Each warning is placed on its device: the dummy DAC unit's four current-source fingers, two switch fingers and gate resistor, every terminal on vss, matched by LVS against the schematic's dummy (m = 106). layout/check.py fails on any other warning and on a log or warning file that it cannot read.
     - ``make layout`` (LVS match, seven warnings accounted for in build/layout/extract_warnings.txt), tests/test_layout.py (the seven accounted for, on the mirrored placement too, while a warning on a real unit's switch, a dummy with a resistor head off the node, seven unreadable cases and a shorted toy run in Magic each fail).
     - No fault found. The drawing is unchanged.
   * - R24
     - A lost bias at code 160 was only estimated, by linear scaling, to pull the laser's mean current by 3.4 to 4.1 mA for about 2 µs. The power-up bench ran the loss at code 4 only.
     - medium
     - Bench powerup_loss removes iref in RUN at code 160 with data on, with BIAS_LOST clearing drv_en and th on the logic's edge (an Icarus run of the sequencer ramped to 160, ``python3 -m bench.generated.make_powerup --loss``), and restores iref after 5 µs.
     - Row laser_above_threshold_bias_loss (least laser current ≥ 1.0 mA, every corner), tests/test_powerup.py.
     - Met in the run of 415a82f: least laser current 5.926 (tt), 5.575 (ss), 6.714 (ss_rlow) and 6.488 mA (ff), each the run's own low level before the loss. The mean current rises by 3.3 to 4.0 mA about 0.85 µs after iref is removed, then undershoots the 14 mA bias by 0.16 to 0.41 mA, for about 2 µs in all. At code 4 (power-up bench) it moves by 85 to 102 µA. In the CI run of 5a8f42d: 5.78, 5.64, 6.55 and 6.17 mA.
   * - R25
     - At 85 °C in RUN the bias sink carries 14 mA through the cathode's 10 µH. Switched off in 2 ns it rings the BIAS pad to about 44 V (12.6 V even with 1 µH), far beyond 5.5 V, and a first code of 8 mA pulls it to −0.75 V.
     - high
     - The DAC turns on and off softly, its gates slewing over ≥ 1 µs through an RC that also holds them when iref vanishes (about 1.5 V of kick with 10 µH). The logic never moves the bias by more than a code a tick, except to 0 through that path.
     - Rows bias_pad_high, bias_pad_low and bias_thin_oxide_switching (bench bias_pad: bias_on falling and iref lost at full code, bias_on rising at code 64, the carry steps, VCC_LD at 3.135 and 3.465 V) and fault bias_dac_no_soft_rc (the units' soft RC left out), caught by bias_pad_high. The logic's one-code-a-tick rule is the bias loop's logic, the next part to be built.
     - Closed for the blocks. In the CI run of 7dac4b6 the pad stayed within 0.291 V (ss_rlow) and 2.479 V (tt), the 1.8 V devices within 1.91 V (ff), and the fault was caught (a run of its copy at tt by `signoff sim` read 11.5 V). The logic's one-code-a-tick rule is rule 1 of the bench proofs, which was proved.
   * - R26
     - BIAS_LOST was defined only for bias_ok falling in DRIVE, RAMP or RUN. With iref removed in APC, md_sense compares against a set current of zero, APC takes mon_hi as lock and the sequence goes on with no reference. When iref returns the bias steps by 9.4 mA at once.
     - high
     - BIAS_LOST is bias_ok seen low, as a level, in every state from APC to DOWN, and APC neither steps nor locks while bias_ok is low.
     - The logic bench's apc suite (iref lost in APC, DATA and RUN: BIAS_LOST, bias_on low and th cleared on one edge) and the bench proofs (rule 3, every fault takes bias_on and drv_en low and clears th on its edge).
     - Closed for the logic. apcloop neither steps nor locks while bias_ok is low, and bringup watches bias_ok from APC to DOWN. The bias block's iref_bias and iref_md die with iref. The apc suite's case reference_lost passed (BIAS_LOST alone, and bias_on, the bias code, th and drv_en at 0 on one edge, in APC, DATA and RUN).
   * - R27
     - The loop holds the MPD current, not the light. An MPD that tracks 10 % high at 85 °C takes the power from 3.0 to 2.73 mW (−0.41 dB against ±0.2 dB) and the extinction ratio from 6.18 to 7.03 dB (against ±0.5 dB).
     - high
     - The set point comes from a temperature-indexed table APC_SET(T), interpolated from TEMP as the modulation table is, and calibrated to the MPD's tracking curve.
     - apc_tracking with an ideal MPD and with a ±10 % one and its calibrated table (cases ideal and skewed, rows apc_power and apc_extinction).
     - Closed. APC_TABLE0..32 is interpolated from TEMP by the same interp module as the modulation table. Signoff runs of apc_tracking read apc_power 0.076 dB (ideal) and 0.074 dB (skewed) at worst, apc_extinction 0.127 and 0.164 dB.
   * - R28
     - The CI table's own entries summed to 10,620 CPU-s with the flow at 900, while the flow was measured at 7,180, so with the faults, layout and pytest the run was 41 % over the 12,000 CPU-s cap (about 141 minutes on 2 cores). The bias loop's benches were not budgeted, and standard cells on all 189 thermometer lines would add 756 MOSFETs to the lane deck, past its 1,800.
     - high
     - The CI table is rebuilt from measured CPU-s, one line a bench and fault (the README, section 8). Static thermometer lines in the lane decks go through buf_4's stated resistance, with real cells only where lines move, and the lane deck's MOSFETs are counted without the bench's drivers.
     - tests/test_netlists.py (the lane deck ≤ 1,800 MOSFETs: 1,546 with the decap), ``.ci/run`` on a fresh clone.
     - Fix built, budget unmet. In the run of 415a82f the lane's three benches took about 8,300 CPU-s (357 to 631 a lane deck, against 416 alone and 500 to 640 in CI before the real drivers and the package), glitch and the power-up benches about 5,300 with their buf_4 cells (powerup_loss holds 162 while 160 lines clear, and the glitch and power-up decks grew by about 50 % and 130 %), and the flow 2,568. The one-core deck times were read with 8 to 10 processes on 8 cores. Open as ci-budget in signoff/pending, after the attempts in the failure notes.
   * - R29
     - The bias DAC's 15 × 1 mA + 937.5 µA is 15.94 mA at full code, below its own 16 mA, and MD held up to 0.9 V leaves the MPD 0.81 V of reverse bias at avdd 1.71 V, not 0.9 V.
     - medium
     - A 64 µA step (16.32 mA at full code), and MD held at 0.5 to 0.8 V.
     - Rows bias_full_scale, md_level_low and md_level_high.
     - Closed. In the CI run of 7dac4b6 bias_full_scale read 16.17 mA at worst (ss) and MD sat at 0.604 to 0.672 V over the corners, so the MPD keeps at least 1.10 V of reverse bias at avdd 1.71 V.
   * - R30
     - The fresh-clone run of 25a541f took 2,553 s and about 18,300 CPU-s on 8 cores, at least 9,150 s on 2 cores against CI's 7,200 s. The agreement bench ran a second transistor lane at every corner, the lane, glitch and powerup_loss decks cost two to three times their budgets, and the flow's rows stood late in the lock.
     - high
     - model_agreement moves to lane_loop, the flow's rows open the lock, each costly deck is cut without dropping a row's condition, and the budget table closes at 9,700 CPU-s against a cap of 10,000 (the architecture, section Benches and CI budget).
     - Row model_agreement (lane_loop bench), ``.ci/run`` on a fresh clone.
     - Agreement built, budget unmet. lane_loop runs the logic, the path deck and the model at the logic's code and the lane once, and row model_agreement reads 4.08 / 0.932 / 1.794 / 3.576 % (tt, ss, ss_rlow, ff) in the CI run of 444856a; the agreement bench is gone. That run took 1,847 s and about 11,630 CPU-s against 30 minutes and 10,000. The lane (334 to 562 s a run), glitch (467 to 532 s), powerup_loss (195 to 224 s), the flow (1,393 CPU-s) and pytest (795) stay over their rows after the attempts in the failure notes (section CI budget), and stand in signoff/pending.
   * - R31
     - A step of the mean from 0.98 to 1.02 of the set current crosses a perfect threshold after 0.69 τ, so τ = 1 µs takes 0.69 µs against 0.5 µs. A part whose threshold sits 1.7 % high answers after 2.7 τ, and at exactly 2 % it never answers.
     - high
     - The step goes from 2 % below to 2 % above the threshold that the same run found, and τ is 0.2 to 0.5 µs at every corner.
     - Row md_response (bench md, steps from 2 % below to 2 % above the threshold found in the same run) and the project's rows md_tau_low and md_tau_high (τ 0.2 to 0.5 µs at every corner, codes 13 to 250).
     - Closed. In the CI run of 7dac4b6 md_response read 0.396 µs at worst (ss, code 13) and τ 0.2245 to 0.454 µs.
   * - R32
     - After a filter of τ the MPD's PRBS31 current wanders by 0.72·√(T_bit/2τ) of its mean (1.06 % rms at 0.72 µs, 2.0 % at 0.2 µs), so the 1 % row fails on an ideal comparator, and averaging it down needs about 128,000 bits, far past the bench's 40 CPU-s.
     - high
     - The row runs PRBS7 and reads the shift of the filtered current's mean over whole periods against the same mean unmodulated. PRBS31's slow wander goes into the bias loop's tracking model.
     - Row md_ripple (bench md, PRBS7 light at code 189 from the logic's generator, whole periods against a DC run at the waveform's mean). PRBS31's wander is apc_tracking's (model/apc.py, a seeded first-order Gaussian process of τ 0.5 µs and 0.72·√(T_bit/2τ) rms).
     - Closed. In the CI run of 7dac4b6 md_ripple read 0.187 % at worst (ss). apc_tracking rides the wander at 1.27 % rms with apc_power at 0.076 dB at worst.
   * - R33
     - A cascode sized for 16.32 mA at 0.45 V puts 1 to 2 pF on the BIAS pad, which resonates with the tee's 10 µH at 35 to 50 MHz (Q 25 to 60). The cathode carries about ±0.2 V of data at code 160, so the pad rings by tenths of a volt to over 1 V and falls past the −0.3 V floor.
     - high
     - The port is damped on chip by a series R and C from the pad to vss (R near √(L/C), C several times the pad's own, no DC path).
     - Row bias_pad_peaking (an .ac case of bias_pad, gain from the cathode to the pad ≤ 1.5).
     - Closed. pad_hv damps the pad with about 1.2 kΩ in series with about 52 pF (spice/pad_hv.sp). In the CI run of 7dac4b6 bias_pad_peaking read 1.263 to 1.304.
   * - R34
     - Each unit's soft RC gate conducts only above Vt, so for at least 0.4 µs at a carry neither the unit turning off nor the one turning on conducts. At 27 °C the loop locks near code 167, each dither to 168 dips the bias by 7 codes (4.5 % of the light above threshold), and at 15↔16 and 127↔128 the dip is 15 codes.
     - medium
     - Carries switch make-before-break (overlapping ramps, or each unit steering between the pad and a dump).
     - Row bias_carry (bench bias_pad, one-code steps at 15↔16, 127↔128 and 167↔168, held to one code).
     - Closed. Each unit steers between the pad and a dump through the same soft gate pair and load. In the CI run of 7dac4b6 bias_carry read 23.67 to 27.53 µA (one code is 64 µA).
   * - R35
     - The first draft of the CI targets lay above the budget table's (lane 260 against 220, flow 1,500 against 1,200, and five more), about 10,980 CPU-s if met, and apc_tracking and the lane biased through bias_dac had no entry.
     - medium
     - The targets follow the table, which gains apc_tracking and the larger lane_loop deck and closes at 9,840 CPU-s. The BIAS pad's power-up cases are bias_pad's switching cases.
     - ``.ci/run`` on a fresh clone.
     - Open. The BIAS pad's power-up cases are bias_pad's switching cases. The ci run of 7dac4b6 took 1,643 s and about 10,350 CPU-s against 30 minutes and 10,000 CPU-s; bias_dac is over its 40 CPU-s a corner (bias-dac-cpu), and ci-budget stays open.
   * - R36
     - The clamp fell 1.28 modulation codes a bias code while the modulation moves one code a tick, so with the set point written to 0 in RUN at 85 °C the modulation was still at 35 at BIAS_MIN, a zero at 0.30 mA for 51 ticks. With nominal gains it left zeros at 1.18 mA at ss.
     - high
     - clamp(b) = max(0, (b × 291 >> 8) − 37) with the DACs' worst gains, and the bias steps down only when the modulation is at or below clamp(b − 1) (MOD_CLAMP flags a clamped goal).
     - Row apc_zeros in apc_tracking's case setdrop (set point to 0 under data at both tstarts), fault apcloop_bias_leads (the hold removed), the bench proofs (rule 5, the modulation code never above clamp(bias code)), the logic bench's apc suite (the clamp leading a falling bias).
     - Closed. setdrop read apc_zeros 2.048 mA at both tstarts. The fault's copy read 1.498 and 1.198 mA against 1.9 and was caught. Rule 5 was proved, and the apc suite's case clamp_leads_fall passed. The first hold deadlocked a held bias in setdrop (the failure notes, section 12.1).
   * - R37
     - The tracking bench, lane_loop's logic run and the power-up generator drove only TEMP, so every run of vcsel_ctrl would stall in APC or fault.
     - high
     - The tracking bench and lane_loop's logic run close the bias loop on model/apc.py, and the tracking run's convergence allows APC's lock. The power-up generator sets APC_CTRL.open_loop.
     - Row tracking (tracking bench, bias loop closed), tests/test_commands.py (``make tracking TSTART=60 TEND=85`` as written), tests/test_powerup.py (state order through APC, bias at BIAS_INIT).
     - Closed. Row tracking read 0.807 code. The power-up decks grow by APC's four settling ticks and the lock tick (5 µs, not the plan's 4), and powerup runs to 23 µs.
   * - R38
     - The bench laser's default diode law left the BIAS pad at 0.40 V at ss (0.285 V at code 255), below the sink rows' 0.45 V.
     - high
     - The bench laser's law is stated (2.60 V at 14 mA and 27 °C, −1.5 mV/K), and row bias_held_loop holds the sink under data.
     - lane_loop with the lane biased through bias_dac (rows laser_above_threshold_loop and bias_held_loop).
     - Closed. bench/stimulus/vcsel.inc, the one laser model of every bench, drops 2.70, 2.60 and 2.51 V at 14 mA and −40, 27 and 85 °C (tests/test_laser.py). lane_loop biases the laser from vcc_ld through the tee and bias_dac behind pad_hv at the bias loop's code (168 at tt, 219 at ss and ss_rlow, 138 at ff). In `signoff sim` runs of lane_loop the BIAS pad stayed at or above 0.566 V (ss), laser_above_threshold_loop read 4.118 mA at worst (ff) and bias_held_loop 7.475 µA at worst (ss). Against `.ci/run` of 330be76, made with the old law, the CI run of 1a769d4 moved the lane bench's rows (the laser biased by a current) at most in their last printed digit, except coupling_settled at code 40 (tt 0.09836 → 0.09824 %, ff 0.004655 → 0.003163 %), near-zero settling figures of the coupling capacitors, whose DC charge the laser's forward voltage sets. bias_pad's rows moved with the pad's DC level under the new law (bias_pad_low at ff 0.594 → 0.318 V, at ss 0.296 → 0.512 V), all within their limits.
   * - R39
     - bias_dac adds 407 MOSFETs to the lane deck (1,954 against 1,800) and about a quarter to lane_loop's CPU-s.
     - high
     - lane_loop's deck may hold 2,000 MOSFETs with bias_dac unchanged, at 350 CPU-s a run.
     - lane_loop with the lane biased through bias_dac, tests/test_netlists.py.
     - Closed for the deck, open for the time. lane_loop's deck holds 1,957 MOSFETs of the product (the bench's word and clock drivers not counted, as for the lane deck), and its runs took 247 to 297 CPU-s at tt, ss and ss_rlow and 373 to 383 at ff, and in the CI run of c5f6af0 301 to 410 (tt 351, ff 410), over the 350 at tt and ff (lane-loop-cpu in signoff/pending).
   * - R40
     - A laser dithering between 239 and 240 at 85 °C held the bias at BIAS_MAX through DOWN while the modulation ramped down, and at the 64th tick LASER_FAULT cut the ramp on a laser that held its power.
     - high
     - LASER_FAULT counts only ticks at BIAS_MAX with mon_hi low, in APC to RUN, and none in DOWN.
     - The logic bench's apc suite (a disable while the code dithers at BIAS_MAX), the bench proofs (rule 4, 64 ticks at BIAS_MAX with mon_hi low in APC to RUN are followed by LASER_FAULT), apc_tracking's case open (row apc_fault_ticks).
     - Closed. Case open read apc_fault_ticks 64.01 at both tstarts, rule 4 was proved, and the apc suite's case disable_at_max passed (DOWN holds 240 through a 70-tick ramp, then STOP and OFF with no flag).
   * - R41
     - On two cores CI passes its 120 minutes (9,985 s and about 19,400 CPU-s for a fresh clone of 481a490 on two cores of a slower machine).
     - high
     - None yet. The cut is planned after the closed loop and the second drawn cell are measured, because a row's condition may not be dropped to buy time.
     - ``.ci/run`` on a fresh clone.
     - Open (ci-budget in signoff/pending).
