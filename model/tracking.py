#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# tracking.py: the modulation loop against a laser temperature ramp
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
RTL = ROOT / "rtl"
from model import optics
from rtl.simrun import VCSEL_CTRL, tool_env                 # the product logic's sources
from rtl.tests.vctl import RUN as STATE_RUN, STATE_NAMES   # the logic's states

# ---- the run ------------------------------------------------------------------------------------
T_MIN, T_MAX = -40.0, 85.0      # C, the rated range; TSTART and TEND lie within it
TSTART, TEND = -40.0, 85.0      # C, the default command and the signoff run
RAMP = 0.125                    # C/us, 125 C per millisecond
TICK_US = 1.0                   # us, the loop's tick: clk100 / 100 (rtl/tick.sv)
CLK_NS = 10.0                   # ns, clk100
TICK_CYCLES = 100               # clk100 cycles a tick (rtl/tick.sv)

# ---- the module monitor -------------------------------------------------------------------------
MONITOR_US = 1.0                # us between TEMP writes, equal to the tick
WRITE_BEFORE = 7                # clk100 edges from a TEMP write to the next tick edge: modloop's
                                # target (7 register stages from TEMP) misses that tick's step by
                                # one edge, the worst phase of the monitor against the tick
TEMP_LSB = 0.125                # C, TEMP is 1/8 C in signed 12 bits (register map)
T_CONV = 1.0                    # us, a reading is written one conversion after it was taken
                                # (assumed: a pipelined monitor, one period to convert)
MON_BEFORE = 12                 # clk100 edges from the MPD model's mon_hi to the next tick edge
                                # (two flops and the tick's sample need three)

# ---- the run's bounds ---------------------------------------------------------------------------
CONVERGE_TICKS = 600            # ticks from enable to RUN with code = goal at TSTART: the bring-up
                                # (about 5 us), APC's lock (APC_TIMEOUT, 400 ticks, at most) and a
                                # ramp from 0 of at most 189 codes, one a tick
HOLD_END_US = 20.0              # us held at TEND after the ramp, so that the loop's last moves count

# ---- the logic's table --------------------------------------------------------------------------
N_ENTRIES, TABLE_T0, TABLE_DT, Q_FRAC = 33, -40.0, 4.0, 16     # Q8.4 entries at -40 + 4k C

SIM_SOURCES = VCSEL_CTRL + ["tb/th_watch.sv", "tb/tb_vcsel_ctrl.sv"]   # the logic bench's harness
PNG = ROOT / "doc" / "training_trace.png"


class RunError(RuntimeError):
    """A run or a check that could not be made: the command fails."""


class InputError(ValueError):
    """TSTART or TEND that the command does not take: exit 2."""


# ---- the model's equations ----------------------------------------------------------------------
class Laser:
    """The laser's true temperature against simulation time (ns)."""

    def __init__(self, tstart, tend):
        self.tstart, self.tend = float(tstart), float(tend)
        self.t_r = None

    def start_ramp(self, t_ns):
        self.t_r = float(t_ns)

    def ramp_end_ns(self):
        return self.t_r + abs(self.tend - self.tstart) / RAMP * 1e3

    def temp(self, t_ns):
        # T(t) = TSTART up to t_r, then TSTART +- RAMP (t - t_r) until TEND, either way
        if self.t_r is None or t_ns <= self.t_r:
            return self.tstart
        step = RAMP * (t_ns - self.t_r) * 1e-3
        if self.tend >= self.tstart:
            return min(self.tstart + step, self.tend)
        return max(self.tstart - step, self.tend)


def quantise(t_c):
    """TEMP's value for a temperature: the nearest 1/8 C (halves up), signed."""
    return math.floor(t_c / TEMP_LSB + 0.5)


class Monitor:
    """The module monitor: TEMP(t) = quantise(T(t - T_CONV))."""

    def __init__(self, laser):
        self.laser = laser

    def reading(self, t_ns):
        # No offset or gradient between laser and sensor: an offset is the module's calibration.
        return quantise(self.laser.temp(t_ns - T_CONV * 1e3))


def table_code(t_c, table_q):
    """The table's code at t_c: entries table_q (Q8.4) at -40 + 4k C, linear in between."""
    if len(table_q) != N_ENTRIES:
        raise ValueError(f"{len(table_q)} table entries, not {N_ENTRIES}")
    x = (t_c - TABLE_T0) / TABLE_DT
    if not 0.0 <= x <= N_ENTRIES - 1:
        raise ValueError(f"{t_c} C is outside the table ({TABLE_T0} to "
                         f"{TABLE_T0 + TABLE_DT * (N_ENTRIES - 1)} C)")
    k = min(int(x), N_ENTRIES - 2)
    f = x - k

    # table(T) = (q[k] (1 - f) + q[k+1] f) / 16 at the true T, not quantised
    return (table_q[k] * (1.0 - f) + table_q[k + 1] * f) / Q_FRAC


