# ------------------------------------------------------------------------------------------------
# bias_startup.py: bias block start-up bench and its post step
# ------------------------------------------------------------------------------------------------
import argparse
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
from bench.common import corner as _corner
from bench.common import spicerun

DECK = os.path.join(HERE, "bias_startup.sp")
PINS = ["ib_mux", "ib_a1", "ib_a2", "ib_a3", "ib_a4", "ib_b1", "ib_b2", "ib_b3", "ib_b4",
        "iref_dac", "iref_bias", "iref_md"]
REFS = ["iref_dac", "iref_bias", "iref_md"]
T_EN = 200.5e-9    # bias_en's 50 % point: low for 200 ns, then a 1 ns edge


def figures(path, vdd):
    d = np.loadtxt(path)
    t = d[:, 0]
    v = d[:, 1::2]             # wrdata's values: bias_en, bias_ok, twelve outputs, supply, ...
    ok = v[:, 1]
    n = len(PINS)
    cur = v[:, 2:2 + n]        # output currents, into the loads (A)
    ivdd = -v[:, 2 + n]
    out = {}
    off = (t > 100e-9) & (t < 199e-9)                # bias_en low
    out["off_max_ua"] = np.max(np.abs(cur[off])) * 1e6
    fin = cur[-1]
    for k, p in enumerate(PINS):
        out[p + "_ua"] = fin[k] * 1e6
    out["own_ua"] = (ivdd[-1] - fin.sum()) * 1e6     # the block's own supply current
    after = t > T_EN
    hi = np.where(after & (ok > vdd / 2))[0]
    out["t_ok_ns"] = (t[hi[0]] - T_EN) * 1e9 if hi.size else float("nan")
    ts = 0.0
    for k in range(len(PINS)):
        bad = np.where(after & (np.abs(cur[:, k] - fin[k]) > 0.02 * abs(fin[k])))[0]
        if bad.size:
            ts = max(ts, t[min(bad[-1] + 1, len(t) - 1)] - T_EN)
    out["t_settle_ns"] = ts * 1e9                    # the last output into 2 % of its final value
    out["ok_low_max_v"] = float(np.max(ok))          # for the run without iref
    return out


def post(run_dir):
    """Post step of signoff's bench bias: the run in run_dir, figures as 'name = number'."""
    wave = os.path.join(run_dir, "startup.txt")
    if not os.path.exists(wave):
        print(f"error: no {wave}: the run did not finish", file=sys.stderr)
        sys.exit(1)
    vdd = float(os.environ["SIGNOFF_VDD"])
    iref = float(os.environ["SIGNOFF_IREF_UA"])
    f = figures(wave, vdd)
    if iref > 0:
        ib = [f[p + "_ua"] for p in PINS if p not in REFS]
        f["ib_min_ua"], f["ib_max_ua"] = min(ib), max(ib)
        for k in ("t_ok_ns", "t_settle_ns", "off_max_ua", "ib_min_ua", "ib_max_ua", "iref_dac_ua",
                  "iref_bias_ua", "iref_md_ua", "own_ua"):
            if not np.isfinite(f[k]):
                print(f"error: {k} could not be measured (bias_ok never rose)", file=sys.stderr)
                sys.exit(1)
            print(f"{k} = {f[k]:.4g}")
    else:
        print(f"ok_without_iref = {int(f['ok_low_max_v'] > vdd / 2)}")
        print(f"ok_level_without_iref = {f['ok_low_max_v'] / vdd:.4g}")  # bias_ok's peak over vdd
        print(f"off_max_ua = {f['off_max_ua']:.4g}")


def main():
    ap = argparse.ArgumentParser(description="bias start-up bench at one corner")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--iref-missing", action="store_true", help="iref = 0 A")
    ap.add_argument("--iref-ua", type=float, default=100.0, help="iref in uA (default 100)")
    ap.add_argument("--out")
    ap.add_argument("--post", nargs="?", const=os.environ.get("SIGNOFF_DIR", "."),
                    help="print the figures of a run already made in this folder")
    a = ap.parse_args()
    if a.post is not None:
        post(a.post)
        return
    iref = 0.0 if a.iref_missing else a.iref_ua
    tag = a.corner + ("" if iref == 100.0 else f"_iref{iref:g}")
    out = a.out or os.path.join(ROOT, "build", "chain", "startup_" + tag)
    params = {"iref_ua": iref}
    rc, log = spicerun.run(DECK, a.corner, out, params=params)
    wave = os.path.join(out, "startup.txt")
    if rc != 0 or not os.path.exists(wave):
        sys.stderr.write(open(log).read()[-3000:])
        print(f"error: ngspice failed at {a.corner} (rc {rc}); log {log}", file=sys.stderr)
        sys.exit(1)
    vdd = _corner.corner(a.corner)[3]
    f = figures(wave, vdd)
    print(f"corner {a.corner} iref {iref:g} uA")
    for k, v in f.items():
        print(f"{k} {v:.4g}")


if __name__ == "__main__":
    main()
