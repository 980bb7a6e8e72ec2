# ------------------------------------------------------------------------------------------------
# test_commands.py: the documented command lines, run as typed
# ------------------------------------------------------------------------------------------------
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def sh(line):
    """Run one command line in a shell from the project root, as typed."""
    return subprocess.run(line, shell=True, cwd=ROOT, capture_output=True, text=True)


# Run as typed: Make exports TEMP to its recipes, and Icarus takes TEMP as its temporary folder.
def test_make_lane_ss_85_as_written():
    p = sh("make lane CORNER=ss TEMP=85")
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    out = p.stdout
    assert "lane at ss (1.71 V, 85 C)" in out
    m = re.search(r"bit errors\s+(\d+) of (\d+) bits checked", out)
    assert m, out
    assert int(m.group(2)) >= 127
    for name in ("eye height", "eye width", "lane power", "energy per bit",
                 "laser current rise / fall", "deterministic jitter"):
        assert re.search(rf"^\s+{name}\s", out, re.M), f"'{name}' missing:\n{out}"
    # each figure says which netlist it comes from: ostage_pair is the extracted layout
    assert out.count("[ostage_pair: extracted layout; the rest schematic]") >= 6, out


# tt by default, about 60 CPU-s
def test_make_budget_as_written():
    p = sh("make budget")
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    out = p.stdout
    assert "budget at tt" in out, out
    assert re.search(r"^peak-distortion eye at the laser: \d+ mV, [\d.]+ UI", out, re.M), out
    assert "voltage budget at the laser" in out and "timing budget" in out, out
    assert re.search(r"^\s+eye height at BER 1e-12, estimate\s+\d", out, re.M), out
    assert re.search(r"^\s+eye width at BER 1e-12, estimate \(bathtub", out, re.M), out
    assert re.search(r"^eye at BER 1e-12: height [\d.]+ mV, width [\d.]+ UI; estimate, not a "
                     r"measured rate: .*clock jitter 1\.0 ps rms, Gaussian tails at Q = 7\.03", out, re.M), out


# about 30 CPU-s
def test_make_tracking_as_written():
    png = os.path.join(ROOT, "doc", "training_trace.png")
    before = os.path.getmtime(png) if os.path.exists(png) else 0
    p = sh("make tracking TSTART=-40 TEND=85")
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    out = p.stdout
    assert re.search(r"^converged at -40 C: RUN with code (\d+) = goal \1 read at", out, re.M), out
    assert re.search(r"^ramp: -40 -> 85 C at 125 C/ms", out, re.M), out
    i = out.index("code history over the ramp")
    rows = re.findall(r"^\s+[\d.]+\s+-?[\d.]+\s+-?[\d.]+\s+\d+\s+\d+\s+[\d.]+\s+[-+][\d.]+$",
                      out[i:], re.M)
    assert len(rows) >= 60, out           # about 97 -> 160, one row a code change
    m = re.search(r"^largest \|code - table code at the laser's true temperature\|: ([\d.]+) code "
                  r"\(limit 1\)", out, re.M)
    assert m and float(m.group(1)) <= 1.0, out
    m = re.search(r"^span ramped: ([\d.]+) C", out, re.M)
    assert m and float(m.group(1)) >= 125.0, out
    assert "wrote build/tracking/trace.csv and doc/training_trace.png" in out, out
    with open(png, "rb") as fh:
        assert fh.read(8) == b"\x89PNG\r\n\x1a\n"
    assert os.path.getmtime(png) >= before


# From 60 C the bias loop's lock comes first (design review R37), about 5 CPU-s
def test_make_tracking_60_85_as_written():
    p = sh("make tracking TSTART=60 TEND=85")
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    out = p.stdout
    assert re.search(r"^converged at 60 C: RUN with code (\d+) = goal \1 read at", out, re.M), out
    m = re.search(r"^largest \|code - table code at the laser's true temperature\|: ([\d.]+) code "
                  r"\(limit 1\)", out, re.M)
    assert m and float(m.group(1)) <= 1.0, out
    assert "wrote build/tracking/trace.csv and build/tracking/training_trace.png" in out, out


# both loops on the model, about 6 CPU-s
def test_make_apc_as_written():
    png = os.path.join(ROOT, "doc", "apc_trace.png")
    p = sh("make apc TSTART=-40 TEND=85 CASE=skewed")
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    out = p.stdout
    assert re.search(r"^locked [\d.]+ us after enable at -40 C", out, re.M), out
    rows = re.findall(r"^\s+[\d.]+\s+-?[\d.]+\s+[A-Z]+\s+\d+\s+[\d.]+\s+\d+\s+\d+\s+\d+$", out, re.M)
    assert len(rows) >= 60, out
    for name, lim in (("power_error_db", "<= 0.2"), ("er_error_db", "<= 0.5"),
                      ("lock_us", "<= 400"), ("zero_min_ma", ">= 1.9")):
        assert re.search(rf"^{name} = [\d.e+-]+  \(meets {re.escape(lim)}\)$", out, re.M), out
    assert "wrote doc/apc_trace.png" in out, out
    with open(png, "rb") as fh:
        assert fh.read(8) == b"\x89PNG\r\n\x1a\n"


# make test runs `make layout` as written before signoff and keeps its output here
LAYOUT_LOG = os.path.join(ROOT, "build", "make_layout.log")
LAYOUT_SOURCES = ["layout/ostage_pair.py", "layout/check.py", "spice/ostage_pair.sp",
                  "spice/ostage.sp", "spice/tail_dac.sp"]


def layout_output():
    """make layout's output: make test's run if it is newer than every source, else a run now."""
    if os.path.exists(LAYOUT_LOG):
        made = os.path.getmtime(LAYOUT_LOG)
        if all(os.path.getmtime(os.path.join(ROOT, s)) < made for s in LAYOUT_SOURCES):
            with open(LAYOUT_LOG) as fh:
                return fh.read()
    p = sh("make layout")
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    return p.stdout


def test_make_layout_as_written():
    out = layout_output()
    assert re.search(r"^layout: build/layout/ostage_pair.gds: ostage_pair [\d.]+ x [\d.]+ um", out,
                     re.M), out
    assert re.search(r"^DRC: 0 errors \(report: build/layout/drc.txt\)", out, re.M), out
    assert re.search(r"^LVS: match.*\(report: build/layout/lvs.txt\)", out, re.M), out
    # the dummy unit's seven warnings, each on its device
    assert re.search(r"^LVS: match; 7 extraction warnings, each a device accounted for", out,
                     re.M), out
    rows = open(os.path.join(ROOT, "build", "layout", "extract_warnings.txt")).read().splitlines()
    assert len(rows) == 8 and all(r.startswith("dac_dummy_l\t") for r in rows[1:]), rows
    m = re.search(r"^Extraction: (\d+) devices .* ([\d.]+) fF in \d+ capacitors", out, re.M)
    assert m and int(m.group(1)) > 0 and float(m.group(2)) > 0, out
    assert os.path.getsize(os.path.join(ROOT, "build", "layout", "ostage_pair.ext.spice")) > 0
    # each trunk's width, resistance and drop
    for trunk in ("tailA", "tailB", "vss", "avdd"):
        assert re.search(rf"^\s+{trunk}\s.* um\s+[\d.]+ ohm\s+[\d.]+ mV$", out, re.M), out
