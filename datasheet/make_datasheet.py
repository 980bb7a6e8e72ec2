#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# make_datasheet.py: doc/datasheet.md from a signoff run
# ------------------------------------------------------------------------------------------------
import argparse
import csv
import datetime
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "build", "signoff", "botvcsel")
OUT = os.path.join(ROOT, "doc", "datasheet.md")
LIMITS = os.path.join(ROOT, "signoff", "botvcsel.limits.toml")
CONFIG = os.path.join(ROOT, "signoff", "botvcsel.toml")
PENDING = os.path.join(ROOT, "signoff", "pending")
TREE = os.path.join(ROOT, "build", "signoff.tree.json")
BIT_RATE = 3.2e9            # b/s


class DatasheetError(RuntimeError):
    pass


# ---- the run -----------------------------------------------------------------------------------

def tree_hashes():
    """Content hash of every tracked file, less the generated doc/ and README.md."""
    import hashlib
    p = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True)
    if p.returncode != 0:
        raise DatasheetError(f"git ls-files failed: {p.stderr.strip()}")
    out = {}
    for f in sorted(x for x in p.stdout.split("\0") if x):
        if f.startswith("doc/") or f == "README.md":
            continue
        path = os.path.join(ROOT, f)
        out[f] = hashlib.sha256(open(path, "rb").read()).hexdigest() if os.path.exists(path) else None
    return out


def record_tree():
    """Record the tree that a signoff run is about to be made on."""
    os.makedirs(os.path.dirname(TREE), exist_ok=True)
    with open(TREE, "w") as fh:
        json.dump(tree_hashes(), fh, indent=0, sort_keys=True)


def run_is_current(run):
    """(True, '') if `run` is a whole signoff run of the tree as it is now, else (False, why)."""
    # A run started by hand has no record of its tree, so it never counts as current.
    rep = os.path.join(run, "report.json")
    if not os.path.exists(rep):
        return False, f"no report.json in {os.path.relpath(run, ROOT)}"
    r = json.load(open(rep))
    if r.get("verdict") not in ("PASS", "OPEN", "FAIL"):
        return False, f"the run's verdict is {r.get('verdict')!r} (not a whole run)"
    if not os.path.exists(TREE) or os.path.getmtime(TREE) > os.path.getmtime(rep):
        return False, "no record of the tree that the run was made on (build/signoff.tree.json)"
    then, now = json.load(open(TREE)), tree_hashes()
    changed = sorted(f for f in set(then) | set(now) if then.get(f) != now.get(f))
    if changed:
        return False, f"{len(changed)} file(s) changed since the run (first: {changed[0]})"
    return True, ""


def ensure_run(run):
    ok, why = run_is_current(run)
    if ok:
        return
    print(f"make datasheet: {why}; running `signoff run signoff/botvcsel.toml` first "
          f"(about 35 minutes on 8 cores; its log goes to build/signoff.log)", flush=True)
    record_tree()
    with open(os.path.join(ROOT, "build", "signoff.log"), "w") as log:
        p = subprocess.run(["signoff", "run", "signoff/botvcsel.toml"], cwd=ROOT, stdout=log,
                           stderr=subprocess.STDOUT)
    ok, why = run_is_current(run)
    if not ok:
        raise DatasheetError(f"signoff run exited {p.returncode} and left no usable run: {why}")


def read_run(run):
    rep = json.load(open(os.path.join(run, "report.json")))
    vals = {}
    with open(os.path.join(run, "spec", "values.csv")) as fh:
        for row in csv.DictReader(fh):
            try:
                v = float(row["value"])
            except ValueError:
                raise DatasheetError(f"values.csv: unreadable value {row}")
            vals.setdefault(row["row"], []).append((row["where"], v, row["unit"], row["netlist"]))
    table = open(os.path.join(run, "spec", "table.md")).read()
    when = datetime.datetime.fromtimestamp(os.path.getmtime(os.path.join(run, "report.json")),
                                           datetime.timezone.utc)
    return rep, vals, table, when


def rows():
    """Every row: the locked ones (specification) then the project's, with limits and words."""
    lim = tomllib.load(open(LIMITS, "rb"))
    cfg = tomllib.load(open(CONFIG, "rb"))
    out = []
    for src, kind in ((lim, "specification"), (cfg, "project")):
        for s in src.get("spec", []):
            out.append(dict(s, source=kind))
    return out


def pending():
    out = []
    for line in open(PENDING):
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        out.append((key, reason.strip()))
    return out


# ---- numbers -----------------------------------------------------------------------------------

def fmt(x):
    if float(x).is_integer() and abs(x) < 1e6:
        return str(int(x))
    a = abs(x)
    if a >= 100:
        return f"{x:.1f}"
    if a >= 10:
        return f"{x:.2f}"
    if a >= 1:
        return f"{x:.3f}"
    return f"{x:.3g}"


