# ------------------------------------------------------------------------------------------------
# bias_pad_post.py: the BIAS pad bench's figures
# ------------------------------------------------------------------------------------------------
import math
import os
import re
import sys

import numpy as np

from bench.common import terminals
from bench.common.paths import BENCH, SPICE
from bench.generated import make_bias_pad_cases as cases_def

DECK = os.path.join(BENCH, "bias_pad.sp")
BLOCKS = [os.path.join(SPICE, "bias_dac.sp"), os.path.join(SPICE, "pad_hv.sp")]
INSTANCES = ["xdac", "xpad"]
T_STEP = cases_def.T_STEP_NS * 1e-9
FAIL = re.compile(r"^\s*error\b|no convergence|iteration limit|singular matrix|"
                  r"timestep too small|simulation\(s\) aborted|fatal", re.I)


class PostError(RuntimeError):
    pass


def number(word, line_no):
    try:
        v = float(word)
    except ValueError:
        raise PostError(f"log line {line_no}: '{word}' is not a number") from None
    if not math.isfinite(v):
        raise PostError(f"log line {line_no}: {word}")
    return v


def parse(text):
    """(leakage A, {vcc: peak gain}, {case: (pad V, sink A) at its end state}, [cases written])
    from the deck's log; PostError on a failed or short run."""
    leak, gain, end, written, done = None, {}, {}, [], False
    for n, line in enumerate(text.splitlines(), 1):
        if FAIL.search(line):
            raise PostError(f"log line {n}: the simulation failed: {line.strip()}")
        tok = line.split()
        if not tok:
            continue
        if tok[0] == "leak" and len(tok) == 2:
            leak = number(tok[1], n)
        elif tok[0] == "gain" and len(tok) == 3:
            gain[number(tok[1], n)] = number(tok[2], n)
        elif tok[0] == "end" and len(tok) == 4:
            end[tok[1]] = (number(tok[2], n), number(tok[3], n))
        elif tok[0] == "case" and len(tok) == 10:
            written.append(tok[1])
        elif line.strip() == "bias_pad done":
            done = True
    if not done:
        raise PostError("no 'bias_pad done': the deck did not finish")
    if leak is None:
        raise PostError("no leakage point in the log")
    if sorted(gain) != sorted(cases_def.VCC_LD.values()):
        raise PostError(f"port gain at VCC_LD {sorted(gain)}, expected "
                        f"{sorted(cases_def.VCC_LD.values())}")
    pairs = cases_def.carry_pairs()
    want = [c[0] for c in cases_def.cases()]
    missing = [c for c in want if c not in written or (c not in pairs and c not in end)]
    if missing:
        raise PostError(f"cases missing from the log: {', '.join(missing)}")
    return leak, gain, end, written


def excursion(t, sink, start, end):
    """How far (A) the sink current goes beyond both its end values from the edge on; 0 if never."""
    m = t >= T_STEP
    hi, lo = max(start, end), min(start, end)
    return max(0.0, float(sink[m].max()) - hi, lo - float(sink[m].min()))


def case_figures(path, found):
    names, data = terminals.read_raw(path)
    volts = terminals.node_voltages(names, data)
    if "time" not in names or "i(vsink)" not in names or "pad" not in volts:
        raise PostError(f"{os.path.basename(path)} lacks time, v(pad) or i(vsink)")
    t = data[:, names.index("time")]
    if t[-1] <= T_STEP:
        raise PostError(f"{os.path.basename(path)} ends at {t[-1] * 1e9:.0f} ns, before the edge")
    sink = data[:, names.index("i(vsink)")]
    thin = terminals.largest(found, volts, "thin")
    thick = terminals.largest(found, volts, "thick")
    return t, sink, volts["pad"], thin, thick


def figures(run_dir, deck=DECK, blocks=BLOCKS, keep=False):
    with open(os.path.join(run_dir, "run.log"), errors="replace") as fh:
        leak, gain, end, written = parse(fh.read())
    cells = os.path.join(run_dir, "cells.spice")
    found = terminals.deck_devices(deck, INSTANCES, [cells] if os.path.exists(cells) else blocks)
    pairs = cases_def.carry_pairs()
    waves = {}
    for name, *_ in cases_def.cases():
        path = os.path.join(run_dir, f"{name}.raw")
        if not os.path.exists(path):
            raise PostError(f"no {name}.raw: the case did not run")
        waves[name] = case_figures(path, found)
        if not keep:
            os.remove(path)
    for name, back in pairs.items():
        t, sink, pad, _, _ = waves[back]
        end[name] = (float(pad[0]), float(sink[0]))
    rows, pad_max, pad_min, thin, thick, carry = [], -math.inf, math.inf, None, None, None
    for name, kind, vcc, c0, c1, on0, on1, i0, i1, t_us in cases_def.cases():
        t, sink, pad, th, tk = waves[name]
        pad_end, sink_end = end[name]
        hi = max(float(pad.max()), pad_end)
        lo = min(float(pad.min()), pad_end)
        exc = excursion(t, sink, float(sink[0]), sink_end) if name in pairs else float("nan")
        rows.append((name, vcc, c0, c1, on0, on1, hi, lo, th[0], tk[0], float(sink[0]), sink_end,
                     exc, th[1]))
        pad_max, pad_min = max(pad_max, hi), min(pad_min, lo)
        thin = th if thin is None or th[0] > thin[0] else thin
        thick = tk if thick is None or tk[0] > thick[0] else thick
        if name in pairs and (carry is None or exc > carry[0]):
            carry = (exc, name)
    with open(os.path.join(run_dir, "bias_pad_cases.csv"), "w") as fh:
        fh.write("case,vcc_v,code0,code1,on0,on1,pad_max_v,pad_min_v,thin_max_v,thick_max_v,"
                 "sink0_ma,sink_end_ma,carry_excursion_ua,thin_worst\n")
        for r in rows:
            fh.write(f"{r[0]},{r[1]},{r[2]},{r[3]},{r[4]},{r[5]},{r[6]:.4f},{r[7]:.4f},{r[8]:.4f},"
                     f"{r[9]:.4f},{r[10] * 1e3:.5f},{r[11] * 1e3:.5f},{r[12] * 1e6:.2f},{r[13]}\n")
    return {
        "pad_max_v": pad_max,
        "pad_min_v": pad_min,
        "thin_max_v": thin[0],
        "carry_excursion_ua": carry[0] * 1e6,
        "peaking": max(gain.values()),
        "leak_ua": leak * 1e6,

        # no row judges these
        "thick_max_v": thick[0],
        "devices_checked": len(found),
    }


def main():
    where = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        fig = figures(where)
    except (OSError, PostError, terminals.TerminalError) as e:
        print(f"bias_pad_post: {e}", file=sys.stderr)
        sys.exit(1)
    for k, v in fig.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")


if __name__ == "__main__":
    main()
