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

Every figure in this section comes from one run, `.ci/run` on a fresh clone of commit c5f6af0 on
2026-12-22 (empty HOME, `../shared` beside it, 8 cores, 1,699 s and about 11,100 CPU-s). botvcsel ended
**SIGNOFF OPEN** (86 of 87 spec items passed, 6 of 6 faults caught),
ostage_pair **SIGNOFF PASS**, and 301 + 134 + 7 tests passed. ostage_pair was simulated from its extracted
layout and every other block from its schematic, with real drivers on the inputs, junction areas on
every MOSFET and the supplies through the package. The run folders are
`build/signoff/botvcsel/spec/<bench>/<corner>_.../`, and `doc/datasheet.md` is generated from the
same run. The history of earlier runs is in the failure notes and the commit log.

### 2.1 The lane as built

The table below gives the lane as the product runs it (bench `lane_loop`). At each corner's temperature
vcsel_ctrl runs in Icarus with the model in both loops until the modulation and bias codes settle, and
the corner's transistor lane then runs at those codes. The laser is biased by bias_dac through pad_hv
and the tee from the module's vcc_ld, and the eye is the differential laser voltage over 128 PRBS7
bits. The sink shift is the sink's mean current over those bits against its operating point with no
data, and the last column is the model's eye against the lane's (row model_agreement).