def limit_text(s):
    lo, hi = s.get("min"), s.get("max")
    if lo is not None and hi is not None:
        return f"{fmt(lo)} to {fmt(hi)}"
    return f"≥ {fmt(lo)}" if lo is not None else f"≤ {fmt(hi)}"


def margin(s, v):
    """Distance of v inside its limit (negative outside), in the row's unit."""
    m = []
    if s.get("min") is not None:
        m.append(v - s["min"])
    if s.get("max") is not None:
        m.append(s["max"] - v)
    return min(m)


def margin_text(s, m):
    lims = [abs(s[k]) for k in ("min", "max") if s.get(k) not in (None, 0)]
    rel = f" ({m / min(lims) * 100:+.0f} %)" if lims else ""
    return f"{fmt(m)}{rel}"


def corner_of(where):
    return where.replace(" mod_code=", ", code ").replace(" temp=", ", ").replace(" iref_ua=", ", iref ")


# ---- sections ----------------------------------------------------------------------------------

def status_of(rep, name):
    """The run's status of a row: its item, or for a stretch row (which gates nothing) its note."""
    for it in rep["checks"]["spec"]["items"]:
        if it["name"] == name:
            return it["status"], it["text"]
    for note in rep["checks"]["spec"].get("notes", []):
        m = re.match(rf"stretch row {re.escape(name)}, (met|missed|not measured)\b", note)
        if m:
            return {"met": "pass", "missed": "fail"}.get(m.group(1), "error"), note
    return None, ""


def worst_of(s, v):
    """The (where, value, unit, netlist) of `v` with the least margin to row `s`'s limit."""
    return min(v, key=lambda w: margin(s, w[1]))


def every_run(v):
    """Each run's figure; mismatch samples at a corner as their count and range."""
    groups = {}
    for w, x, _, _ in v:
        m = re.fullmatch(r"(.*?) ?sample \d+", w)
        key = (m.group(1), True) if m else (w, False)
        groups.setdefault(key, []).append(x)
    parts = []
    for (w, sampled), xs in groups.items():
        if sampled:
            parts.append(f"{corner_of(w)}: {len(xs)} samples, {fmt(min(xs))} to {fmt(max(xs))}")
        else:
            parts.append(f"{corner_of(w)}: {fmt(xs[0])}")
    return "; ".join(parts)


# What a row holds under, beyond its limit, for the user who builds around the lane.
ROW_CONDITIONS = {
    "tracking": "TEMP written every 1 µs (each tick) as the nearest 1/8 °C of a reading at most "
                "1 µs old, as the bench's module monitor does",
}


