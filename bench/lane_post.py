# ------------------------------------------------------------------------------------------------
# lane_post.py: the lane bench's eye, errors and power
# ------------------------------------------------------------------------------------------------
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
from bench.common import sampler

I_BIAS   = 14e-3    # bench/stimulus/laser.inc
BIT_RATE = 3.2e9    # b/s
SINK     = ("i(vsink)", "v(pad)")     # bench/lane_bias.sp: the laser biased by bias_dac


def figures(run_dir):
    path = os.path.join(run_dir, "lane.dat")
    if not os.path.exists(path):
        raise sampler.SamplerError(f"no waveform {path}: the simulation did not finish")
    with open(path) as fh:
        names = fh.readline().split()
    data = np.loadtxt(path, skiprows=1)
    col = {n.lower(): k for k, n in enumerate(names)}
    need = ["time", "i(vlas)", "v(lasa)", "v(lask)", "v(vpwr)", "i(vsupply)", "i(vsense)",
            "v(pada_p)", "v(pada_n)", "v(padb_p)", "v(padb_n)", "v(die_avdd)", "v(die_vss)"]
    missing = [n for n in need if n not in col]
    if missing:
        raise sampler.SamplerError(f"lane.dat lacks {missing} (has {names})")
    t = data[:, col["time"]]

    # Behind bias_dac the laser's bias is the sink's operating point, which the run starts from.
    sink = [n for n in SINK if n in col]
    if sink and len(sink) != len(SINK):
        raise sampler.SamplerError(f"lane.dat holds {sink} of the sink's {list(SINK)}")
    i_bias = float(data[0, col["i(vlas)"]]) if sink else I_BIAS
    if not i_bias > 0:
        raise sampler.SamplerError(f"the laser carries {i_bias:.3g} A at the operating point")
    e = sampler.eye(t, data[:, col["i(vlas)"]],
                    data[:, col["v(lasa)"]] - data[:, col["v(lask)"]], i_bias)
    p = sampler.window_mean(t, -data[:, col["v(vpwr)"]] * data[:, col["i(vsupply)"]], e["window"])
    from rtl import chk
    ws = sampler.words(e["bits"])
    errors, checked = chk.check([w for w, _ in ws], [c for _, c in ws], sel=0)
    settle, lift = tails(t, {n: data[:, col[n]] for n in need}, e["window"])
    ripple = supply_ripple(t, data[:, col["v(die_avdd)"]] - data[:, col["v(die_vss)"]], e["window"])
    out = {
        "errors": errors,
        "bits_checked": checked,
        "eye_height_mv": e["eye_height_v"] * 1e3,
        "eye_width_ui": e["eye_width_ui"],
        "power_mw": p * 1e3,
        "bias_error_pct": abs(e["laser_mean_a"] - i_bias) / i_bias * 100,
        "laser_min_ma": e["laser_min_a"] * 1e3,
        "tail_settle_pct": settle,                   # vb through the DAC replica
        "supply_ripple_mv": ripple * 1e3,            # die avdd less vss, peak to peak

        # figures no row judges
        "rise_ps": e["rise_s"] * 1e12,               # 20-80 % of the laser current
        "fall_ps": e["fall_s"] * 1e12,
        "dj_pp_ps": e["dj_pp_s"] * 1e12,             # crossing spread, peak to peak
        "energy_pj_per_bit": p / BIT_RATE * 1e12,
        "tail_lift_pct": lift,                       # tails under data, worse path
    }
    if sink:
        out.update(held(t, data[:, col["i(vsink)"]], data[:, col["v(pad)"]], e["window"]))
    return e, out


def held(t, i_sink, v_pad, window):
    """The sink under data: its mean against its operating point, and the BIAS pad's lowest level."""
    t = np.asarray(t, float)
    i_sink = np.asarray(i_sink, float)
    v_pad = np.asarray(v_pad, float)
    if t[0] != 0.0:
        raise sampler.SamplerError(f"lane.dat starts at {t[0]:g} s, not at the operating point")
    if not (np.all(np.isfinite(i_sink)) and np.all(np.isfinite(v_pad))):
        raise sampler.SamplerError("the sink's current or the BIAS pad is not a number throughout")
    if not i_sink[0] > 0:
        raise sampler.SamplerError(f"the sink carries {i_sink[0]:.3g} A at the operating point")
    inside = (t >= window[0]) & (t <= window[1])
    return {
        "sink_op_ma": i_sink[0] * 1e3,
        "bias_shift_ua": abs(sampler.window_mean(t, i_sink, window) - i_sink[0]) * 1e6,
        "bias_pad_min_v": float(v_pad[inside].min()),
        "bias_pad_op_v": float(v_pad[0]),
    }


def supply_ripple(t, rail, window):
    """Peak to peak of the die's supply (avdd less vss, V) over the counted window."""
    t = np.asarray(t, float)
    rail = np.asarray(rail, float)
    inside = (t >= window[0]) & (t <= window[1])
    if inside.sum() < 2 or not np.all(np.isfinite(rail[inside])):
        raise sampler.SamplerError("the die's supply is missing or not a number over the counted bits")
    return float(np.ptp(rail[inside]))


def tails(t, v, window):
    """(tail_settle_pct, tail_lift_pct) over the window; v maps lane.dat's names to columns."""
    t = np.asarray(t, float)
    if t[0] != 0.0:
        raise sampler.SamplerError(f"lane.dat starts at {t[0]:g} s, not at the operating point")
    for name, y in v.items():
        if not np.all(np.isfinite(y)):
            raise sampler.SamplerError(f"lane.dat: {name} is not a number throughout")

    # settle: vb, the tails' one slow node, read through a replica DAC unit at a fixed drain
    # voltage, against the operating point (the first point)
    unit = np.asarray(v["i(vsense)"], float)
    if abs(unit[0]) < 1e-6:
        raise sampler.SamplerError(f"the DAC replica carries {unit[0]:.3g} A at the operating point: "
                                   "vb is not biased or the replica is not on it")
    settle = abs(sampler.window_mean(t, unit, window) / unit[0] - 1) * 100

    # lift: each path's drop across its two loads from the die's avdd, against the operating
    # point (the ratio cancels their resistance)
    lift = []
    for path in ("a", "b"):
        drop = 2 * v["v(die_avdd)"] - v[f"v(pad{path}_p)"] - v[f"v(pad{path}_n)"]
        if drop[0] <= 0:
            raise sampler.SamplerError(f"path {path.upper()}'s loads carry no current at the operating point")
        lift.append((sampler.window_mean(t, drop, window) / drop[0] - 1) * 100)
    return settle, max(lift, key=abs)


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
              "tail_settle_pct", "supply_ripple_mv", "rise_ps", "fall_ps", "dj_pp_ps", "energy_pj_per_bit",
              "tail_lift_pct", "sink_op_ma", "bias_shift_ua", "bias_pad_min_v", "bias_pad_op_v"):
        if k in f:
            print(f"{k} = {f[k]:.4g}")


if __name__ == "__main__":
    main()
