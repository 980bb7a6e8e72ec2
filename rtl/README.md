# rtl — logic of the lane

Synthesisable SystemVerilog, one module a file; asynchronous reset assert, release
expected synchronous to the module's clock. Bit order everywhere: bit 0 of a word is the
first on the line. PRBS7 x^7+x^6+1, PRBS15 x^15+x^14+1, PRBS31 x^31+x^28+1 (no
inversion); sel 0/1/2 = 7/15/31, sel 3 = PRBS31.

| module | ports | latency |
|---|---|---|
| prbs_pkg | (package) prbs_next(h, sel): the PRBS recurrences, defined once for prbs_gen and prbs_chk | — |
| prbs_gen | clk rst_n en sel[1:0] word[31:0] valid | word/valid registered: valid = en one edge later; 32 bits a cycle; reset and each change of sel start from the all-ones seed |
| gearbox | clk100 clk200 rst_n in_word[31:0] in_valid out_word[15:0] out_valid | in_word[15:0] on out_word 1 clk200 cycle after the clk100 edge that launched it, in_word[31:16] after 2; capture on the non-coincident clk200 edge found by a phase toggle |
| prbs_chk | clk rst_n sel[1:0] word[31:0] valid count_en errors[31:0] checked[31:0] locked | locked on the word's edge; errors/checked from the 4th edge (3 pipeline stages); counters saturate at 2^32-1 |
| tick | clk rst_n stb | stb one clk100 cycle in 100 (1 MHz), a flop; first 100 cycles after reset |
| therm | clk rst_n stb up dn clr th[188:0] code[7:0] | on an edge with stb: up shifts a one in ({th[187:0], 1}: sets th[code]), dn a zero ({0, th[188:1]}: clears th[code-1]); refused at 189 / 0 (no wrap); clr clears all on the next edge; rst_n clears all with no clock |
| modloop | clk rst_n run to_zero loop_en man_code[7:0] temp[11:0] table_q[395:0] code[7:0] up dn goal[7:0] at_goal temp_range code_sat | goal 5 edges after TEMP or a table entry changes (clamp, entries and their difference, one product, sum and rounding, select); up/dn decoded from the goal and code flops |
| bringup | clk rst_n stb enable fault_hold bias_ok code[7:0] at_goal bias_en drv_en data_en run to_zero clr set_timeout set_lost bias_ok_s state[3:0] | bias_en, drv_en, data_en registered from the next state; bias_ok through two flops; the sequence below |
| regs | clk rst_n reg_addr[7:0] reg_wdata[15:0] reg_we reg_re reg_rdata[15:0], fields, status, flag sets, bias_fault irq | write on the edge with reg_we; reg_rdata loaded on the edge with reg_re (1 cycle) and held |
| vcsel_ctrl | clk100 clk200 rst_n reg_addr[7:0] reg_wdata[15:0] reg_we reg_re reg_rdata[15:0] word16[15:0] th[188:0] bias_en drv_en bias_ok chk_word[31:0] chk_valid irq; parameter CHK (1) | the top: every module above; word16 on clk200, the rest on clk100. CHK = 0 leaves prbs_chk out (the product alone, for the flow): CHK_ERR and CHK_BITS read 0 |

Bring-up (bringup; the plan, section Logic; design review R7, R15), clk100 cycles:

| state (STATE[3:0]) | bias_en | drv_en | word path | th | leaves |
|---|---|---|---|---|---|
| OFF (0) | 0 | 0 | stopped | cleared | to BIAS when CTRL.enable, neither BIAS_TIMEOUT nor BIAS_LOST is set, and bias_ok is seen low |
| BIAS (1) | 1 | 0 | stopped | 0 | to DATA when bias_ok is seen (2 flops); to FAULT with BIAS_TIMEOUT 400 cycles (4 µs) after bias_en rose |
| DATA (2) | 1 | 0 | runs | 0 | to DRIVE after 20 cycles: ≥ 16 word32 (32 word16) leave the gearbox before drv_en rises (38 word16 in the test) |
| DRIVE (3) | 1 | 1 | runs | 0 | to RAMP after 400 cycles (4 µs) |
| RAMP (4) | 1 | 1 | runs | one code a tick from 0 toward the goal | to RUN when code = goal |
| RUN (5) | 1 | 1 | runs | one code a tick toward the goal | — |
| DOWN (6) | 1 | 1 | runs | one code a tick toward 0 | to STOP at code 0 (drv_en falls) |
| STOP (7) | 1 | 0 | runs | 0 | to OFF on the next tick (bias_en falls) |
| FAULT (8) | 0 | 0 | stopped | cleared | to OFF once the host has cleared BIAS_TIMEOUT and BIAS_LOST |

Clearing CTRL.enable in BIAS … RUN goes to DOWN. bias_ok seen low in DATA, DRIVE, RAMP, RUN or
DOWN goes to FAULT with BIAS_LOST: drv_en, bias_en and every th line fall on that one edge (the
plan watches from DRIVE on; DATA and DOWN are watched too, so that drv_en never rises or stays
high without a reference). A lost bias is served before a disable in the same cycle. Reset gives
OFF, bias_en = drv_en = 0 and th = 0 with no clock.

## Register map

Host bus on clk100; 8-bit address, 16-bit data. A read loads reg_rdata on the edge where reg_re is
high (one cycle; held until the next read); a write takes reg_wdata on the edge where reg_we is
high. An unmapped address reads 0xDEAD and sets BAD_ADDR; a write to an unmapped or read-only
address is ignored and sets BAD_ADDR. Bits not listed read 0 and ignore writes.

