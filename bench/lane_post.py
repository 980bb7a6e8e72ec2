"""After a lane run: sample the laser, check the bits in the RTL checker, print the lane's figures.

Reads lane.dat (written by the deck's wrdata) in the run folder ($SIGNOFF_DIR under signoff, or the
folder given as the first argument). Prints errors, bits_checked, eye_height_mv, eye_width_ui,
power_mw, bias_error_pct and laser_min_ma as 'name = number' lines, and figures that no row judges:
rise_ps and fall_ps (the laser current's 20-80 % transition times), dj_pp_ps (the spread of its
crossings: deterministic jitter, peak to peak) and energy_pj_per_bit (lane power over 3.2 Gb/s).
Exits 1 when any of them can't be made (a missing or short waveform, a shut eye, a checker that did
not run).
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "rtl"))
import sampler  # noqa: E402

I_BIAS = 14e-3   # bench/laser.inc
BIT_RATE = 3.2e9  # b/s


def figures(run_dir):
    path = os.path.join(run_dir, "lane.dat")
    if not os.path.exists(path):
        raise sampler.SamplerError(f"no waveform {path}: the simulation did not finish")
    with open(path) as fh:
        names = fh.readline().split()
    data = np.loadtxt(path, skiprows=1)
    col = {n.lower(): k for k, n in enumerate(names)}
    need = ["time", "i(vlas)", "v(lasa)", "v(lask)", "v(vpwr)", "i(vsupply)"]
    missing = [n for n in need if n not in col]
    if missing:
        raise sampler.SamplerError(f"lane.dat lacks {missing} (has {names})")
    t = data[:, col["time"]]
    e = sampler.eye(t, data[:, col["i(vlas)"]],
                    data[:, col["v(lasa)"]] - data[:, col["v(lask)"]], I_BIAS)
    p = sampler.window_mean(t, -data[:, col["v(vpwr)"]] * data[:, col["i(vsupply)"]], e["window"])
    import chk
    ws = sampler.words(e["bits"])
    errors, checked = chk.check([w for w, _ in ws], [c for _, c in ws], sel=0)
    return e, {
        "errors": errors,
        "bits_checked": checked,
        "eye_height_mv": e["eye_height_v"] * 1e3,
        "eye_width_ui": e["eye_width_ui"],
        "power_mw": p * 1e3,
        "bias_error_pct": abs(e["laser_mean_a"] - I_BIAS) / I_BIAS * 100,
        "laser_min_ma": e["laser_min_a"] * 1e3,
        # figures that no row judges (README's lane table)
        "rise_ps": e["rise_s"] * 1e12,
        "fall_ps": e["fall_s"] * 1e12,
        "dj_pp_ps": e["dj_pp_s"] * 1e12,
        "energy_pj_per_bit": p / BIT_RATE * 1e12,
    }


def main():
    run_dir = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        e, f = figures(run_dir)
    except Exception as ex:  # a figure that can't be made fails the run
        print(f"lane post: {ex}", file=sys.stderr)
        sys.exit(1)
    print(f"eye centre {(e['phase_ui'] + 0.5) % 1:.3f} UI into each bit slot (slots counted from time 0); "
          f"counted window {e['window'][0]*1e9:.3f} to {e['window'][1]*1e9:.3f} ns")
    for k in ("errors", "bits_checked"):
        print(f"{k} = {int(f[k])}")
    for k in ("eye_height_mv", "eye_width_ui", "power_mw", "bias_error_pct", "laser_min_ma",
              "rise_ps", "fall_ps", "dj_pp_ps", "energy_pj_per_bit"):
        print(f"{k} = {f[k]:.4g}")


if __name__ == "__main__":
    main()