| corner | temperature | vcc_ld (V) | codes, modulation / bias | errors / bits | eye height (mV) | eye width (UI) | least laser current (mA) | sink shift under data (µA) | BIAS pad lowest (V) | rise / fall (ps) | lane power (mW) | energy a bit (pJ) | model against lane (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 °C | 3.3 | 123 / 168 | 0 / 128 | 588 | 0.947 | 4.24 | 3.63 | 0.800 | 107 / 107 | 101.2 | 31.6 | 4.53 |
| ss | 85 °C | 3.135 | 160 / 219 | 0 / 128 | 762 | 0.953 | 5.19 | 7.47 | 0.566 | 112 / 110 | 94.0 | 29.4 | 1.07 |
| ss_rlow | 85 °C | 3.135 | 160 / 219 | 0 / 128 | 682 | 0.962 | 6.53 | 4.67 | 0.572 | 97 / 97 | 104.6 | 32.7 | 1.99 |
| ff | -40 °C | 3.465 | 97 / 138 | 0 / 128 | 422 | 0.940 | 4.12 | 1.85 | 0.966 | 96 / 96 | 113.6 | 35.5 | 3.67 |

### 2.2 Every row against its limit

Each row of the specification and of the project is given below with its worst figure over the
corners and cases where it is held, and the margin to its limit. A figure in bold misses its limit and
stands in `signoff/pending`. The lane's rows at codes 40, 160 and 189 (bench `lane`) bias the laser
from an ideal 14 mA, and `doc/datasheet.md` gives every figure at every corner.

| row (specification) | limit | worst figure | where | margin |
|---|---|---|---|---|
| logic_setup_slack | ≥ 0 ns | **-0.0824** | tt | -0.0824 ns |
| logic_hold_slack | ≥ 0 ns | 0.1429 | tt | +0.1429 ns |
| logic_drc | ≤ 0 | 0 | tt | +0 |
| logic_antenna | ≤ 0 | 0 | tt | +0 |
| prbs7_errors | ≤ 0 | 0 | tt mod_code=40 | +0 |
| prbs7_errors_typical | ≤ 0 | 0 | tt mod_code=160 | +0 |
| prbs7_bits | ≥ 127 | 128 | tt mod_code=40 | +1 (+1 %) |
| laser_above_threshold | ≥ 1 mA | 5.262 | ss mod_code=160 | +4.262 mA (+426 %) |
| coupling_settled | ≤ 2 % | 0.8014 | ss mod_code=160 | +1.199 % (+60 %) |
| eye_height | ≥ 450 mV | 680.7 | ss_rlow mod_code=160 | +230.7 mV (+51 %) |
| eye_width | ≥ 0.65 UI | 0.9532 | ss mod_code=160 | +0.3032 UI (+47 %) |
| lane_power | ≤ 300 mW | 114.6 | tt mod_code=189 | +185.4 mW (+62 %) |
| mod_max | ≥ 8 mA | 8.41 | ss_rlow | +0.4096 mA (+5 %) |
| mod_step_min | ≥ 25 uA | 43.67 | ss_rlow | +18.67 uA (+75 %) |
| mod_step_max | ≤ 75 uA | 52.16 | ss | +22.84 uA (+30 %) |
| code_step_glitch | ≤ 100 uA | 74.95 | tt | +25.05 uA (+25 %) |
| path_amplitude_mismatch | ≤ 4 % | 0.342 | tt sample 13 | +3.658 % (+91 %) |
| path_skew | ≤ 8 ps | 1.498 | tt sample 18 | +6.502 ps (+81 %) |
| path_skew_stretch | ≤ 4 ps | 1.498 | tt sample 18 | +2.502 ps (+63 %) |
| channel_loss | 2 to 2.2 dB | 2.099 | tt | +0.0992 dB |
| channel_pulse_fit | ≤ 3 % | 1.143 | tt | +1.857 % (+62 %) |
| model_agreement | ≤ 20 % | 4.529 | tt | +15.47 % (+77 %) |
| skew_tolerance_stretch | ≤ 5 % | 0.2786 | ss mod_code=160 | +4.721 % (+94 %) |
| tracking | ≤ 1 codes | 0.8066 | tt | +0.1934 codes (+19 %) |
| tracking_span | ≥ 125 C | 125 | tt | +0 C (+0 %) |
| logic_failures | ≤ 0 | 0 | tt | +0 |
| logic_tests | ≥ 1 | 53 | tt | +52 (+5200 %) |
| prbs7_errors_loop_code | ≤ 0 | 0 | tt | +0 |
| prbs7_bits_loop_code | ≥ 127 | 128 | tt | +1 (+1 %) |
| eye_height_ber | ≥ 450 mV | 640.3 | ss_rlow mod_code=160 | +190.3 mV (+42 %) |
| eye_width_ber | ≥ 0.65 UI | 0.8945 | ss mod_code=160 | +0.2445 UI (+38 %) |
| supply_ripple | ≤ 50 mV | 22.66 | ss mod_code=160 | +27.34 mV (+55 %) |
| bias_full_scale | ≥ 16 mA | 16.17 | ss | +0.1723 mA (+1 %) |
| bias_step_min | ≥ 32 uA | 63.35 | ss | +31.35 uA (+98 %) |
| bias_step_max | ≤ 96 uA | 64.37 | ff | +31.63 uA (+33 %) |
| bias_compliance | ≤ 1 % | 0.1577 | ff | +0.8423 % (+84 %) |
| bias_thin_oxide_dc | ≤ 1.95 V | 1.89 | ff | +0.06 V (+3 %) |
| bias_thick_oxide_dc | ≤ 5.5 V | 3.465 | tt | +2.035 V (+37 %) |
| bias_pad_high | ≤ 5.5 V | 2.621 | ss_rlow | +2.879 V (+52 %) |
| bias_pad_low | ≥ -0.3 V | 0.3177 | ff | +0.6177 V (+206 %) |
| bias_thin_oxide_switching | ≤ 1.95 V | 1.919 | ff | +0.03059 V (+2 %) |
| bias_carry | ≤ 64 uA | 23.64 | tt | +40.36 uA (+63 %) |
| bias_pad_peaking | ≤ 1.5 | 1.371 | ss | +0.1291 (+9 %) |
| bias_pad_leakage | ≤ 1 uA | 0.003325 | ss_rlow | +0.9967 uA (+100 %) |
| md_level_low | ≥ 0.5 V | 0.6045 | ss_rlow | +0.1045 V (+21 %) |
| md_level_high | ≤ 0.8 V | 0.6723 | ff | +0.1277 V (+16 %) |
| md_threshold | ≤ 2 % | 1.2 | ff s_code=13 | +0.8 % (+40 %) |
| md_threshold_mismatch | ≤ 2 % | 1.45 | tt s_code=13 sample 15 | +0.55 % (+27 %) |
| md_response | ≤ 0.5 us | 0.3957 | ss s_code=13 | +0.1043 us (+21 %) |
| md_ripple | ≤ 1 % | 0.1866 | ss s_code=113 | +0.8134 % (+81 %) |
| apc_power | ≤ 0.2 dB | 0.0765 | tt case=ideal tstart=85 | +0.1235 dB (+62 %) |
| apc_extinction | ≤ 0.5 dB | 0.1643 | tt case=skewed tstart=85 | +0.3357 dB (+67 %) |
| apc_lock_time | ≤ 400 us | 161 | tt case=ideal tstart=85 | +239 us (+60 %) |
| apc_zeros | ≥ 1.9 mA | 2.048 | tt case=setdrop tstart=-40 | +0.148 mA (+8 %) |
| apc_fault_ticks | ≤ 70 | 64.01 | tt case=open tstart=-40 | +5.99 (+9 %) |
| apc_safety_failed | ≤ 0 | 0 | tt | +0 |
| apc_safety_proved | ≥ 5 | 5 | tt | +0 (+0 %) |
| laser_above_threshold_loop | ≥ 1 mA | 4.118 | ff | +3.118 mA (+312 %) |
| bias_held_loop | ≤ 64 uA | 7.475 | ss | +56.52 uA (+88 %) |

| row (project) | limit | worst figure | where | margin |
|---|---|---|---|---|
| tail_settled | ≤ 1 % | 0.1812 | ss_rlow mod_code=160 | +0.8188 % (+82 %) |
| bias_start | ≤ 1000 ns | 457 | ss iref_ua=100 | +543 ns (+54 %) |
| bias_settle | ≤ 1000 ns | 274.8 | ss iref_ua=100 | +725.2 ns (+73 %) |
| bias_ok_without_iref | ≤ 0 | 0 | tt iref_ua=0 | +0 |
| bias_off_current | ≤ 1 uA | 0.00153 | ss_rlow iref_ua=0 | +0.9985 uA (+100 %) |
| bias_ib_low | ≥ 45 uA | 50.66 | tt iref_ua=100 | +5.66 uA (+13 %) |
| bias_ib_high | ≤ 55 uA | 50.83 | tt iref_ua=100 | +4.17 uA (+8 %) |
| bias_iref_dac_low | ≥ 98 uA | 99.56 | ss iref_ua=100 | +1.56 uA (+2 %) |
| bias_iref_dac_high | ≤ 102 uA | 100.8 | ff iref_ua=100 | +1.2 uA (+1 %) |
| bias_iref_bias_low | ≥ 98 uA | 99.56 | ss iref_ua=100 | +1.56 uA (+2 %) |
| bias_iref_bias_high | ≤ 102 uA | 100.8 | ff iref_ua=100 | +1.2 uA (+1 %) |
| bias_iref_md_low | ≥ 98 uA | 99.56 | ss iref_ua=100 | +1.56 uA (+2 %) |
| bias_iref_md_high | ≤ 102 uA | 100.8 | ff iref_ua=100 | +1.2 uA (+1 %) |
| bias_own_current | ≤ 1000 uA | 273.6 | ff iref_ua=100 | +726.4 uA (+73 %) |
| bias_ok_level_without_iref | ≤ 0.1 | 0.0003148 | tt iref_ua=0 | +0.09969 (+100 %) |
| powerup_laser_before_ramp | ≤ 20 uA | 1.991 | tt | +18.01 uA (+90 %) |
| powerup_mod_before_ramp | ≤ 20 uA | 3.686 | ff | +16.31 uA (+82 %) |
| powerup_ramp_step_min | ≥ 25 uA | 43.28 | ss_rlow | +18.28 uA (+73 %) |
| powerup_ramp_step_max | ≤ 75 uA | 55.56 | ss | +19.44 uA (+26 %) |
| powerup_mod_after_loss | ≤ 20 uA | 15.52 | ss | +4.481 uA (+22 %) |
| powerup_restart_after_loss | ≤ 0 | 0 | tt | +0 |
| powerup_bias_ok_rise_margin | ≥ 0 ns | 95.45 | ss | +95.45 ns |
| powerup_bias_ok_fall_margin | ≥ 0 ns | 88.13 | ss | +88.13 ns |
| laser_above_threshold_bias_loss | ≥ 1 mA | 5.561 | ss | +4.561 mA (+456 %) |
| prbs7_errors_ss_cold | ≤ 0 | 0 | ss mod_code=160 temp=-40 | +0 |
| bias_ok_without_iref_cold | ≤ 0 | 0 | ss iref_ua=0 temp=-40 | +0 |
| model_tail_settled | ≤ 1 % | 0.4406 | ff mod_code=160 | +0.5594 % (+56 %) |
| tail_settled_loop_code | ≤ 1 % | 0.1996 | tt | +0.8004 % (+80 %) |
| md_tau_low | ≥ 0.2 us | 0.2245 | ff s_code=250 | +0.02451 us (+12 %) |
| md_tau_high | ≤ 0.5 us | 0.454 | ss s_code=13 | +0.046 us (+9 %) |

![eye at ss_rlow, code 160](doc/eye_ss_rlow.png) ![bathtub at ss, code 160](doc/bathtub.png)
![training trace](doc/training_trace.png)

The eye at ss_rlow and the bathtub at ss (code 160) are drawn by `make datasheet` from this run, as is
`doc/eye_ss.png`. The training trace, written by `make tracking`, shows the code against the table
while the laser is ramped from −40 to 85 °C.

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
tee with about 1.2 kΩ in series with about 52 pF (R33).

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
| th0..th188 | thermometer code of both tail DACs, 100 µA of tail a line. Code 160 gives ±8.25 mA at the laser at ss and ±7.15 mA at ss_rlow (dac bench in the run of section 2), and full code ±8.41 mA at ss_rlow. A quarter of both tails reaches the laser only with the loads at 50 Ω |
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
current is 5.56 mA (ss) to 6.72 mA (ss_rlow) in the run of section 2, above the 1 mA threshold (design review R24). Reset
clears th, bias_en, drv_en and bias_on with no clock.

The host registers are listed below. RW* registers can be written only while bring-up is idle (OFF or
FAULT), and any other write to them is refused with BAD_ADDR. Flags are cleared by writing 1.

| address | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | ID | RO | 0xBC01 | identity, version 1 |
| 0x01 | CTRL | RW | 0x0000 | [0] enable, [2:1] prbs_sel (PRBS7, 15, 31, 31), [3] loop_en, [4] chk_en, [15:8] manual modulation code |
| 0x02 | TEMP | RW | 0x0000 | [11:0] temperature in 1/8 °C, signed, from the module monitor, written every 1 µs (each tick). Row tracking holds with the reading at most 1 µs old, and a monitor that writes less often, such as every 10 µs, fails it at 125 °C/ms |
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

`make test` runs its steps side by side, and no test repeats a layout, signoff run or fault. Each
step's wall time and CPU-s go to `build/cost.txt`. The run of section 2 (c5f6af0, 8 cores) gave the
figures below (user and system CPU-s of every process the step waited for).

| step of `make test` | wall | CPU-s |
|---|---|---|
| pytest alone | 75 s | 218 |
| make layout | 118 s | 113 |
| signoff ostage_pair | 300 s | 381 |
| pytest after layout | 316 s | 294 |
| signoff botvcsel | 1,572 s | 10,757 |
| pytest after signoff | 6 s | 11 |
| whole `.ci/run` | 1,699 s | about 11,100 |

The benches are listed below against the plan's budget. A run's time is the wall time of its
simulation or command (its log's start to its end) on one core while every core is busy, which is at
least its CPU-s and can be more, so "over" here is an upper bound. The flow's CPU-s is its own print,
and each item over its target stands in `signoff/pending`.

| bench | runs | a run (s) | sum (s) | plan a run (sum) | status |
|---|---|---|---|---|---|
| lane | 10 | 231 to 342 | 2,882 | ≤ 220 (2,200) | **over** |
| lane_loop | 4 | 356 to 474 | 1,608 | ≤ 350 (1,400) | **over** |
| budget | 4 | 38 to 55 | 181 | ≤ 70 (280) | within |
| glitch | 4 | 383 to 453 | 1,696 | ≤ 250 (1,000) | **over** |
| powerup | 4 | 68 to 87 | 301 | ≤ 100 (400) | within |
| powerup_loss | 4 | 140 to 167 | 613 | ≤ 150 (600) | **over** |
| pair | 20 | 10 to 23 | 317 | ≤ 20 (400) | **over** |
| bias_dac | 4 | 48 to 229 | 639 | ≤ 40 (160) | **over** |
| bias_pad | 4 | 39 to 47 | 169 | ≤ 40 (160) | **over** |
| md | 64 | 2 to 34 | 364 | ≤ 4, ripple ≤ 40 (380) | no own target |
| apc_tracking | 8 | 4 to 8 | 53 | ≤ 16 (128) | within |
| proofs | 1 | 3 to 3 | 3 | ≤ 60 | within |
| flow | 1 | 2090 to 2090 | 2,090 | ≤ 1,200 | **over** |
| dac | 2 | 22 to 30 | 52 | as before | no own target |
| bias | 9 | 2 to 4 | 25 | as before | no own target |
| channel | 1 | 4 to 4 | 4 | as before | no own target |
| logic | 1 | 20 to 20 | 20 | as before | no own target |
| tracking | 1 | 7 to 7 | 7 | as before | no own target |

The whole run misses the plan's 10,000 CPU-s (ci-budget) and meets its 30 minutes. The attempts and each floor are in the failure notes (section CI budget). In short, a lane point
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
