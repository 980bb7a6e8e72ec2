# ------------------------------------------------------------------------------------------------
# md_post.py: the monitor sense bench's figures
# ------------------------------------------------------------------------------------------------
import math
import os
import re
import sys

# Start numpy's BLAS on one thread. Its thread pool cost 0.75 CPU-s at import, a quarter of a run.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

from bench.common import wavefile

UNIT_UA     = 4.0                   # set current a code
LEVEL_SPAN  = (0.05, 1.0)           # mA, the MPD's range for the MD level
RAMP_UP     = (0.5e-6, 22.5e-6)     # s, bench/md.sp's threshold ramps
RAMP_DOWN   = (22.5e-6, 44.5e-6)
STEP_UP     = 0.2005e-6             # s, the response steps' midpoints
STEP_DOWN   = 2.2005e-6
STEP_FACTOR = (0.98, 1.02)
RIPPLE_CODE = 113                   # the deck's own code: MD level and ripple
RIPPLE_FROM = 0.9e-6                # s, whole periods from here to the run's end are averaged
FAIL        = re.compile(r"^\s*error\b|no convergence|iteration limit|singular matrix|"
                         r"timestep too small|simulation\(s\) aborted|fatal|failed!", re.I)


class MdError(ValueError):
    pass


def read_log(text):
    """Set code, supply and the ripple case's lines from the deck's log; MdError on a failed run."""
    case, dc, periods = None, [], None
    for n, ln in enumerate(text.splitlines(), 1):
        if FAIL.search(ln):
            raise MdError(f"run.log line {n}: the simulation failed: {ln.strip()}")
        tok = ln.split()
        if not tok or tok[0] not in ("md_case", "md_ripple_dc", "md_ripple_periods"):
            continue
        try:
            vals = [float(x) for x in tok[1:]]
        except ValueError:
            raise MdError(f"run.log line {n}: unreadable: {ln.strip()}") from None
        if not all(math.isfinite(v) for v in vals):
            raise MdError(f"run.log line {n}: not a number: {ln.strip()}")
        if tok[0] == "md_case" and len(vals) == 2:
            case = (int(round(vals[0])), vals[1])
        elif tok[0] == "md_ripple_dc" and len(vals) == 3:
            dc.append(tuple(vals))
        elif tok[0] == "md_ripple_periods" and len(vals) == 2:
            periods = tuple(vals)
        else:
            raise MdError(f"run.log line {n}: unreadable: {ln.strip()}")
    if case is None:
        raise MdError("run.log has no 'md_case' line: the deck did not start")
    if case[0] < 1 or case[0] > 255 or not 1.0 < case[1] < 2.5:
        raise MdError(f"run.log: set code {case[0]} or supply {case[1]} V out of range")
    return case, dc, periods


def crossings(t, v, level):
    """Times where v crosses level, linearly interpolated, and their directions (+1 up, -1 down)."""
    s = v - level
    k = np.where((s[:-1] < 0) != (s[1:] < 0))[0]
    tc = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return tc, np.where(s[k + 1] > s[k], 1, -1)


def level(d):
    """Least and largest MD pad voltage over the MPD's 50 uA to 1 mA."""
    i, v = d["v(light)"], d["v(md_pad)"]
    if i.min() > LEVEL_SPAN[0] * 1.001 or i.max() < LEVEL_SPAN[1] * 0.999:
        raise MdError(f"md_level.dat spans {i.min():g} to {i.max():g} mA, not "
                      f"{LEVEL_SPAN[0]:g} to {LEVEL_SPAN[1]:g} mA")
    m = (i >= LEVEL_SPAN[0] * 0.999) & (i <= LEVEL_SPAN[1] * 1.001)
    return float(v[m].min()), float(v[m].max())