| address | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | ID | RO | 0xBC01 | identity of this block, version 1 |
| 0x01 | CTRL | RW | 0x0000 | [0] enable (bring-up on; clearing it ramps down and turns off), [2:1] prbs_sel (0/1/2 = PRBS7/15/31, 3 = PRBS31), [3] loop_en (goal from the table at TEMP), [4] chk_en (the checker counts), [15:8] manual code (the goal when loop_en = 0; above 189 gives 189 and CODE_SAT) |
| 0x02 | TEMP | RW | 0x0000 | [11:0] temperature in 1/8 °C, signed (two's complement; written by the module monitor); reads sign-extended to 16 bits |
| 0x03 | CODE | RO | 0x0000 | [7:0] code (the thermometer's count of ones), [15:8] goal (the saturated request: table or manual) |
| 0x04 | STATE | RO | 0x0000 | [3:0] bring-up state (table above), [4] bias_en, [5] drv_en, [6] bias_ok (synchronised), [7] checker locked |
| 0x05 | FLAGS | RW1C | 0x0000 | sticky, write 1 to clear: [0] TEMP_RANGE (TEMP below −40.0 or above 85.0 °C), [1] CODE_SAT (request above 189), [2] BIAS_TIMEOUT, [3] BIAS_LOST, [4] BAD_ADDR; a flag whose cause is still there is set again at once (the set wins); irq = any flag |
| 0x06 | CHK_ERR_LO | RO | 0x0000 | checker errors [15:0]; the read also takes a copy of [31:16] for CHK_ERR_HI |
| 0x07 | CHK_ERR_HI | RO | 0x0000 | checker errors [31:16], as copied by the last CHK_ERR_LO read (read LO, then HI) |
| 0x08 | CHK_BITS_LO | RO | 0x0000 | bits checked [15:0]; the read also takes a copy of [31:16] |
| 0x09 | CHK_BITS_HI | RO | 0x0000 | bits checked [31:16], as copied by the last CHK_BITS_LO read |
| 0x20 + k, k = 0 … 32 | TABLE0 … TABLE32 | RW | generated | [11:0] the code at −40 + 4k °C, unsigned Q8.4 (code × 16) |

The checker's counters (CHK_ERR, CHK_BITS) read 0 when vcsel_ctrl is built with CHK = 0.

Modulation table (modloop; design review R5). TEMP is clamped to −40.0 … 85.0 °C (−320 … 680
eighths; 85.0 °C itself is in range and not flagged); o = t + 320, k = o / 32, f = o mod 32
(85.0 °C: k = 31, f = 8, between 84 and 88 °C, so no index wraps); the goal is
round((TABLE[k]·(32 − f) + TABLE[k+1]·f) / 512), halves up; above 189 it is 189 with CODE_SAT.
The reset contents are `table_init.svh`, generated by `gen_table.py` from the model's
code(T) = 160·η(85 °C)/η(T) (model/optics.py): 85 °C gives 160, −40 °C 97. With Q8.4 entries
the goal lies within 0.51 code of the model over the range (checked at 182 readings). Each tick
the loop moves the thermometer one code toward the goal.

Each module's header gives the details (crossing and its setup margin, locking rule,
counter structure).

Tools (run from the project root; each builds in a fresh folder under build/rtl/ or
$SIGNOFF_DIR, and raises / exits non-zero if Icarus fails or its output is not parsed):
- `python3 rtl/words.py N [SEL]`: the first N word16 of prbs_gen -> gearbox after reset,
  read from an Icarus run of `tb/tb_words.sv`; `words.word16_stream(n, sel)` in Python.
- `python3 rtl/chk.py FILE [SEL]`: FILE lines "hex_word count_flag"; prints
  `errors=E checked=C` from an Icarus run of prbs_chk (`tb/tb_chk.sv`);
  `chk.check(words32, count_flags, sel)` in Python.
- `python3 rtl/bench.py`: the `logic` bench. Runs the cocotb tests in `rtl/tests/`
  (`cocotb_*.py`, Icarus, fixed seed) and prints `failures = N` and `tests = N`
  (`python3 rtl/bench.py SUITE ...` runs only those suites). The suites: prbs_gen, gearbox,
  prbs_chk (alone); therm (tick, modloop and therm in `tb/tb_loop.sv`: the whole ramp
  0 → 189 → 0 at the product's 1 MHz, the step pairs, no wrap, clear and reset); bringup, regs,
  modloop, vcsel_ctrl (vcsel_ctrl in `tb/tb_vcsel_ctrl.sv`: clocks, a bias_ok stand-in, a
  sampler stand-in that loops word16 back into the checker, and `tb/th_watch.sv`, which counts
  every cycle in which more than one line moved, a line moved off the tick, or th was not a
  thermometer of its code). The suites that need no checker build vcsel_ctrl with CHK = 0:
  prbs_chk's counter logic costs about 0.1 ms of Icarus time a clk100 cycle.
- `python3 rtl/gen_table.py [--check]`: writes `table_init.svh` from the model (or, with
  --check, exits 1 if the committed file differs).
- `tests/test_logic_lint.py` (pytest): Verilator `--lint-only -Wall` (CHK = 1 and 0) with no
  warning (each waiver is a lint_off comment with its reason), Yosys (read_slang, synth,
  check -assert) with no warning and no latch, and the table's generator check.
- `rtl/tests/tracking_loop.py`: the tracking run's cocotb side (vcsel_ctrl in `tb/tb_vcsel_ctrl.sv`,
  CHK = 0, with the model's laser temperature and module monitor driving TEMP every tick);
  `model/tracking.py` runs it for `make tracking` and the `tracking` bench. It is not a suite of
  the logic bench.
- `prbs_ref.py`: the PRBS recurrences alone, the tests' reference.
- `tests/test_rtl_tools.py` (pytest) checks words.py and chk.py against it.
