# rtl

The logic of the lane is synthesisable SystemVerilog, one module a file. Reset is asserted
asynchronously, and its release is expected synchronous to the module's clock. Bit 0 of a word is the
first on the line everywhere. The PRBS polynomials are x^7+x^6+1, x^15+x^14+1 and x^31+x^28+1 with no
inversion, selected by sel 0, 1 and 2 (sel 3 is PRBS31).

## 1. Modules

The modules are listed below with their ports and latency. Details such as a crossing and its setup
margin, the locking rule and the counter structure are commented beside the code they concern.

| module | ports | latency |
|---|---|---|
| prbs_pkg | (package) prbs_next(h, sel), the PRBS recurrences defined once for prbs_gen and prbs_chk | |
| prbs_gen | clk rst_n en sel[1:0] word[31:0] valid | word and valid registered, valid = en one edge later, 32 bits a cycle. Reset and each change of sel start from the all-ones seed |
| gearbox | clk100 clk200 rst_n in_word[31:0] in_valid out_word[15:0] out_valid | in_word[15:0] on out_word 1 clk200 cycle after the clk100 edge that launched it, in_word[31:16] after 2. Capture on the non-coincident clk200 edge, found by a phase toggle |
| prbs_chk | clk rst_n sel[1:0] word[31:0] valid count_en errors[31:0] checked[31:0] locked | locked on the word's edge, errors and checked from the 4th edge (3 pipeline stages), counters saturating at 2^32-1 |
| tick | clk rst_n stb | stb one clk100 cycle in 100 (1 MHz) from a flop, first after 100 cycles from reset |
| therm | clk rst_n stb up dn clr th[188:0] code[7:0] | on an edge with stb, up shifts a one in ({th[187:0], 1} sets th[code]) and dn a zero ({0, th[188:1]} clears th[code-1]), refused at 189 and 0 (no wrap). clr clears all on the next edge, rst_n clears all with no clock |
| interp | clk rst_n temp[11:0] table_q[395:0] value[8:0] temp_range | value 5 edges after TEMP or an entry changes (clamp and split, the entries, their difference, one product, sum and rounding), temp_range 1 edge. One copy serves TABLE in modloop and one APC_TABLE in apcloop |
| modloop | clk rst_n run to_zero loop_en man_code[7:0] temp[11:0] table_q[395:0] code[7:0] cap[7:0] up dn goal[7:0] at_goal clamped temp_range code_sat | goal 6 edges after TEMP or a table entry changes. The target min(goal, cap) is registered 1 edge after goal and cap, and up and dn are decoded from the target and code flops |
| apcloop | clk rst_n stb mon_hi bias_on bias_on_d apc track bias_ok_s open_loop bias_init[7:0] bias_min[7:0] bias_max[7:0] mod_code[7:0] temp[11:0] table_q[395:0] bias_code[7:0] s_code[7:0] cap[7:0] locked mon_s set_apc_timeout set_laser_fault | mon_hi through two flops, bias_code moved on the tick edge (section 3), s_code 6 edges after TEMP or an APC_TABLE entry changes, cap registered 2 edges behind bias_code |
| bringup | clk rst_n stb enable fault_hold bias_ok code[7:0] at_goal locked apc_fault bias_en drv_en bias_on bias_on_d apc_on apc track idle data_en run to_zero clr set_timeout set_lost bias_ok_s state[3:0] | bias_en, drv_en, data_en, bias_on and apc_on registered from the next state, bias_ok through two flops, the sequence of section 2 |
| regs | clk rst_n reg_addr[7:0] reg_wdata[15:0] reg_we reg_re reg_rdata[15:0], fields, limits_lock, status, flag sets, bias_fault irq | write on the edge with reg_we, reg_rdata loaded on the edge with reg_re (1 cycle) and held |
| vcsel_ctrl | clk100 clk200 rst_n reg_addr[7:0] reg_wdata[15:0] reg_we reg_re reg_rdata[15:0] word16[15:0] th[188:0] bias_en drv_en bias_ok mon_hi bias_code[7:0] bias_on apc_on s_code[7:0] chk_word[31:0] chk_valid irq, parameter CHK (1) | the top with every module above, word16 on clk200 and the rest on clk100. CHK = 0 leaves prbs_chk out (the product alone, for the flow), and CHK_ERR and CHK_BITS then read 0 |
## 2. Bring-up