def row_table(rep, vals, rs, pend):
    keys = {k for k, _ in pend}
    lines = ["| Row | Description | Limit | Worst figure | Where | Margin | Every run | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for s in rs:
        unit = s.get("unit", "")
        st, text = status_of(rep, s["name"])
        v = vals.get(s["name"], [])
        if st is None:
            raise DatasheetError(f"row {s['name']} has no item in the run's report")
        name = s["name"] + (" (stretch)" if s.get("stretch") else "")
        about = s.get("about", "")
        if s["name"] in ROW_CONDITIONS:
            about += f", with {ROW_CONDITIONS[s['name']]}"
        if not v:
            status = "not measured" + (", pending" if f"botvcsel:spec:{s['name']}" in keys else "")
            lines.append(f"| {name} | {about} | {limit_text(s)}{' ' + unit if unit else ''} | — | — | — | — | "
                         f"{status} ({text}) |")
            continue
        worst = worst_of(s, v)
        every = every_run(v)
        status = {"pass": "met", "fail": "missed", "error": "not measured"}.get(st, st)
        if s.get("stretch"):
            status += " (stretch row, gates nothing)"
        if st != "pass" and f"botvcsel:spec:{s['name']}" in keys:
            status += ", pending"
        net = sorted({n for _, _, _, n in v})
        u = f" {unit}" if unit else ""
        lines.append(f"| {name} | {about} | {limit_text(s)}{u} | {fmt(worst[1])}{u} | "
                     f"{corner_of(worst[0])} ({', '.join(net)}) | {margin_text(s, margin(s, worst[1]))}{u} | "
                     f"{every} | {status} |")
    return "\n".join(lines)


def run_dirs(run, bench, pattern):
    base = os.path.join(run, "spec", bench)
    if not os.path.isdir(base):
        raise DatasheetError(f"the run has no folder {os.path.relpath(base, ROOT)}")
    return sorted(os.path.join(base, d) for d in os.listdir(base) if re.fullmatch(pattern, d))


def one_dir(run, bench, pattern, what):
    """The one run folder of `bench` whose name matches `pattern`; DatasheetError otherwise."""
    ds = run_dirs(run, bench, pattern)
    if len(ds) != 1:
        raise DatasheetError(f"the run has {len(ds)} {bench} folders {what}")
    return ds[0]


def printed(folder):
    """'name = number' lines that a run printed (its run.log, post.log or command.log)."""
    out = {}
    for log in ("run.log", "post.log", "command.log"):
        p = os.path.join(folder, log)
        if os.path.exists(p):
            for line in open(p, errors="replace"):
                m = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
                if m:
                    out[m.group(1)] = float(m.group(2))
    return out


def power_table(run):
    lines = ["| Corner | Code | Lane power | Energy a bit | Eye height | Eye width "
             "| Rise / fall (20–80 %) | Run folder |",
             "|---|---|---|---|---|---|---|---|"]
    found = 0
    for d in run_dirs(run, "lane", r"(tt|ss|ss_rlow|ff)_mod_code_\d+(\.0)?(_temp_-?\d+(\.0)?)?"):
        f = printed(d)
        need = ("power_mw", "energy_pj_per_bit", "eye_height_mv", "eye_width_ui", "rise_ps", "fall_ps")
        if not all(k in f for k in need):
            raise DatasheetError(f"{os.path.relpath(d, ROOT)}: the lane run printed no "
                                 f"{[k for k in need if k not in f]}")
        m = re.fullmatch(r"(tt|ss|ss_rlow|ff)_mod_code_(\d+)(?:\.0)?(?:_temp_(-?\d+)(?:\.0)?)?",
                         os.path.basename(d))
        corner = m.group(1) + (f", {m.group(3)} °C" if m.group(3) else "")
        lines.append(f"| {corner} | {m.group(2)} | {f['power_mw']:.1f} mW | {f['energy_pj_per_bit']:.1f} pJ | "
                     f"{f['eye_height_mv']:.0f} mV | {f['eye_width_ui']:.3f} UI | {f['rise_ps']:.0f} / "
                     f"{f['fall_ps']:.0f} ps | `{os.path.relpath(d, ROOT)}` |")
        found += 1
    if not found:
        raise DatasheetError("the run has no lane run folders")
    return "\n".join(lines)


def budget_section(run):
    from model import budget
    out = []
    cols = {}
    for corner in ("ss", "ss_rlow"):
        d = one_dir(run, "budget", rf"{corner}_mod_code_160(\.0)?", f"at {corner}, code 160")
        p = os.path.join(d, "budget.json")
        if not os.path.exists(p):
            raise DatasheetError(f"no {os.path.relpath(p, ROOT)}")
        cols[corner] = (json.load(open(p))["figures"], d)
    txt = {c: budget.tables(m, c, 160).splitlines() for c, (m, _) in cols.items()}
    # both corners' 'label value' lines side by side
    out.append("| Item | ss | ss_rlow |")
    out.append("|---|---|---|")
    for a, b in zip(txt["ss"], txt["ss_rlow"]):
        if not a.startswith("  "):
            head = re.sub(r", ss, mod_code 160", "", a).rstrip(":")
            out.append(f"| **{head}** | | |")
            continue
        la, va = a.strip().rsplit(None, 1)
        lb, vb = b.strip().rsplit(None, 1)
        if re.sub(r"[\d.]+", "#", la) != re.sub(r"[\d.]+", "#", lb):
            raise DatasheetError(f"budget tables disagree in their lines: {la!r} / {lb!r}")
        label = la if la == lb else f"{la} at ss; at ss_rlow: {lb}"
        out.append(f"| {label} | {va} | {vb} |")
    folders = ", ".join(f"`{os.path.relpath(d, ROOT)}`" for _, d in cols.values())
    return "\n".join(out), folders, cols


def draw(cmd, what):
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    if p.returncode != 0:
        raise DatasheetError(f"{what}: {' '.join(cmd)} exited {p.returncode}: {p.stderr.strip()[-500:]}")


# The register map of vcsel_ctrl (rtl/regs.sv), by address.
REGISTERS = [
    ("0x00", "ID", "RO", "0xBC01", "identity, version 1"),
    ("0x01", "CTRL", "RW", "0x0000", "[0] enable, [2:1] prbs_sel (PRBS7, 15, 31, 31), [3] loop_en, "
     "[4] chk_en, [15:8] manual modulation code"),
    ("0x02", "TEMP", "RW", "0x0000", "[11:0] temperature in 1/8 °C, signed, from the module monitor, "
     "written every 1 µs (each tick) for row tracking (section 3)"),
    ("0x03", "CODE", "RO", "0x0000", "[7:0] modulation code, [15:8] its goal"),
    ("0x04", "STATE", "RO", "0x0000", "[3:0] bring-up state, [4] bias_en, [5] drv_en, [6] bias_ok, "
     "[7] checker locked, [8] bias_on, [9] apc_on, [10] mon_hi"),
    ("0x05", "FLAGS", "RW1C", "0x0000", "[0] TEMP_RANGE, [1] CODE_SAT, [2] BIAS_TIMEOUT, [3] BIAS_LOST, "
     "[4] BAD_ADDR, [5] APC_TIMEOUT, [6] LASER_FAULT, [7] MOD_CLAMP"),
    ("0x06 to 0x09", "CHK_ERR_LO/HI, CHK_BITS_LO/HI", "RO", "0x0000",
     "the bench checker's error and bit counts, LO read first"),
    ("0x0A", "APC_CTRL", "RW*", "0x0000", "[0] open_loop: the bias held at BIAS_INIT, no search"),
    ("0x0B", "BIAS_CODE", "RO", "0x0000", "[7:0] bias code, [15:8] s_code (4 µA a code)"),
    ("0x0C", "BIAS_INIT", "RW*", "0x0040", "[7:0] the bias code at which APC starts (64, 4.1 mA)"),
    ("0x0D", "BIAS_MIN", "RW*", "0x0020", "[7:0] the loop's least bias code (32, 2.05 mA)"),
    ("0x0E", "BIAS_MAX", "RW*", "0x00F0", "[7:0] the loop's largest bias code (240, 15.4 mA)"),
    ("0x20 to 0x40", "TABLE0 to TABLE32", "RW", "from the model",
     "[11:0] modulation code at −40 + 4k °C, Q8.4"),
    ("0x60 to 0x80", "APC_TABLE0 to APC_TABLE32", "RW", "0x0710",
     "[11:0] set code at −40 + 4k °C, Q8.4 (113, flat for an ideal MPD)"),
]

CHANGES = [
    ("Process and supply", "0.13 µm generic CMOS, 1.2 V (Figure 13.8.6)",
     "SKY130 (sky130A with nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1 and the ESD diodes), "
     "1.8 V ±5 %, −40 to 85 °C",
     "The IP is made for this kit, whose 1.8 V devices set the supply."),
    ("Data rate", "10.3125 Gb/s (Figure 13.8.6)", "3.2 Gb/s NRZ (UI 312.5 ps)",
     "SKY130's 1.8 V devices are several times slower than 0.13 µm CMOS, and the kit has no "
     "inductor. The CML chain, serializer and mux are sized for 3.2 Gb/s at the slow corner."),
    ("Bandwidth extension",
     "Inductive peaking in the final driver stage (section on the driver circuit)",
     "The last predriver is RC-degenerated. Its two sources are joined by 60 Ω in parallel with a "
     "2.6 pF cap_mim_m3_1, which places a zero near 1 GHz (2.5 dB at DC, 4.9 dB at 2.2 GHz, "
     "spice/predrv_deg.sp).",
     "The kit has no inductor, so the degeneration's zero gives the peaking that the inductor "
     "gave."),
    ("Serializer", "The 10 Gb Ethernet transceiver's own serializer (reference [1] of the paper)",
     "32-bit words at 100 MHz, an RTL gearbox to 16 bits at 200 MHz, a CMOS 16:4 serializer of "
     "transmission-gate flops and a quarter-rate CML 4:1 mux on four 800 MHz phases",
     "The lane stands alone as IP. A quarter-rate mux keeps every CMOS path at 800 Mb/s or less."),
    ("Driver", "Two 50 Ω current-mode drivers in parallel, joined on the board (alternative (b), "
     "Figure 13.8.2), each with a 4-stage buffer chain of fan-up 2",
     "The same. Each of two identical paths is a 4-stage CML chain with fan-up 2 into a 50 Ω "
     "output stage, whose res_high_po loads are made of parallel segments.", "Kept."),
    ("Tail DAC and modulation loop",
     "0 to 18.9 mA in 100 µA steps, fully segmented, with an FSM that moves one LSB a 1 MHz clock "
     "from a temperature-indexed table (section on the control loops)",
     "The same range and step. A registered 189-line thermometer moves one line a 1 MHz tick. A "
     "33-entry table from −40 to 88 °C is interpolated linearly in 1/8 °C, and out-of-range "
     "requests are saturated and flagged.",
     "Kept. The table's interpolation and the registered thermometer make the loop's steps "
     "provable."),
    ("Bring-up", "Not described", "A sequencer OFF → BIAS → DATA → DRIVE → RAMP → RUN with a bias "
     "time-out. BIAS_LOST drops drv_en and clears the thermometer in the same cycle.",
     "A DAC must never move the laser before its reference is good or after it is lost."),
    ("Both output stages in one cell", "Careful IC, package and board layout for < 4 % and 2 ps "
     "systematic mismatch (section on alternative (b))",
     "ostage_pair is drawn as one common-centroid cell (gdstk), checked by Magic and netgen and "
     "simulated from its capacitance-extracted netlist.", "The dual path only works with matched "
     "paths. The common centroid cancels gradients across the two tails, switch pairs and loads."),
    ("Bench laser", "A 10 Gb/s VCSEL in a module (Figure 13.8.5)",
     "A bench laser of Rs 46 Ω in series with a diode (Vf ≈ 1.95 V at 14 mA, rd ≈ 4 Ω, so 50 Ω "
     "differential), with Cj 0.3 pF and 0.1 pF a terminal, biased at 14 mA",
     "The kit holds no VCSEL model. A bias of 14 mA keeps the laser above its 1 mA threshold at "
     "±10.2 mA."),
    ("Coupling and bias", "DC bias from the module's DOM loop (Figure 13.8.3)",
     "AC coupling through 10 nF with a bias tee of ideal inductors. The capacitors start at the "
     "balanced-data point.", "The driver's common mode (near vdd) is far from the laser's. The "
     "bias-current loop's transistor blocks (bias_dac, pad_hv, md_sense) are built and stand in "
     "their own benches. Its logic, and the lane biased through them, are later work."),
    ("Channel",
     "Package and board traces as 50 Ω lines, with 25 Ω lines to the VCSEL (Figure 13.8.2)",
     "A 50 Ω RLGC line per path with skin and dielectric loss (2.0 to 2.2 dB at 1.6 GHz), then a "
     "lossless 25 Ω line of 100 ps per side. Each output has a 200 fF pad with ESD.",
     "The same topology, with its loss set at this lane's Nyquist frequency."),
    ("Temperature coefficient", "Not stated",
     "Slope efficiency falls 0.4 %/°C (model/optics.py), which sets the table to code 160 at 85 °C "
     "and 97 at −40 °C.", "The table holds the optical modulation constant."),
    ("Test patterns", "PRBS 2^31−1 (section on measurements)",
     "PRBS7, 15 and 31 generated in the logic. The checker is a bench sampler (bench logic, not in "
     "the product's flow).", "PRBS7 over 127 bits is what a transistor simulation can run at each "
     "corner."),
]


def main():
    ap = argparse.ArgumentParser(description="Write doc/datasheet.md from a signoff run.")
    ap.add_argument("--run", default=RUN)
    ap.add_argument("--out", default=OUT)
    ap.add_argument("--no-signoff", action="store_true",
                    help="use the run as it is, never start one (tests)")
    ap.add_argument("--record-tree", action="store_true",
                    help="record the tree that a signoff run is about to be made on, and stop")
    a = ap.parse_args()
    try:
        if a.record_tree:
            record_tree()
            return
        if not a.no_signoff:
            ensure_run(a.run)
        text = build(a.run, a.out)
    except (DatasheetError, OSError, KeyError) as ex:
        print(f"make datasheet: {ex}", file=sys.stderr)
        sys.exit(1)
    with open(a.out, "w") as fh:
        fh.write(text)
    print(f"make datasheet: wrote {os.path.relpath(a.out, ROOT)}")


def build(run, out):
    from model import link
    rep, vals, table, when = read_run(run)
    rs = rows()
    pend = pending()
    items = rep["checks"]["spec"]["items"]
    n_pass = sum(1 for it in items if it["status"] == "pass")
    faults = rep["checks"].get("faults", {})
    f_items = faults.get("items", [])
    f_pass = sum(1 for it in f_items if it["status"] == "pass")
    verdict = f"SIGNOFF {rep['verdict']}"
    date = when.strftime("%Y-%m-%d")
    runrel = os.path.relpath(run, ROOT)
    # every row's words must be in the run's table.md, because the datasheet names rows by them
    for s in rs:
        if s.get("about") and s["about"] not in table:
            raise DatasheetError(f"row {s['name']}: its words are not in the run's spec/table.md")
    spec_rows = [s for s in rs if s["source"] == "specification"]
    proj_rows = [s for s in rs if s["source"] == "project"]

    # plots from the same run, except channel/loss.png and doc/layout.png (their own make targets)
    docs = os.path.join(ROOT, "doc")
    for corner in ("ss", "ss_rlow"):
        d = one_dir(run, "lane", rf"{corner}_mod_code_160(\.0)?", f"at {corner}, code 160")
        draw([sys.executable, "-m", "datasheet.plot_eye", d, os.path.join(docs, f"eye_{corner}.png"),
              "--title", f"eye at the laser, {corner}, code 160 (signoff run of {date})"], "eye")
    btable, bfolders, bcols = budget_section(run)
    draw([sys.executable, "-m", "model.plot_bathtub", bcols["ss"][1], os.path.join(docs, "bathtub.png")],
         "bathtub")
    apc_dir = one_dir(run, "apc_tracking", r"tt_case_skewed_tstart_-40(\.0)?", "for case skewed at -40 C")
    apc_trace = os.path.join(apc_dir, "apc_trace.png")
    if not os.path.exists(apc_trace):
        raise DatasheetError(f"the apc_tracking run wrote no {os.path.relpath(apc_trace, ROOT)}")
    shutil.copyfile(apc_trace, os.path.join(docs, "apc_trace.png"))
    tr = one_dir(run, "tracking", r".*", "")
    trace = os.path.join(tr, "training_trace.png")
    if not os.path.exists(trace):
        raise DatasheetError(f"the tracking run wrote no {os.path.relpath(trace, ROOT)}")
    shutil.copyfile(trace, os.path.join(docs, "training_trace.png"))
    for f in ("channel/loss.png", "doc/layout.png"):
        if not os.path.exists(os.path.join(ROOT, f)):
            raise DatasheetError(f"no {f}")

    # the modulation at the laser against the code, from the dac bench's own prints
    dac, dac_dir = {}, {}
    for corner in ("ss", "ss_rlow"):
        d = one_dir(run, "dac", corner, f"at {corner}")
        dac[corner], dac_dir[corner] = printed(d), os.path.relpath(d, ROOT)
        need = ("imod_160_ma", "imod_max_ma")
        if not all(k in dac[corner] for k in need):
            raise DatasheetError(f"{dac_dir[corner]}: the dac run printed no "
                                 f"{[k for k in need if k not in dac[corner]]}")

    lane_power = [v for v in vals.get("lane_power", [])]
    if not lane_power:
        raise DatasheetError("the run has no lane_power figure")
    p_full = lane_power[0][1]

    L = []
    L.append("# botvcsel datasheet")
    L.append("")
    L.append("<!-- Generated by datasheet/make_datasheet.py (`make datasheet`) from the signoff "
             "run named in section 2. Edit the generator, not this file. -->")
    L.append("")
    L.append("## 1. Design")
    L.append("")
    L.append("botvcsel is a 3.2 Gb/s NRZ VCSEL driver lane, product IP on SKY130 (1.8 V ±5 %, "
             "−40 to 85 °C), for the electrical side of a short-reach optical module. It ports "
             "the dual-path driver of \"An Integrated VCSEL Driver for 10Gb Ethernet in 0.13 µm "
             "CMOS\" (ISSCC 2005, paper 13.8, alternative (b) of its Figure 13.8.2). Two "
             "identical 50 Ω current-mode drivers feed lines that join on the board into a 25 "
             "Ω-per-side line to the laser.")
    L.append("")
    L.append("The logic (SystemVerilog) contains the PRBS generator, the register block, the "
             "bring-up sequencer and the temperature-indexed modulation loop. The data path is "
             "built from transistors. It contains a CMOS 16:4 serializer, a quarter-rate CML 4:1 "
             "mux and two CML predriver chains. The two output stages, each with a 189-unit tail "
             "DAC, are drawn as one common-centroid cell.")
    L.append("")
    L.append("## 2. Summary")
    L.append("")
    L.append(f"**Signoff run of {date} ({when.strftime('%H:%M')} UTC): {verdict}.** The run was "
             f"made by `signoff run signoff/botvcsel.toml` in the folder `{runrel}`. {n_pass} of "
             f"its {len(items)} spec items passed, and {f_pass} of {len(f_items)} faults were "
             "caught. Every figure in this datasheet comes from that run, either from its "
             "`spec/values.csv` and `spec/table.md` or from the bench folder named beside the "
             "figure. Only SIGNOFF PASS is signed off, and the items still open are listed in "
             "section 5 with their reasons.")
    L.append("")
    def worst(name):
        s = next(x for x in rs if x["name"] == name)
        v = vals.get(name, [])
        if not v:
            return "not measured"
        w = worst_of(s, v)
        u = f" {s['unit']}" if s.get("unit") else ""
        return f"{fmt(w[1])}{u} ({corner_of(w[0])})"
    L.append("The main characteristics are given below. A measured figure is its worst value "
             "over the corners, with that corner in brackets.")
    L.append("")
    L.append("| Parameter | Value |")
    L.append("|---|---|")
    L.append("| Data rate | 3.2 Gb/s NRZ, PRBS7, 15 and 31 from the logic |")
    L.append("| Supply and temperature | 1.8 V ±5 % (one supply, avdd), −40 to 85 °C |")
    L.append("| Modulation | ±2 to ±8 mA at the laser with 50 Ω loads (codes 40 to 160), up to "
             "code 189. Each code adds 100 µA of tail in each path. With 50 Ω loads a quarter of "
             "both tails reaches the laser, and less where the loads are low, so code 160 gives "
             f"±{dac['ss_rlow']['imod_160_ma']:.2f} mA and full code "
             f"±{dac['ss_rlow']['imod_max_ma']:.2f} mA at ss_rlow, against "
             f"±{dac['ss']['imod_160_ma']:.2f} mA at code 160 at ss (dac bench, "
             f"`{dac_dir['ss_rlow']}` and `{dac_dir['ss']}`) |")
    L.append(f"| Modulation at full code, slow corner | {worst('mod_max')} |")
    L.append(f"| Eye at the laser, code 160, slow corner | {worst('eye_height')}, "
             f"{worst('eye_width')} |")
    L.append(f"| Bit errors (PRBS7, every corner, codes 40 and 160) | {worst('prbs7_errors')} |")
    L.append(f"| Lane power, full code, tt | {p_full:.1f} mW, "
             f"{p_full * 1e-3 / BIT_RATE * 1e12:.1f} pJ a bit |")
    L.append(f"| Path mismatch (20 samples) | amplitude {worst('path_amplitude_mismatch')}, skew "
             f"{worst('path_skew')} |")
    L.append(f"| Code-step glitch at the laser | {worst('code_step_glitch')} |")
    L.append("| Laser bias sink (BIAS pad, 64 µA steps from VCC_LD) | full scale "
             f"{worst('bias_full_scale')}, steps {worst('bias_step_min')} to "
             f"{worst('bias_step_max')}, carry excursion {worst('bias_carry')}, pad "
             f"{worst('bias_pad_low')} to {worst('bias_pad_high')} through switching |")
    L.append("| Monitor photodiode sense (4 µA steps) | threshold "
             f"{worst('md_threshold')} of the set current ({worst('md_threshold_mismatch')} in "
             f"20 mismatch samples), response {worst('md_response')}, ripple shift "
             f"{worst('md_ripple')}, MD {worst('md_level_low')} to {worst('md_level_high')} |")
    L.append("| Temperature tracking at 125 °C/ms, TEMP written every 1 µs (each tick) | largest "
             f"distance from the table {worst('tracking')} over {worst('tracking_span')}. Row "
             "tracking holds with the reading at most 1 µs old, and a monitor that writes TEMP "
             "less often, such as every 10 µs, fails it at 125 °C/ms |")
    L.append("| Bias loop on the model, 125 °C/ms over −40 to 85 °C (ideal and skewed MPD) | "
             f"average power within {worst('apc_power')} of its value at lock, extinction ratio "
             f"within {worst('apc_extinction')}, lock {worst('apc_lock_time')}, least zero "
             f"{worst('apc_zeros')} (with the set point dropped under data too), LASER_FAULT "
             f"{worst('apc_fault_ticks')} ticks after BIAS_MAX with the MPD open |")
    L.append("| The bias loop's safety rules (SymbiYosys, k-induction) | proved "
             f"{worst('apc_safety_proved')} of 5, failed or undecided {worst('apc_safety_failed')} |")
    L.append("| Logic on sky130hd (100 and 200 MHz), routed | setup slack "
             f"{worst('logic_setup_slack')}, hold slack {worst('logic_hold_slack')}, DRC "
             f"violations {worst('logic_drc')}, antenna violations {worst('logic_antenna')} |")
    L.append("")
    L.append("## 3. Rows of the specification")
    L.append("")
    L.append("The table below gives each row of the specification with its limit and its worst "
             "figure over the corners where it is held. The corners are tt (1.8 V, 27 °C), ss "
             "(1.71 V, 85 °C, resistors and capacitors high), ss_rlow (1.71 V, 85 °C, resistors "
             "and capacitors low) and ff (1.89 V, −40 °C, resistors and capacitors low). The "
             "margin is the distance of the worst figure inside its limit, in the row's unit and "
             "as a share of the limit. The netlist tag in brackets is schematic where a bench "
             "simulates a block from its SPICE netlist, and configured for a command bench that "
             "simulates no corner (channel, logic, tracking, flow). ostage_pair is simulated "
             "from its capacitance-extracted layout in every bench that holds it.")
    L.append("")
    L.append(row_table(rep, vals, spec_rows, pend))
    L.append("")
    L.append("## 4. Rows of the project")
    L.append("")
    L.append("The project adds the rows below in signoff/botvcsel.toml. They hold design review "
             "cases and crossed corners, and none of them restates a row of the specification.")
    L.append("")
    L.append(row_table(rep, vals, proj_rows, pend))
    L.append("")
    L.append("## 5. Open items")
    L.append("")
    if pend:
        L.append("The items below are still open in `signoff/pending`, each with its reason.")
        L.append("")
        L.append("| Item | Reason |")
        L.append("|---|---|")
        for k, r in pend:
            L.append(f"| `{k}` | {r} |")
    else:
        L.append("No item is open in `signoff/pending`.")
    L.append("")
    L.append("## 6. Power and energy a bit")
    L.append("")
    L.append("The power and eye of each lane run of the signoff run are given below. Lane power "
             "is the supply's mean power over the counted bits, and the energy a bit is that "
             "power divided by 3.2 Gb/s.")
    L.append("")
    L.append(power_table(run))
    L.append("")
    L.append("## 7. Voltage and timing budget at the slow corners")
    L.append("")
    L.append("The budget bench (model/budget.py) builds the voltage budget at the laser "
             "(differential, mV) and the timing budget (ps) at code 160 from the pulses of both "
             f"paths, as the lane wires them. Its run folders are {bfolders}. The figures at BER "
             "1e-12 are estimates of the model, not measured rates. They assume the noise of the "
             ".noise run of both paths' even mode (σ_v in the table), the clocks' random jitter "
             f"of {link.SIGMA_CLK * 1e12:.0f} ps rms, Gaussian tails at Q = {link.Q_1E12} for "
             "1e-12, and the PRBS7 crossings as the deterministic jitter.")
    L.append("")
    L.append("The budget at both slow corners is given below.")
    L.append("")
    L.append(btable)
    L.append("")
    L.append("## 8. Figures")
    L.append("")
    L.append("Every figure below is drawn from this signoff run, except the channel loss and the "
             "layout, which come from their own make targets.")
    L.append("")
    L.append("![channel loss](../channel/loss.png)")
    L.append("")
    L.append("Figure 1. Channel loss of one path's 50 Ω line (channel/loss.png). It is drawn by "
             "`python3 -m channel.plot` from the line's .ac run and scikit-rf.")
    L.append("")
    L.append("![eye at ss](eye_ss.png) ![eye at ss_rlow](eye_ss_rlow.png)")
    L.append("")
    L.append("Figure 2. Eyes at the laser at the slow corners, code 160 (doc/eye_ss.png and "
             "doc/eye_ss_rlow.png). They are drawn from this run's lane folders by "
             "`python3 -m datasheet.plot_eye`.")
    L.append("")
    L.append("![bathtub](bathtub.png)")
    L.append("")
    L.append("Figure 3. Bathtub at ss, code 160 (doc/bathtub.png). It is drawn from this run's "
             "budget folder by `python3 -m model.plot_bathtub`.")
    L.append("")
    L.append("![training trace](training_trace.png)")
    L.append("")
    L.append("Figure 4. Training trace (doc/training_trace.png). The modulation loop's code is "
             "plotted against the table code at the laser's temperature, ramped at 125 °C/ms. It "
             "is drawn by `python3 -m model.tracking` in this run's tracking folder "
             f"(`{os.path.relpath(tr, ROOT)}`) and copied here.")
    L.append("")
    L.append("![layout](layout.png)")
    L.append("")
    L.append("Figure 5. ostage_pair, both output stages as one common-centroid cell "
             "(doc/layout.png). It is drawn by `make layout` from layout/ostage_pair.py.")
    L.append("")
    L.append("![bias loop trace](apc_trace.png)")
    L.append("")
    L.append("Figure 6. Bias loop's training trace, skewed MPD, −40 to 85 °C at 125 °C/ms "
             "(doc/apc_trace.png). The bias and modulation codes, and the average power and "
             "extinction ratio against their values at lock, are drawn by `python3 -m "
             f"model.apc_tracking` in this run's folder (`{os.path.relpath(apc_dir, ROOT)}`) and "
             "copied here.")
    L.append("")
    L.append("## 9. Register map")
    L.append("")
    L.append("The host bus of vcsel_ctrl runs on clk100 with an 8-bit address and 16-bit data. "
             "An unmapped address reads 0xDEAD, and a write to an unmapped or read-only address "
             "is ignored. Both set BAD_ADDR. The registers marked RW* take writes only while the "
             "bring-up sequencer is in OFF or FAULT, so that the bias loop never runs under a new "
             "limit. The registers are listed below.")
    L.append("")
    L.append("| Address | Name | Access | Reset | Fields |")
    L.append("|---|---|---|---|---|")
    for addr, name, acc, rst, fields in REGISTERS:
        L.append(f"| {addr} | {name} | {acc} | {rst} | {fields} |")
    L.append("")
    L.append("## 10. Changes from the original design")
    L.append("")
    L.append("The original is \"An Integrated VCSEL Driver for 10Gb Ethernet in 0.13 µm CMOS\" "
             "(ISSCC 2005, paper 13.8). Each change from it is listed below with its reason.")
    L.append("")
    L.append("| Item | Original | This design | Reason |")
    L.append("|---|---|---|---|")
    for what, orig, here, why in CHANGES:
        L.append(f"| {what} | {orig} | {here} | {why} |")
    L.append("")
    return "\n".join(L) + "\n"


if __name__ == "__main__":
    main()