# ---- input --------------------------------------------------------------------------------------
def parse_range(tstart, tend):
    """(TSTART, TEND) as numbers, or InputError with a one-line reason."""
    vals = []
    for name, text in (("TSTART", tstart), ("TEND", tend)):
        try:
            v = float(text)
        except (TypeError, ValueError):
            raise InputError(f"{name}={text} is not a number (degrees C)")
        if not math.isfinite(v):
            raise InputError(f"{name}={text} is not a number (degrees C)")
        if not T_MIN <= v <= T_MAX:
            raise InputError(f"{name}={text} is outside the rated range, {T_MIN:g} to {T_MAX:g} C")
        vals.append(v)
    if vals[1] <= vals[0]:
        raise InputError(f"TEND={tend} is not above TSTART={tstart}: the ramp runs up from TSTART "
                         f"to TEND, and an equal pair ramps nothing")
    return vals[0], vals[1]


# ---- the simulation -----------------------------------------------------------------------------
def simulate(work, tstart, tend):
    """Runs rtl/tests/tracking_loop.py under cocotb in work; returns the record's lines."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RunError(f"{tool} not found")
    try:
        from cocotb_tools.runner import get_runner
        from rtl import bench as logic_bench
    except Exception as ex:   # noqa: BLE001
        raise RunError(f"cocotb runner unavailable: {ex!r}")
    work = Path(work)
    shutil.rmtree(work / "cocotb" / "tracking", ignore_errors=True)
    record = work / "record.txt"
    if record.exists():
        record.unlink()
    # Set TMPDIR, TMP and TEMP to the run folder: Icarus takes any of them as its temporary
    # folder, and Make exports any that are given on its command line.
    os.environ.update(tool_env(work))
    env = {"TRACKING_TSTART": repr(tstart), "TRACKING_TEND": repr(tend),
           "TRACKING_RECORD": str(record)}
    try:
        n, failed = logic_bench.run_suite(lambda: get_runner("icarus"), work, "tracking", SIM_SOURCES,
                                          "tb_vcsel_ctrl", "rtl.tests.tracking_loop", {"CHK": 0}, env)
    except logic_bench.CannotRun as ex:
        raise RunError(f"the simulation failed: {ex}")
    if n != 1 or failed:
        raise RunError(f"the cocotb test did not pass ({n} results, {failed} failed); see "
                       f"{work}/cocotb/tracking/sim.log")
    if not record.is_file():
        raise RunError(f"the simulation wrote no record ({record})")
    return record.read_text().splitlines()


def parse_record(lines):
    """The record of rtl/tests/tracking_loop.py; any line not parsed fails."""
    # record lines
    #   table Q0 .. Q32              TABLE0..32 as read from the registers
    #   tick T_NS LASER_C TEMP8 GOAL CODE STATE
    #   bias T_NS BIAS_CODE S_CODE   the bias loop's codes after the same tick
    #   converged T_NS TICKS         RUN with code = goal read here; the ramp starts
    #   noconverge TICKS             no convergence within the bound; the run stopped
    #   end FLAGS MULTI OFFTICK NOTHERM STEPS
    rec = {"ticks": [], "bias": [], "table": None, "converged": None, "noconverge": None,
           "end": None}
    for n, line in enumerate(lines, 1):
        w = line.split()
        try:
            if not w:
                raise ValueError("empty line")
            if w[0] == "table" and len(w) == 1 + N_ENTRIES and rec["table"] is None:
                rec["table"] = [int(x) for x in w[1:]]
            elif w[0] == "tick" and len(w) == 7:
                rec["ticks"].append((float(w[1]), float(w[2]), int(w[3]), int(w[4]), int(w[5]),
                                     int(w[6])))
            elif w[0] == "bias" and len(w) == 4:
                rec["bias"].append((float(w[1]), int(w[2]), int(w[3])))
            elif w[0] == "converged" and len(w) == 3 and rec["converged"] is None:
                rec["converged"] = (float(w[1]), int(w[2]))
            elif w[0] == "noconverge" and len(w) == 2:
                rec["noconverge"] = int(w[1])
            elif w[0] == "end" and len(w) == 6 and rec["end"] is None:
                rec["end"] = [int(x) for x in w[1:]]
            else:
                raise ValueError("not a record line")
        except ValueError as ex:
            raise RunError(f"record line {n} not parsed ({ex}): {line!r}")
    if rec["table"] is None or rec["end"] is None or not rec["ticks"]:
        raise RunError("the record is incomplete (no table, no ticks or no end line)")
    return rec


def evaluate(rec, tstart, tend):
    """The figures of one record; RunError if the loop did not converge or the ramp fell short."""
    if rec["noconverge"] is not None or rec["converged"] is None:
        raise RunError(f"the loop did not converge at TSTART = {tstart:g} C within "
                       f"{CONVERGE_TICKS} ticks of enable")
    t_r, conv_ticks = rec["converged"]
    if conv_ticks > CONVERGE_TICKS:
        raise RunError(f"converged after {conv_ticks} ticks, over the bound of {CONVERGE_TICKS}")
    table = rec["table"]
    ticks = [r for r in rec["ticks"] if r[0] >= t_r]
    if len(ticks) < 2 or ticks[0][0] != t_r:
        raise RunError("the record holds no ramp after convergence")
    for a, b in zip(ticks, ticks[1:]):
        if abs(b[0] - a[0] - TICK_US * 1e3) > 1e-6:
            raise RunError(f"ticks at {a[0]:.0f} and {b[0]:.0f} ns are not {TICK_US:g} us apart")
    if ticks[0][5] != STATE_RUN or ticks[0][3] != ticks[0][4]:
        raise RunError("the ramp started before the loop had converged")

    # the record against the model's ramp and monitor
    laser = Laser(tstart, tend)
    laser.start_ramp(t_r)
    monitor = Monitor(laser)
    for t, t_c, temp8, *_ in ticks[1:]:
        if abs(t_c - laser.temp(t)) > 1e-9 or temp8 != monitor.reading(t - WRITE_BEFORE * CLK_NS):
            raise RunError(f"at {t:.0f} ns the record's laser temperature {t_c} C or TEMP {temp8} is "
                           f"not the model's ({laser.temp(t)} C, "
                           f"{monitor.reading(t - WRITE_BEFORE * CLK_NS)})")
    span = max(r[1] for r in ticks) - ticks[0][1]
    hold_ns = ticks[-1][0] - (t_r + (tend - tstart) / RAMP * 1e3)
    if span < tend - tstart - 1e-9 or hold_ns < HOLD_END_US * 1e3 - 1e-6:
        raise RunError(f"the ramp covered {span:.3f} C of {tend - tstart:g} C and held "
                       f"{hold_ns / 1e3:.1f} us at TEND: it did not cover its span")

    # error = code - table(T) at both ends of every tick interval; T rises monotonically, so
    # these are the interval's extremes
    rows = []          # per tick interval: t, T at start, T at end, temp8, goal, code, state
    worst = (-1.0, None)
    worst_exact = (-1.0, None)
    for a, b in zip(ticks, ticks[1:]):
        t, t_a, temp8, goal, code, st = a
        t_b = b[1]                      # T just before the next tick: T is continuous
        for tt, tc in ((t, t_a), (b[0], t_b)):
            e = code - table_code(tc, table)
            ex = code - optics.code_target(tc)
            if abs(e) > worst[0]:
                worst = (abs(e), (tt, tc, code, table_code(tc, table), e, tt != t))
            if abs(ex) > worst_exact[0]:
                worst_exact = (abs(ex), (tt, tc, code, optics.code_target(tc), ex, tt != t))
        rows.append((t, t_a, t_b, temp8, goal, code, st))
    left_run = [r for r in ticks if r[5] != STATE_RUN]
    return {"t_r": t_r, "conv_ticks": conv_ticks, "span": span, "rows": rows, "worst": worst,
            "worst_exact": worst_exact, "left_run": left_run, "ticks": ticks, "table": table}


# ---- output -------------------------------------------------------------------------------------
def state_name(st):
    return STATE_NAMES[st] if 0 <= st < len(STATE_NAMES) else f"state {st}"


def history(rec, fig, tstart, tend):
    """The command's printed history: convergence, each code change over the ramp, the figures."""
    out = []
    pre = [r for r in rec["ticks"] if r[0] < fig["t_r"]]
    first = fig["ticks"][0]
    out.append(f"converged at {tstart:g} C: RUN with code {first[4]} = goal {first[3]} read at "
               f"{fig['t_r'] / 1e3:.2f} us, {fig['conv_ticks']} ticks after enable (bound "
               f"{CONVERGE_TICKS}); the bring-up ramp took the code from "
               f"{pre[0][4] if pre else 0} to {first[4]} one code a tick")
    t_end = fig["t_r"] + (tend - tstart) / RAMP * 1e3
    out.append(f"ramp: {tstart:g} -> {tend:g} C at {RAMP * 1e3:g} C/ms from {fig['t_r'] / 1e3:.2f} to "
               f"{t_end / 1e3:.2f} us, then held {HOLD_END_US:g} us")
    out.append("code history over the ramp (each change of the code; error = code - table code at "
               "the laser's temperature, at the tick):")
    out.append(f"{'time us':>10} {'laser C':>9} {'TEMP C':>9} {'goal':>5} {'code':>5} {'table':>8} "
               f"{'error':>7}")
    prev = None
    for t, t_a, _, temp8, goal, code, _ in fig["rows"]:
        if code != prev:
            tab = table_code(t_a, fig["table"])
            out.append(f"{t / 1e3:10.2f} {t_a:9.3f} {temp8 * TEMP_LSB:9.3f} {goal:5d} {code:5d} "
                       f"{tab:8.3f} {code - tab:+7.3f}")
            prev = code
    w, (tw, tcw, cw, tabw, ew, bw) = fig["worst"]
    wx, (txw, tcxw, cxw, mx, exw, bxw) = fig["worst_exact"]
    before = " (just before that tick's step)"
    n_changes = sum(1 for a, b in zip(fig["rows"], fig["rows"][1:]) if a[5] != b[5])
    out.append(f"{len(fig['rows'])} tick intervals over the ramp and hold, {n_changes} code changes "
               f"after the first")
    if fig["left_run"]:
        out.append(f"the logic left RUN on {len(fig['left_run'])} ticks of the ramp "
                   f"(first at {fig['left_run'][0][0] / 1e3:.2f} us, state "
                   f"{state_name(fig['left_run'][0][5])})")
    flags, multi, offtick, notherm, steps = rec["end"]
    out.append(f"logic at the end: FLAGS 0x{flags:02x}; thermometer over the run: {steps} single-line "
               f"steps, {multi} cycles with more than one line moved, {offtick} moves off the tick, "
               f"{notherm} cycles not a thermometer of its code")
    out.append(f"largest |code - table code at the laser's true temperature|: {w:.3f} code (limit 1), "
               f"at {tw / 1e3:.2f} us{before if bw else ''}, {tcw:.3f} C: code {cw}, table {tabw:.3f}")
    out.append(f"largest |code - the model's exact code(T)| (for information): {wx:.3f} code, at "
               f"{txw / 1e3:.2f} us{before if bxw else ''}, {tcxw:.3f} C: code {cxw}, model {mx:.3f}")
    out.append(f"span ramped: {fig['span']:.3f} C ({first[1]:g} to {first[1] + fig['span']:g} C)")
    return out