def threshold(d, set_ma, vhalf):
    """MPD current (mA) at every change of mon_hi on the rising and the falling ramp."""
    t, i, mon = d["time"], d["v(light)"], d["v(mon_hi)"]
    if t[-1] < RAMP_DOWN[1] * 0.999:
        raise MdError(f"md_ramp.dat ends at {t[-1] * 1e6:.2f} us, before the falling ramp does")
    tc, dirs = crossings(t, mon, vhalf)
    if mon[t <= RAMP_UP[0]].max() > vhalf:
        raise MdError("mon_hi is high before the rising ramp, 10 % below the set current")
    up = [(x, s) for x, s in zip(tc, dirs) if RAMP_UP[0] <= x <= RAMP_UP[1]]
    down = [(x, s) for x, s in zip(tc, dirs) if RAMP_DOWN[0] < x <= RAMP_DOWN[1]]
    if not any(s > 0 for _, s in up):
        raise MdError("mon_hi never rises on the rising ramp (threshold beyond +10 %)")
    if not any(s < 0 for _, s in down):
        raise MdError("mon_hi never falls on the falling ramp (threshold beyond -10 %)")
    edges = up + down
    currents = [float(np.interp(x, t, i)) for x, _ in edges]
    rise = currents[[s for _, s in edges].index(1)]
    fall = currents[len(up) + [s for _, s in down].index(-1)]
    worst = max(abs(c - set_ma) for c in currents) / set_ma * 100
    return {"rise_ma": rise, "fall_ma": fall, "worst_pct": worst, "edges": len(edges)}


def response(d, found_ma, vhalf):
    """Times from each step of the MPD current to mon_hi's change, and the filter's 63 % times."""
    t, i, mon = d["time"], d["v(light)"], d["v(mon_hi)"]
    vd = d["v(xdut.filt)"] - d["v(xdut.md_avg)"]
    if t[-1] < STEP_DOWN + 0.5e-6:
        raise MdError(f"md_step.dat ends at {t[-1] * 1e6:.2f} us, too soon after the second step")
    lo = float(np.interp(STEP_UP - 0.05e-6, t, i))
    hi = float(np.interp(STEP_DOWN - 0.05e-6, t, i))
    for got, f in ((lo, STEP_FACTOR[0]), (hi, STEP_FACTOR[1])):
        if abs(got / (found_ma * f) - 1) > 1e-3:
            raise MdError(f"the step level {got:.6g} mA is not {f:g} x the threshold found on the "
                          f"ramps ({found_ma:.6g} mA)")
    tc, dirs = crossings(t, mon, vhalf)
    if mon[t <= STEP_UP].max() > vhalf:
        raise MdError("mon_hi is high before the step up, 2 % below the threshold")
    rises = [x for x, s in zip(tc, dirs) if s > 0 and STEP_UP < x < STEP_DOWN]
    falls = [x for x, s in zip(tc, dirs) if s < 0 and x > STEP_DOWN]
    if not rises:
        raise MdError("mon_hi does not rise after the step to 2 % above the threshold")
    if not falls:
        raise MdError("mon_hi does not fall after the step back to 2 % below the threshold")
    t_up, t_down = rises[0] - STEP_UP, falls[0] - STEP_DOWN

    # filter: 63 % of the change of filt - md_avg; the step back ends at the first level
    v_lo = float(np.interp(STEP_UP - 0.005e-6, t, vd))
    v_hi = float(np.interp(STEP_DOWN - 0.005e-6, t, vd))
    taus = []
    for start, a, b in ((STEP_UP, v_lo, v_hi), (STEP_DOWN, v_hi, v_lo)):
        x, _ = crossings(t, vd, a + (1 - math.exp(-1)) * (b - a))
        x = x[x > start]
        if not len(x):
            raise MdError("filt - md_avg never reaches 63 % of its step")
        taus.append(x[0] - start)
    return {"up_s": t_up, "down_s": t_down, "tau_up_s": taus[0], "tau_down_s": taus[1]}