The bring-up states are listed below with their outputs. Times are in clk100 cycles and ticks (1 µs).

| state (STATE[3:0]) | bias_en | apc_on | bias_on | drv_en | word path | th | leaves |
|---|---|---|---|---|---|---|---|
| OFF (0) | 0 | 0 | 0 | 0 | stopped | cleared | to BIAS when CTRL.enable is set, no fault flag is pending and bias_ok is seen low |
| BIAS (1) | 1 | 1 | 0 | 0 | stopped | 0 | to APC when bias_ok is seen (2 flops), to FAULT with BIAS_TIMEOUT 400 cycles (4 µs) after bias_en rose |
| APC (9) | 1 | 1 | 1 | 0 | stopped | 0 | to DATA on lock (section 3) |
| DATA (2) | 1 | 1 | 1 | 0 | runs | 0 | to DRIVE after 20 cycles, so that at least 16 word32 (32 word16) leave the gearbox before drv_en rises (38 word16 in the test) |
| DRIVE (3) | 1 | 1 | 1 | 1 | runs | 0 | to RAMP after 400 cycles (4 µs) |
| RAMP (4) | 1 | 1 | 1 | 1 | runs | one code a tick from 0 toward the goal | to RUN when the code equals the clamped goal |
| RUN (5) | 1 | 1 | 1 | 1 | runs | one code a tick toward the goal | |
| DOWN (6) | 1 | as before | as before | 1 | runs | one code a tick toward 0 | to STOP at code 0, where drv_en and bias_on fall |
| STOP (7) | 1 | 0 | 0 | 0 | runs | 0 | to OFF on the next tick, where bias_en falls |
| FAULT (8) | 0 | 0 | 0 | 0 | stopped | cleared | to OFF once the host has cleared every fault flag |

The fault flags are BIAS_TIMEOUT, BIAS_LOST, APC_TIMEOUT and LASER_FAULT. Clearing CTRL.enable in
BIAS to RUN goes to DOWN, and a disable in BIAS passes through DOWN with bias_on still low. bias_ok
seen low in APC to DOWN goes to FAULT with BIAS_LOST. APC_TIMEOUT in APC, and LASER_FAULT in APC to
RUN, go to FAULT as well. On the edge that enters FAULT, drv_en, bias_en, bias_on and apc_on fall, the
bias code goes to 0 and every th line is cleared. A fault is served before a disable in the same
cycle. Reset gives OFF, bias_en = drv_en = bias_on = 0, bias code 0 and th = 0 with no clock.

## 3. Bias loop

The bias loop holds the monitor photodiode's current at a set point by moving the laser's bias code
one code a tick. md_sense compares the filtered MPD current with s_code × 4 µA and returns mon_hi,
which enters through two flops. The tick edge samples the second flop. The code is 0 whenever
bias_on is low, takes min(BIAS_INIT, BIAS_MAX) on the edge that raises bias_on, and never moves by
more than one code a tick. The loop's moves by state are listed below.

| state | bias code on each tick |
|---|---|
| APC, first 4 ticks | held at BIAS_INIT whatever mon_hi does, while md_sense settles |
| APC, later ticks | +1 while mon_hi is low, up to BIAS_MAX. The first tick with mon_hi high declares lock and passes to DATA |
| DATA, DRIVE, RAMP, RUN | −1 while mon_hi is high, down to BIAS_MIN, and +1 while it is low, up to BIAS_MAX |
| DOWN | held while the modulation ramps to 0, then 0 with bias_on |
| OFF, BIAS, STOP, FAULT | 0 |

