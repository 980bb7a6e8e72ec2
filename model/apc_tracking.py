#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# apc_tracking.py: both loops against a laser temperature ramp
# ------------------------------------------------------------------------------------------------
import argparse
import math
import os
import shutil
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
from model import apc, optics, tracking
from rtl.tests.vctl import APC as STATE_APC, DATA as STATE_DATA, FAULT as STATE_FAULT  # noqa: F401
from rtl.tests.vctl import RUN as STATE_RUN, STATE_NAMES

# ---- the run ------------------------------------------------------------------------------------
CASES = ("ideal", "skewed", "setdrop", "open")
HOLD_US = 20.0          # us in RUN before the ramp, and at TEND after it
EVENT_AFTER_US = 20.0   # us into the ramp: the set points written to 0 (setdrop), the MPD lost (open)
WINDOW_US = 10.0        # us, the windows of the power and extinction-ratio means
MON_BEFORE = 12         # clk100 edges from the model's mon_hi to the next tick edge (two flops
                        # and the tick's sample need three)
LOCK_TICKS = 400 + 5    # APC_TIMEOUT and the settling ticks
MAX_TICKS = LOCK_TICKS + 189 + 2 * int(HOLD_US) + 1000 + 40    # the longest case, with margin
FAULT_AFTER_TICKS = 5   # ticks recorded after FAULT, then the run stops
BIAS_MAX = apc.BIAS_MAX

# ---- limits (printed beside the figures) --------------------------------------------------------
LIMITS = {"power_error_db": ("max", 0.2), "er_error_db": ("max", 0.5), "lock_us": ("max", 400.0),
          "zero_min_ma": ("min", 1.9), "fault_ticks": ("max", 70.0)}
FIGURES = {"ideal": ("power_error_db", "er_error_db", "lock_us", "zero_min_ma"),
           "skewed": ("power_error_db", "er_error_db", "lock_us", "zero_min_ma"),
           "setdrop": ("zero_min_ma",),
           "open": ("fault_ticks",)}

SIM_SOURCES = tracking.SIM_SOURCES
PNG = ROOT / "doc" / "apc_trace.png"


class RunError(RuntimeError):
    """A run or a check that could not be made: the command fails."""


class InputError(ValueError):
    """TSTART, TEND or CASE that the command does not take: exit 2."""


# ---- input --------------------------------------------------------------------------------------
def parse_inputs(tstart, tend, case):
    """(TSTART, TEND, CASE), or InputError with a one-line reason."""
    vals = []
    for name, text in (("TSTART", tstart), ("TEND", tend)):
        try:
            v = float(text)
        except (TypeError, ValueError):
            raise InputError(f"{name}={text} is not a number (degrees C)")
        if not math.isfinite(v):
            raise InputError(f"{name}={text} is not a number (degrees C)")
        if not tracking.T_MIN <= v <= tracking.T_MAX:
            raise InputError(f"{name}={text} is outside the rated range, {tracking.T_MIN:g} to "
                             f"{tracking.T_MAX:g} C")
        vals.append(v)
    if case not in CASES:
        raise InputError(f"CASE={case} is not one of {', '.join(CASES)}")
    return vals[0], vals[1], case


def other_end(tstart):
    """The signoff runs ramp from TSTART to the other end of the rated range."""
    return tracking.T_MAX if tstart <= tracking.T_MIN else tracking.T_MIN