def write_csv(path, fig):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as fh:
        # one row a tick interval: at its start (the tick), and the error at its end (just before
        # the next tick), where the code has not moved yet
        fh.write("time_us,laser_c,temp_written_c,goal,code,table_code,error,model_code,"
                 "error_model,laser_end_c,error_end,state\n")
        for t, t_a, t_b, temp8, goal, code, st in fig["rows"]:
            tab = table_code(t_a, fig["table"])
            m = optics.code_target(t_a)
            fh.write(f"{t / 1e3:.3f},{t_a:.4f},{temp8 * TEMP_LSB:.3f},{goal},{code},{tab:.4f},"
                     f"{code - tab:.4f},{m:.4f},{code - m:.4f},{t_b:.4f},"
                     f"{code - table_code(t_b, fig['table']):.4f},{state_name(st)}\n")


def plot(path, fig, tstart, tend):
    """The training trace: code, table code and temperature; below, the error."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t0 = fig["t_r"]
    xs, code, tab, model, err, err_x = [], [], [], [], [], []
    for t, t_a, t_b, _, _, c, _ in fig["rows"]:
        for tt, tc in ((t, t_a), (t + TICK_US * 1e3, t_b)):
            xs.append((tt - t0) / 1e3)
            code.append(c)
            tab.append(table_code(tc, fig["table"]))
            model.append(optics.code_target(tc))
            err.append(c - tab[-1])
            err_x.append(c - model[-1])
    temps = [r[1] for r in fig["rows"]]
    tx = [(r[0] - t0) / 1e3 for r in fig["rows"]]
    f, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True,
                               gridspec_kw={"height_ratios": [2, 1]})
    a1.plot(xs, code, color="C0", lw=1.0, label="code (vcsel_ctrl, read every tick)")
    a1.plot(xs, tab, color="C1", lw=0.8, ls="--", label="table code at the laser's temperature")
    a1.set_ylabel("DAC code")
    a1.grid(True, lw=0.3)
    a1b = a1.twinx()
    a1b.plot(tx, temps, color="0.6", lw=0.8, label="laser temperature")
    a1b.set_ylabel("laser temperature (C)", color="0.4")
    h1, l1 = a1.get_legend_handles_labels()
    h2, l2 = a1b.get_legend_handles_labels()
    a1.legend(h1 + h2, l1 + l2, fontsize=7, loc="upper left")
    a2.plot(xs, err_x, color="0.55", lw=0.6, ls=":", label="code - the model's exact code(T)")
    a2.plot(xs, err, color="C0", lw=0.7, label="code - table code (the row)")
    for y in (-1, 1):
        a2.axhline(y, color="C3", lw=0.8, ls="--")
    a2.set_ylim(-1.5, 1.5)
    a2.set_ylabel("error (codes)")
    a2.set_xlabel("time after the ramp began (us)")
    a2.grid(True, lw=0.3)
    a2.legend(fontsize=7, loc="lower right")
    a1.set_title(f"training trace: {tstart:g} -> {tend:g} C at {RAMP * 1e3:g} C/ms, TEMP every "
                 f"{MONITOR_US:g} us\nlargest |code - table code| {fig['worst'][0]:.3f} code "
                 f"(limit 1), span {fig['span']:.1f} C", fontsize=8)
    f.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    f.savefig(path, metadata={"Software": None})      # no software tag: same run, same bytes
    plt.close(f)


def cpu_s():
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


def main():
    ap = argparse.ArgumentParser(description="the modulation loop against a laser temperature ramp")
    ap.add_argument("--tstart", default=str(TSTART))
    ap.add_argument("--tend", default=str(TEND))
    ap.add_argument("--signoff", action="store_true",
                    help="the command bench: -40 to 85 C in $SIGNOFF_DIR, figures only")
    a = ap.parse_args()
    name = "tracking" if a.signoff else "make tracking"
    try:
        tstart, tend = parse_range(*((TSTART, TEND) if a.signoff else (a.tstart, a.tend)))
    except InputError as ex:
        print(f"{name}: {ex}", file=sys.stderr)
        return 2
    if a.signoff:
        work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "tracking" / "signoff")
    else:
        work = ROOT / "build" / "tracking"
    work.mkdir(parents=True, exist_ok=True)
    t_wall = time.time()
    try:
        rec = parse_record(simulate(work, tstart, tend))
        fig = evaluate(rec, tstart, tend)
    except RunError as ex:
        print(f"{name}: {ex}", file=sys.stderr)
        return 1
    if a.signoff:
        # Keep the data and trace in the run folder, so that make datasheet plots this run.
        write_csv(work / "trace.csv", fig)
        plot(work / PNG.name, fig, tstart, tend)
        print(f"code_error_max = {fig['worst'][0]:.4f}")
        print(f"span_c = {fig['span']:.4f}")
        print(f"tracking: {time.time() - t_wall:.0f} s wall, {cpu_s():.0f} CPU-s; run folder {work}",
              file=sys.stderr)
        return 0
    print(f"tracking: vcsel_ctrl (Icarus, CHK = 0) with the model in the loop, {tstart:g} -> "
          f"{tend:g} C at {RAMP * 1e3:g} C/ms")
    print(f"monitor: TEMP every {MONITOR_US:g} us, the nearest {TEMP_LSB:g} C of the laser's "
          f"temperature {T_CONV:g} us before, landing {WRITE_BEFORE} cycles before a tick edge (the worst phase); "
          f"the code read every tick")
    for line in history(rec, fig, tstart, tend):
        print(line)
    csv = work / "trace.csv"
    write_csv(csv, fig)
    # the committed figure is the -40 to 85 C run; another range goes to the run folder only
    png = PNG if (tstart, tend) == (TSTART, TEND) else work / PNG.name
    plot(png, fig, tstart, tend)
    print(f"wrote {csv.relative_to(ROOT)} and {png.relative_to(ROOT)}; "
          f"{time.time() - t_wall:.0f} s wall, {cpu_s():.0f} CPU-s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