APC_CTRL.open_loop holds the code at BIAS_INIT while bias_on is high. APC then passes to DATA on
the tick after its four settling ticks with no search, and the faults below still apply. APC neither
steps nor declares lock while bias_ok is seen low.

The set point s_code is interpolated from APC_TABLE0 to APC_TABLE32 at TEMP exactly as the
modulation goal is from TABLE (section 5), and saturates at 255. The reset contents are 113 at every
point (452 µA), the flat table of an ideal MPD.

### 3.1 Modulation clamp

The modulation goal is limited to clamp(b) = max(0, (291 b >> 8) − 37) at bias code b. This keeps
the zeros' laser current at 2 mA or more with a bias DAC of 62.5 µA a code and a modulation DAC of
55 µA a code, the worst gains of both. Because the clamp falls 1.14 codes for every bias code, a
falling bias would outrun the modulation. The bias therefore steps down only on a tick where the
modulation code is already at or below clamp(b − 1). On the other ticks it holds, and the clamp
drops the modulation's goal to clamp(b − 1) so that the modulation steps down first. MOD_CLAMP is set
on every tick in RAMP or RUN where the clamp holds the goal below the table or manual goal.

### 3.2 Faults

The bias loop's faults are listed below. Each one takes the lane to FAULT (section 2).

| flag | cause | count |
|---|---|---|
| BIAS_LOST | bias_ok seen low in APC, DATA, DRIVE, RAMP, RUN or DOWN | at once |
| APC_TIMEOUT | no lock in APC | 400 ticks in APC |
| LASER_FAULT | bias code at BIAS_MAX with mon_hi low, in APC to RUN (an open MPD or a worn laser) | 64 ticks in a row, taken on the next edge |

From the default BIAS_INIT the climb to BIAS_MAX takes 176 ticks, so an open MPD in APC gives
LASER_FAULT 244 ticks in, before APC_TIMEOUT. DOWN counts no tick toward LASER_FAULT, so a disable
while the code dithers at BIAS_MAX still ramps the modulation down and turns off normally.

## 4. Register map

The host bus runs on clk100 with an 8-bit address and 16-bit data. A read loads reg_rdata on the edge
where reg_re is high (one cycle, held until the next read), and a write takes reg_wdata on the edge
where reg_we is high. An unmapped address reads 0xDEAD and sets BAD_ADDR, and a write to an unmapped
or read-only address is ignored and sets BAD_ADDR. Bits not listed read 0 and ignore writes. The
registers are listed below.