def ripple(d, dc, periods):
    """Shift of the filtered current's mean over whole PRBS7 periods against the DC run."""
    if len(dc) != 2:
        raise MdError(f"the ripple case printed {len(dc)} DC points, not 2")
    (i0, f0, m0), (i1, f1, m1) = sorted(dc)
    slope = ((f1 - m1) - (f0 - m0)) / (i1 - i0)          # V/mA
    if not (i1 > i0 and abs(slope) > 1e-3):
        raise MdError(f"the filter's DC slope {slope:g} V/mA is not usable")
    if periods is None:
        raise MdError("the ripple case printed no period")
    first, period = periods
    t, light = d["time"], d["v(light)"]
    vd = d["v(xdut.filt)"] - d["v(xdut.md_avg)"]
    k0 = math.ceil((RIPPLE_FROM - first) / period - 1e-9)
    k1 = math.floor((t[-1] - first) / period + 1e-9)
    if k1 - k0 < 4:
        raise MdError(f"the ripple run holds {max(k1 - k0, 0)} whole periods after "
                      f"{RIPPLE_FROM * 1e6:g} us (4 needed)")

    def mean(y, a, b):
        m = (t > a) & (t < b)
        ts = np.concatenate(([a], t[m], [b]))
        ys = np.concatenate(([np.interp(a, t, y)], y[m], [np.interp(b, t, y)]))
        return float(np.trapezoid(ys, ts) / (b - a))

    a, b = first + k0 * period, first + k1 * period
    light_mean = mean(light, a, b)
    if abs(light_mean / i0 - 1) > 1e-3:
        raise MdError(f"the light's mean over the periods, {light_mean:.6g} mA, is not the DC "
                      f"run's {i0:.6g} mA")
    shift = (mean(vd, a, b) - (f0 - m0)) / slope / i0 * 100
    half = first + (k0 + (k1 - k0) // 2) * period
    drift = (mean(vd, half, b) - mean(vd, a, half)) / slope / i0 * 100
    return {"shift_pct": shift, "drift_pct": drift, "periods": k1 - k0, "light_ma": light_mean}


def figures(where):
    try:
        text = open(os.path.join(where, "run.log"), errors="replace").read()
    except OSError as e:
        raise MdError(f"no run.log: {e}") from None
    (code, supply), dc, periods = read_log(text)
    set_ma = code * UNIT_UA * 1e-3
    vhalf = supply / 2
    out = {}
    ramp = wavefile.read(os.path.join(where, "md_ramp.dat"), ["time", "v(light)", "v(mon_hi)"],
                         MdError)
    th = threshold(ramp, set_ma, vhalf)
    out["threshold_error_pct"] = th["worst_pct"]
    out["threshold_rise_pct"] = (th["rise_ma"] / set_ma - 1) * 100
    out["threshold_fall_pct"] = (th["fall_ma"] / set_ma - 1) * 100
    out["threshold_edges"] = th["edges"]

    step = wavefile.read(os.path.join(where, "md_step.dat"),
                         ["time", "v(light)", "v(mon_hi)", "v(xdut.filt)", "v(xdut.md_avg)"],
                         MdError)
    rs = response(step, (th["rise_ma"] + th["fall_ma"]) / 2, vhalf)
    out["response_us"] = max(rs["up_s"], rs["down_s"]) * 1e6
    out["response_up_us"] = rs["up_s"] * 1e6
    out["response_down_us"] = rs["down_s"] * 1e6
    out["tau_min_us"] = min(rs["tau_up_s"], rs["tau_down_s"]) * 1e6
    out["tau_max_us"] = max(rs["tau_up_s"], rs["tau_down_s"]) * 1e6

    if code == RIPPLE_CODE:
        lv = wavefile.read(os.path.join(where, "md_level.dat"), ["v(light)", "v(md_pad)"],
                           MdError, min_rows=10)
        out["level_min_v"], out["level_max_v"] = level(lv)
        rp = wavefile.read(os.path.join(where, "md_ripple.dat"),
                           ["time", "v(light)", "v(xdut.filt)", "v(xdut.md_avg)"], MdError)
        r = ripple(rp, dc, periods)
        out["ripple_shift_pct"] = abs(r["shift_pct"])
        out["ripple_shift_signed_pct"] = r["shift_pct"]
        out["ripple_drift_pct"] = r["drift_pct"]
        out["ripple_periods"] = r["periods"]
    return out


def main():
    where = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        out = figures(where)
    except MdError as e:
        print(f"md_post: {e}", file=sys.stderr)
        sys.exit(1)
    for k, v in out.items():
        print(f"{k} = {v}" if isinstance(v, int) else f"{k} = {v + 0.0:.6g}")


if __name__ == "__main__":
    main()
