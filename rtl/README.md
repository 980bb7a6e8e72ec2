# rtl — logic of the lane (this issue: prbs_gen, gearbox, prbs_chk)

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
  (`cocotb_*.py`, Icarus, fixed seed) and prints `failures = N` and `tests = N`.
- `prbs_ref.py`: the PRBS recurrences alone, the tests' reference.
- `tests/test_rtl_tools.py` (pytest) checks words.py and chk.py against it.