| address | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | ID | RO | 0xBC01 | identity of this block, version 1 |
| 0x01 | CTRL | RW | 0x0000 | [0] enable (bring-up on, clearing it ramps down and turns off), [2:1] prbs_sel (0/1/2 = PRBS7/15/31, 3 = PRBS31), [3] loop_en (goal from the table at TEMP), [4] chk_en (the checker counts), [15:8] manual code (the goal when loop_en = 0, above 189 gives 189 and CODE_SAT) |
| 0x02 | TEMP | RW | 0x0000 | [11:0] temperature in 1/8 °C, signed two's complement, written by the module monitor every 1 µs (each tick), read sign-extended to 16 bits. Row tracking holds with the reading at most 1 µs old, and a monitor that writes less often, such as every 10 µs, fails it at 125 °C/ms |
| 0x03 | CODE | RO | 0x0000 | [7:0] code (the thermometer's count of ones), [15:8] goal (the saturated request from the table or the manual code) |
| 0x04 | STATE | RO | 0x0000 | [3:0] bring-up state (section 2), [4] bias_en, [5] drv_en, [6] bias_ok (synchronised), [7] checker locked, [8] bias_on, [9] apc_on, [10] mon_hi (synchronised) |
| 0x05 | FLAGS | RW1C | 0x0000 | sticky, write 1 to clear: [0] TEMP_RANGE (TEMP below −40.0 or above 85.0 °C), [1] CODE_SAT (request above 189), [2] BIAS_TIMEOUT, [3] BIAS_LOST, [4] BAD_ADDR, [5] APC_TIMEOUT, [6] LASER_FAULT, [7] MOD_CLAMP. irq is any flag |
| 0x06 | CHK_ERR_LO | RO | 0x0000 | checker errors [15:0], and the read takes a copy of [31:16] for CHK_ERR_HI |
| 0x07 | CHK_ERR_HI | RO | 0x0000 | checker errors [31:16] as copied by the last CHK_ERR_LO read (read LO, then HI) |
| 0x08 | CHK_BITS_LO | RO | 0x0000 | bits checked [15:0], and the read takes a copy of [31:16] |
| 0x09 | CHK_BITS_HI | RO | 0x0000 | bits checked [31:16] as copied by the last CHK_BITS_LO read |
| 0x0A | APC_CTRL | RW in OFF and FAULT | 0x0000 | [0] open_loop (the bias held at BIAS_INIT, section 3) |
| 0x0B | BIAS_CODE | RO | 0x7100 | [7:0] bias code, [15:8] s_code |
| 0x0C | BIAS_INIT | RW in OFF and FAULT | 0x0040 | [7:0] the bias code on entry to APC (64, 4.1 mA) |
| 0x0D | BIAS_MIN | RW in OFF and FAULT | 0x0020 | [7:0] the least bias code of the loop (32, 2.05 mA) |
| 0x0E | BIAS_MAX | RW in OFF and FAULT | 0x00F0 | [7:0] the greatest bias code of the loop (240, 15.4 mA) |
| 0x20 + k, k = 0 to 32 | TABLE0 to TABLE32 | RW | generated | [11:0] the modulation code at −40 + 4k °C, unsigned Q8.4 (code × 16) |
| 0x60 + k, k = 0 to 32 | APC_TABLE0 to APC_TABLE32 | RW | 0x0710 | [11:0] s_code at −40 + 4k °C, unsigned Q8.4 (113 after reset) |

A write to APC_CTRL, BIAS_INIT, BIAS_MIN or BIAS_MAX outside OFF and FAULT is ignored and sets
BAD_ADDR, so that the bias code never stands outside a limit that changed under it. TEMP_RANGE and
CODE_SAT are set again on the edge after a clear while their cause remains. MOD_CLAMP is set again on
the next tick instead, because it is set only on ticks (section 3.1). BIAS_CODE reads 0x0000 for the
first 5 cycles after reset, until the set point's pipeline has filled. The checker's counters
(CHK_ERR, CHK_BITS) read 0 when vcsel_ctrl is built with CHK = 0.

## 5. Modulation table

TEMP is clamped to −40.0 to 85.0 °C (−320 to 680 eighths, and 85.0 °C itself is in range and not
flagged). With o = t + 320, k = o / 32 and f = o mod 32 (85.0 °C gives k = 31 and f = 8, between 84
and 88 °C, so no index wraps), the goal is round((TABLE[k]·(32 − f) + TABLE[k+1]·f) / 512) with
halves rounded up. Above 189 it is 189 with CODE_SAT (design review R5). The reset contents are
`table_init.svh`, generated by `gen_table.py` from the model's code(T) = 160·η(85 °C)/η(T)
(model/optics.py), which gives 160 at 85 °C and 97 at −40 °C. With Q8.4 entries the goal lies within
0.51 code of the model over the range (checked at 182 readings). Each tick the loop moves the
thermometer one code toward the goal.

## 6. Tools and tests

The tools are listed below. Each runs as a module from the project root, builds in a fresh folder
under build/rtl/ or `$SIGNOFF_DIR`, and fails if Icarus fails or its output cannot be parsed.

| command or file | what it does |
|---|---|
| `python3 -m rtl.words N [SEL]` | the first N word16 of prbs_gen and gearbox after reset, from an Icarus run of `tb/tb_words.sv` (`words.word16_stream(n, sel)` in Python) |
| `python3 -m rtl.chk FILE [SEL]` | reads lines "hex_word count_flag" and prints `errors=E checked=C` from an Icarus run of prbs_chk (`tb/tb_chk.sv`), or `chk.check(words32, count_flags, sel)` in Python |
| `python3 -m rtl.bench [SUITE ...]` | the `logic` bench, which runs the cocotb suites in `rtl/tests/` (`cocotb_*.py`, Icarus, fixed seed) and prints `failures = N` and `tests = N` |
| `python3 -m rtl.gen_table [--check]` | writes `table_init.svh` from the model, or with --check exits 1 if the committed file differs |
| `rtl/tests/tracking_loop.py` | the cocotb side of the tracking run (vcsel_ctrl with CHK = 0, the model's laser temperature and module monitor driving TEMP every tick), run by model/tracking.py for `make tracking` and the `tracking` bench, and not a suite of the logic bench |
| `rtl/tests/apc_run.py` | the cocotb side of apc_tracking (the bias loop closed on the MPD model of `tests/mpd_loop.py`), run by model/apc_tracking.py and not a suite of the logic bench |
| `prbs_ref.py` | the PRBS recurrences alone, the tests' reference |
| `tests/test_logic_lint.py` | Verilator `--lint-only -Wall` (CHK = 1 and 0) with no warning (each waiver a lint_off comment with its reason), Yosys (read_slang, synth, check -assert) with no warning and no latch, and the table generator's check |
| `tests/test_rtl_tools.py` | words and chk against prbs_ref |

The suites of the logic bench are prbs_gen, gearbox and prbs_chk alone, therm (tick, modloop and
therm in `tb/tb_loop.sv`, with the whole ramp 0 → 189 → 0 at 1 MHz, the step pairs, no wrap, clear
and reset), and bringup, regs, modloop, vcsel_ctrl and apc. The last five run vcsel_ctrl in
`tb/tb_vcsel_ctrl.sv` with clocks, a bias_ok stand-in, an MPD stand-in, a sampler stand-in that loops
word16 back into the checker, and `tb/th_watch.sv`, which counts every cycle in which more than one
line moved, a line moved off the tick, or th was not a thermometer of its code. The MPD stand-in
raises mon_hi 200 ns after the bias code reaches mpd_code (511 is an open MPD), and mon_sel hands
mon_hi to a model instead. The suites that need no checker build vcsel_ctrl with CHK = 0, because
prbs_chk's counter logic costs about 0.1 ms of Icarus time a clk100 cycle.

The apc suite holds the ten cases listed below. It simulates about 0.96 ms and takes about 3 CPU-s.

| case | checks |
|---|---|
| lock_on_model | the MPD model at 25 °C (fixed seed): lock within 2 codes of the model's code 167, RUN within 4 codes of it, steps of one code |
| settle_ignores_mon | BIAS_INIT held for APC's first 4 ticks with mon_hi high, low and toggling every cycle, lock or the first step on the 5th |
| reference_lost | bias_ok lost in APC, DATA and RUN: BIAS_LOST, and bias_on, the bias code, th and drv_en at 0 on one edge |
| mpd_open | an open MPD in APC (defaults) and in RUN: LASER_FAULT 64 or 65 ticks after BIAS_MAX, before APC_TIMEOUT, the laser dark |
| disable_at_max | a disable on code 240 of a 239/240 dither with mon_hi then low: DOWN holds the bias through a 70-tick ramp, no flag |
| clamp_leads_fall | the bias falling to BIAS_MIN under modulation 20: each down step with the modulation at or below clamp(b − 1), MOD_CLAMP while the clamp bites |
| open_loop_holds | open_loop: BIAS_INIT through APC, DATA on the 5th tick, held in RUN whatever mon_hi does |
| flag_clears_restart | APC_TIMEOUT (APC's tick counter forced near its end), LASER_FAULT and BIAS_LOST each hold FAULT until their own clear, then OFF, BIAS, APC, DATA |
| limits_at_ends | BIAS_MIN 0 and BIAS_MAX 255 with no wrap, BIAS_INIT above BIAS_MAX giving BIAS_MAX |
| registers | the new registers' reset values, the limits refused in APC, RUN and DOWN and taken in OFF and FAULT, s_code against the interpolated APC_TABLE |