# ---- the simulation -----------------------------------------------------------------------------
def simulate(work, tstart, tend, case):
    """Runs rtl/tests/apc_run.py under cocotb in work; returns the record's lines."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RunError(f"{tool} not found")
    try:
        from cocotb_tools.runner import get_runner
        from rtl import bench as logic_bench
    except Exception as ex:   # noqa: BLE001
        raise RunError(f"cocotb runner unavailable: {ex!r}")
    work = Path(work).resolve()
    shutil.rmtree(work / "cocotb" / "apc", ignore_errors=True)
    record = work / "record.txt"
    if record.exists():
        record.unlink()
    # Icarus takes TMPDIR, TMP or TEMP as its temporary folder, and Make exports any that are
    # given on its command line.
    os.environ.update(tracking.tool_env(work))
    env = {"APC_CASE": case, "APC_TSTART": repr(tstart), "APC_TEND": repr(tend),
           "APC_RECORD": str(record)}
    try:
        n, failed = logic_bench.run_suite(lambda: get_runner("icarus"), work, "apc", SIM_SOURCES,
                                          "tb_vcsel_ctrl", "rtl.tests.apc_run", {"CHK": 0}, env)
    except logic_bench.CannotRun as ex:
        raise RunError(f"the simulation failed: {ex}")
    if n != 1 or failed:
        raise RunError(f"the cocotb test did not pass ({n} results, {failed} failed); see "
                       f"{work}/cocotb/apc/sim.log")
    if not record.is_file():
        raise RunError(f"the simulation wrote no record ({record})")
    return record.read_text().splitlines()


def parse_record(lines):
    """The record of rtl/tests/apc_run.py; any line not parsed fails."""
    # record lines
    #   case NAME TSTART TEND
    #   enable T_NS                          CTRL.enable landed
    #   tick T_NS LASER_C TEMP8 STATE BIAS BIAS_ON MOD GOAL S_CODE DRV_EN TH_CLEAR MON_S
    #   ramp T_NS                            the laser's ramp starts
    #   event CASE T_NS                      the set points to 0, or the MPD lost
    #   biasoff T_NS                         bias_on fell
    #   end TICKS FLAGS
    rec = {"case": None, "enable": None, "ticks": [], "ramp": None, "event": None, "biasoff": [],
           "end": None}
    for n, line in enumerate(lines, 1):
        w = line.split()
        try:
            if not w:
                raise ValueError("empty line")
            if w[0] == "case" and len(w) == 4 and rec["case"] is None:
                rec["case"] = (w[1], float(w[2]), float(w[3]))
            elif w[0] == "enable" and len(w) == 2 and rec["enable"] is None:
                rec["enable"] = float(w[1])
            elif w[0] == "tick" and len(w) == 13:
                rec["ticks"].append((float(w[1]), float(w[2])) + tuple(int(x) for x in w[3:]))
            elif w[0] == "ramp" and len(w) == 2 and rec["ramp"] is None:
                rec["ramp"] = float(w[1])
            elif w[0] == "event" and len(w) == 3 and rec["event"] is None:
                rec["event"] = (w[1], float(w[2]))
            elif w[0] == "biasoff" and len(w) == 2:
                rec["biasoff"].append(float(w[1]))
            elif w[0] == "end" and len(w) == 3 and rec["end"] is None:
                rec["end"] = (int(w[1]), int(w[2]))
            else:
                raise ValueError("not a record line")
        except ValueError as ex:
            raise RunError(f"record line {n} not parsed ({ex}): {line!r}")
    if rec["case"] is None or rec["enable"] is None or rec["end"] is None or not rec["ticks"]:
        raise RunError("the record is incomplete (no case, enable, ticks or end line)")
    return rec


# ---- the figures --------------------------------------------------------------------------------
def laser_rows(rec):
    """Per tick: t, T, bias (A), modulation code, P1, P0, mean (W), zero current (A)."""
    rows = []
    for t, t_c, _, st, bias, on, mod, *_ in rec["ticks"]:
        i_bias = apc.bias_current(bias, on == 1)
        p1, p0, mean = optics.levels(i_bias, mod, t_c)
        rows.append((t, t_c, i_bias, mod, p1, p0, mean, i_bias - mod * optics.MOD_LSB, st))
    return rows


def windows(rows, t_from, t_to):
    """Means over every WINDOW_US window (one a tick) inside [t_from, t_to]: (t_end, P, P1, P0)."""
    n = int(round(WINDOW_US / tracking.TICK_US))
    sel = [r for r in rows if t_from - 1e-6 <= r[0] <= t_to + 1e-6]
    out = []
    for k in range(n, len(sel) + 1):
        part = sel[k - n:k]
        out.append((part[-1][0], sum(r[6] for r in part) / n, sum(r[4] for r in part) / n,
                    sum(r[5] for r in part) / n))
    return out


def db(x):
    return 10.0 * math.log10(x)


def evaluate(rec):
    """The case's figures and the data behind them; RunError where the run fell short."""
    case, tstart, tend = rec["case"]
    ticks = rec["ticks"]
    rows = laser_rows(rec)
    fig = {"case": case, "tstart": tstart, "tend": tend, "rows": rows}

    # lock: the first tick edge that leaves APC for DATA
    locks = [r for r in ticks if r[3] == STATE_DATA]
    if not locks:
        raise RunError(f"the bias loop never locked (no DATA after APC); last state "
                       f"{STATE_NAMES[ticks[-1][3]] if ticks[-1][3] < len(STATE_NAMES) else ticks[-1][3]}")
    t_lock = locks[0][0]
    fig["lock_us"] = (t_lock - rec["enable"]) / 1e3
    fig["t_lock"] = t_lock

    if rec["ramp"] is None:
        raise RunError("the run never reached its ramp (no hold in RUN)")
    t_r = rec["ramp"]
    t_end_ramp = t_r + abs(tend - tstart) / tracking.RAMP * 1e3
    fig["t_ramp"] = t_r

    # reference: the 20 us before the ramp
    ref = [r for r in rows if t_r - HOLD_US * 1e3 <= r[0] < t_r]
    if len(ref) < int(HOLD_US / tracking.TICK_US):
        raise RunError(f"only {len(ref)} ticks before the ramp")
    p_ref = sum(r[6] for r in ref) / len(ref)
    er_ref = sum(r[4] for r in ref) / sum(r[5] for r in ref)
    fig["p_ref_mw"] = p_ref * 1e3
    fig["er_ref_db"] = db(er_ref)

    # power and extinction ratio over the ramp and the hold after it
    if case in ("ideal", "skewed"):
        t_last = ticks[-1][0]
        if t_last < t_end_ramp + HOLD_US * 1e3 - tracking.TICK_US * 1e3:
            raise RunError(f"the run ended at {t_last / 1e3:.1f} us, before the ramp and its hold")
        left = [r for r in ticks if r[0] >= t_r and r[3] != STATE_RUN]
        if left:
            raise RunError(f"the logic left RUN during the ramp (state {STATE_NAMES[left[0][3]]} at "
                           f"{left[0][0] / 1e3:.1f} us)")
        win = windows(rows, t_r, t_last)
        pe = max(win, key=lambda w: abs(db(w[1] / p_ref)))
        ee = max(win, key=lambda w: abs(db(w[2] / w[3]) - db(er_ref)))
        fig["power_error_db"] = abs(db(pe[1] / p_ref))
        fig["power_at"] = pe[0]
        fig["er_error_db"] = abs(db(ee[2] / ee[3]) - db(er_ref))
        fig["er_at"] = ee[0]
        fig["windows"] = win

    # zeros from lock to the end
    after = [r for r in rows if r[0] >= t_lock]
    z = min(after, key=lambda r: r[7])
    fig["zero_min_ma"] = z[7] * 1e3
    fig["zero_at"] = z[0]

    # the MPD open: from the code's first reaching BIAS_MAX to bias_on and drv_en low, th clear
    if case == "open":
        if rec["event"] is None:
            raise RunError("the MPD was never opened")
        t_open = rec["event"][1]
        at_max = [r for r in ticks if r[0] >= t_open and r[4] == BIAS_MAX]
        if not at_max:
            raise RunError("the bias code never reached BIAS_MAX with the MPD open")
        t_max = at_max[0][0]
        dark = [r for r in ticks if r[0] > t_max and r[5] == 0 and r[9] == 0 and r[10] == 1]
        offs = [t for t in rec["biasoff"] if t > t_max]
        if not dark or not offs:
            raise RunError("bias_on, drv_en and th never all fell after BIAS_MAX")
        if ticks[-1][3] != STATE_FAULT or not rec["end"][1] & 0x40:
            raise RunError("the run did not end in FAULT with LASER_FAULT")
        fig["fault_ticks"] = (offs[0] - t_max) / (tracking.TICK_US * 1e3)
        fig["t_max"] = t_max
    return fig


