# ------------------------------------------------------------------------------------------------
# bias_dac_post.py: the bias DAC bench's figures
# ------------------------------------------------------------------------------------------------
import os
import re
import sys

import numpy as np

from bench.common import terminals, wavefile
from bench.common.paths import BENCH, SPICE

DECK = os.path.join(BENCH, "bias_dac.sp")
BLOCKS = [os.path.join(SPICE, "bias_dac.sp"), os.path.join(SPICE, "pad_hv.sp")]
INSTANCES = ["xdac", "xpad"]
CODES = 256
PAD_REF = 1.2                          # the compliance figure's reference pad voltage
PAD_RANGE = (0.45, 3.465)
PAD_FILES = ["bias_dac_pad_low.dat", "bias_dac_pad_high.dat"]
POINTS = [f"bias_dac_op_{c}_{s}.raw" for c in (0, 255) for s in ("off", "on")]
FAIL = re.compile(r"^\s*error\b|no convergence|iteration limit|singular matrix|"
                  r"timestep too small|simulation\(s\) aborted|fatal", re.I)


class PostError(RuntimeError):
    pass


def check_log(text):
    for n, line in enumerate(text.splitlines(), 1):
        if FAIL.search(line):
            raise PostError(f"log line {n}: the simulation failed: {line.strip()}")
    if "bias_dac done" not in text:
        raise PostError("no 'bias_dac done': the deck did not finish")


def sink_by_code(path):
    """{code: sink current A} at the sweep's whole codes."""
    w = wavefile.read(path, ["v-sweep", "i(vpad)"], PostError)
    out = {}
    for c, i in zip(w["v-sweep"], -w["i(vpad)"]):
        if abs(c - round(c)) < 1e-6:
            out[int(round(c))] = float(i)
    missing = [c for c in range(CODES) if c not in out]
    if missing:
        raise PostError(f"{os.path.basename(path)}: codes missing: {missing[:10]}"
                        f"{' ...' if len(missing) > 10 else ''}")
    return out


def code_figures(sink):
    i = np.array([sink[c] for c in range(CODES)])
    steps = np.diff(i)
    return {
        "full_ma": i[-1] * 1e3,
        "step_min_ua": float(steps.min()) * 1e6,
        "step_max_ua": float(steps.max()) * 1e6,
        "zero_ua": i[0] * 1e6,
        "step_mean_ua": (i[-1] - i[0]) / (CODES - 1) * 1e6,
    }


def compliance(paths):
    """Largest change of the full-code current from its value at PAD_REF, in % of that value, over
    the pad sweeps in `paths`."""
    v, i = [], []
    for path in paths:
        w = wavefile.read(path, ["v-sweep", "i(vpad)"], PostError, min_rows=5)
        v.append(w["v-sweep"])
        i.append(-w["i(vpad)"])
    v, i = np.concatenate(v), np.concatenate(i)
    if v.min() > PAD_RANGE[0] + 1e-6 or v.max() < PAD_RANGE[1] - 1e-6:
        raise PostError(f"the pad sweeps cover {v.min():.3f} to {v.max():.3f} V, not "
                        f"{PAD_RANGE[0]} to {PAD_RANGE[1]} V")
    ref = np.nonzero(np.abs(v - PAD_REF) < 1e-6)[0]
    if len(ref) == 0:
        raise PostError(f"the pad sweeps have no point at {PAD_REF} V")
    i_ref = i[ref[0]]
    if not i_ref > 0:
        raise PostError(f"full-code current at {PAD_REF} V is {i_ref:g} A")
    return float(np.max(np.abs(i - i_ref)) / i_ref * 100), i_ref


def terminal_figures(run_dir, found):
    worst = {"thin": None, "thick": None}
    for name in POINTS:
        path = os.path.join(run_dir, name)
        if not os.path.exists(path):
            raise PostError(f"no {name}: the operating point did not run")
        names, data = terminals.read_raw(path)
        volts = terminals.node_voltages(names, data)
        for cls in worst:
            got = terminals.largest(found, volts, cls)
            if worst[cls] is None or got[0] > worst[cls][0]:
                worst[cls] = got
    return worst


def figures(run_dir, deck=DECK, blocks=BLOCKS):
    with open(os.path.join(run_dir, "run.log"), errors="replace") as fh:
        check_log(fh.read())
    fig = code_figures(sink_by_code(os.path.join(run_dir, "bias_dac_codes.dat")))
    comp, i_ref = compliance([os.path.join(run_dir, f) for f in PAD_FILES])
    cells = os.path.join(run_dir, "cells.spice")
    found = terminals.deck_devices(deck, INSTANCES, [cells] if os.path.exists(cells) else blocks)
    worst = terminal_figures(run_dir, found)
    return {
        "full_ma": fig["full_ma"],
        "step_min_ua": fig["step_min_ua"],
        "step_max_ua": fig["step_max_ua"],
        "compliance_pct": comp,
        "thin_max_v": worst["thin"][0],
        "thick_max_v": worst["thick"][0],

        # no row judges these
        "zero_ua": fig["zero_ua"],
        "step_mean_ua": fig["step_mean_ua"],
        "full_at_1v2_ma": i_ref * 1e3,
    }


def main():
    where = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        fig = figures(where)
    except (OSError, PostError, terminals.TerminalError) as e:
        print(f"bias_dac_post: {e}", file=sys.stderr)
        sys.exit(1)
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