# ---- output -------------------------------------------------------------------------------------
def judge(name, value):
    kind, lim = LIMITS[name]
    ok = value <= lim if kind == "max" else value >= lim
    return f"{'meets' if ok else 'MISSES'} {'<=' if kind == 'max' else '>='} {lim:g}"


def history(rec, fig):
    """The printed history: lock, each change of either code, the figures against their limits."""
    out = []
    case, tstart, tend = rec["case"]
    out.append(f"locked {fig['lock_us']:.1f} us after enable at {tstart:g} C")
    out.append(f"{'time us':>9} {'laser C':>8} {'state':>6} {'bias':>5} {'mA':>6} {'mod':>4} "
               f"{'goal':>4} {'s_code':>6}")
    prev = None
    for t, t_c, _, st, bias, on, mod, goal, s_code, *_ in rec["ticks"]:
        key = (st, bias, mod, s_code)
        if prev is None or key[0] != prev[0] or abs(key[1] - prev[1]) >= 4 or key[2] != prev[2] or \
                key[3] != prev[3]:
            name = STATE_NAMES[st] if st < len(STATE_NAMES) else str(st)
            out.append(f"{t / 1e3:9.2f} {t_c:8.3f} {name:>6} {bias:5d} "
                       f"{apc.bias_current(bias, on == 1) * 1e3:6.3f} {mod:4d} {goal:4d} {s_code:6d}")
            prev = key
    out.append("(a line for each change of state, modulation code or set code, and each bias move "
               "of 4 codes or more)")
    for name in FIGURES[case]:
        out.append(f"{name} = {fig[name]:.4g}  ({judge(name, fig[name])})")
    return out


def plot(path, fig):
    """The training trace: bias and modulation codes, power and extinction ratio against time."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = fig["rows"]
    t0 = fig["t_lock"]
    x = [(r[0] - t0) / 1e3 for r in rows]
    f, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    a1.plot(x, [r[2] / apc.BIAS_LSB for r in rows], color="C0", lw=0.9, label="bias code")
    a1.plot(x, [r[3] for r in rows], color="C1", lw=0.9, label="modulation code")
    a1.set_ylabel("code")
    a1.grid(True, lw=0.3)
    a1b = a1.twinx()
    a1b.plot(x, [r[1] for r in rows], color="0.6", lw=0.8, label="laser temperature")
    a1b.set_ylabel("laser temperature (C)", color="0.4")
    h1, l1 = a1.get_legend_handles_labels()
    h2, l2 = a1b.get_legend_handles_labels()
    a1.legend(h1 + h2, l1 + l2, fontsize=7, loc="upper left")
    p_ref = fig["p_ref_mw"]
    a2.plot(x, [db(r[6] * 1e3 / p_ref) if r[6] > 0 else float("nan") for r in rows], color="C0",
            lw=0.7, label="power against lock (dB)")
    a2.plot(x, [db(r[4] / r[5]) - fig["er_ref_db"] if r[5] > 0 else float("nan") for r in rows],
            color="C2", lw=0.7, label="extinction ratio against lock (dB)")
    for y in (-0.2, 0.2):
        a2.axhline(y, color="C3", lw=0.6, ls="--")
    a2.set_ylim(-1.0, 1.0)
    a2.set_ylabel("dB")
    a2.set_xlabel("time after lock (us)")
    a2.grid(True, lw=0.3)
    a2.legend(fontsize=7, loc="lower right")
    title = (f"bias loop, case {fig['case']}: {fig['tstart']:g} -> {fig['tend']:g} C at "
             f"{tracking.RAMP * 1e3:g} C/ms")
    if "power_error_db" in fig:
        title += (f"\npower within {fig['power_error_db']:.3f} dB, extinction ratio within "
                  f"{fig['er_error_db']:.3f} dB (10 us windows)")
    a1.set_title(title, fontsize=8)
    f.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    f.savefig(path, metadata={"Software": None})
    plt.close(f)


def main():
    ap = argparse.ArgumentParser(description="both loops against a laser temperature ramp")
    ap.add_argument("--tstart", default="-40")
    ap.add_argument("--tend", default="85")
    ap.add_argument("--case", default="ideal")
    ap.add_argument("--signoff", action="store_true",
                    help="the command bench: SIGNOFF_CASE and SIGNOFF_TSTART, figures only")
    a = ap.parse_args()
    name = "apc_tracking" if a.signoff else "make apc"
    try:
        if a.signoff:
            ts = os.environ.get("SIGNOFF_TSTART", "")
            tstart, _, case = parse_inputs(ts, ts, os.environ.get("SIGNOFF_CASE", ""))
            tend = other_end(tstart)
        else:
            tstart, tend, case = parse_inputs(a.tstart, a.tend, a.case)
    except InputError as ex:
        print(f"{name}: {ex}", file=sys.stderr)
        return 2
    if a.signoff:
        work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "apc" / "signoff")
    else:
        work = ROOT / "build" / "apc" / f"{case}_{tstart:g}_{tend:g}"
    work.mkdir(parents=True, exist_ok=True)
    t_wall = time.time()
    try:
        rec = parse_record(simulate(work, tstart, tend, case))
        fig = evaluate(rec)
    except RunError as ex:
        print(f"{name}: {ex}", file=sys.stderr)
        return 1
    if a.signoff:
        # the trace stays in the run folder, so that make datasheet draws this run's
        plot(work / PNG.name, fig)
        for k in FIGURES[case]:
            print(f"{k} = {fig[k]:.4f}")
        print(f"apc_tracking: {case} {tstart:g} -> {tend:g} C, {time.time() - t_wall:.0f} s wall, "
              f"{tracking.cpu_s():.0f} CPU-s; run folder {work}", file=sys.stderr)
        return 0
    print(f"apc: vcsel_ctrl (Icarus, CHK = 0) with the optics model in both loops, case {case}, "
          f"{tstart:g} -> {tend:g} C at {tracking.RAMP * 1e3:g} C/ms")
    for line in history(rec, fig):
        print(line)
    png = PNG if (tstart, tend, case) == (-40.0, 85.0, "skewed") else work / PNG.name
    plot(png, fig)
    print(f"wrote {png.relative_to(ROOT)}; {time.time() - t_wall:.0f} s wall, "
          f"{tracking.cpu_s():.0f} CPU-s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
