"""Each command line of the specification, run exactly as it is written there (design review R11).

`make lane CORNER=ss TEMP=85` once failed before any simulation: Make exported TEMP to its recipes and
Icarus took it as its temporary folder. Here every command line of the specification's statement of
work is run from the project root as a user types it:

- `make lane CORNER=ss TEMP=85` runs to the end (the transistor lane at ss, 85 C, with ostage_pair's
  extracted layout, which it makes first if it is not up to date) and prints the bit errors over the
  checked bits, the eye, and where each figure comes from;
- `make budget` prints the peak-distortion eye and the voltage and timing budget from the pulse
  responses it simulates at the corner (tt by default: about 40 CPU-s);
- `make layout` draws ostage_pair, states its trunks (design review R16) and prints DRC 0, LVS match
  and the extraction, each with its report (about 2.5 minutes);
- `make tracking TSTART=-40 TEND=85` and `make datasheet` are not built yet (they stand in
  signoff/pending): each says so and exits 2, which these tests hold until they are built.
"""
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def sh(line):
    """Run one command line in a shell from the project root, as typed."""
    return subprocess.run(line, shell=True, cwd=ROOT, capture_output=True, text=True)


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


def test_make_budget_as_written():
    p = sh("make budget")
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    out = p.stdout
    assert "budget at tt" in out, out
    assert re.search(r"^peak-distortion eye at the laser: \d+ mV, [\d.]+ UI", out, re.M), out
    assert "voltage budget at the laser" in out and "timing budget" in out, out
    assert re.search(r"^\s+eye height at 1e-12\s+\d", out, re.M), out
    assert re.search(r"^\s+eye width at 1e-12 \(bathtub", out, re.M), out


def test_make_tracking_as_written_not_built_yet():
    p = sh("make tracking TSTART=-40 TEND=85")
    assert p.returncode == 2, p.stdout + p.stderr
    assert "not built yet" in p.stderr


def test_make_layout_as_written():
    p = sh("make layout")
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    out = p.stdout
    assert re.search(r"^layout: build/layout/ostage_pair.gds: ostage_pair [\d.]+ x [\d.]+ um", out,
                     re.M), out
    assert re.search(r"^DRC: 0 errors \(report: build/layout/drc.txt\)", out, re.M), out
    assert re.search(r"^LVS: match.*\(report: build/layout/lvs.txt\)", out, re.M), out
    m = re.search(r"^Extraction: (\d+) devices .* ([\d.]+) fF in \d+ capacitors", out, re.M)
    assert m and int(m.group(1)) > 0 and float(m.group(2)) > 0, out
    assert os.path.getsize(os.path.join(ROOT, "build", "layout", "ostage_pair.ext.spice")) > 0
    # R16: each trunk's width, resistance and drop
    for trunk in ("tailA", "tailB", "vss", "avdd"):
        assert re.search(rf"^\s+{trunk}\s.* um\s+[\d.]+ ohm\s+[\d.]+ mV$", out, re.M), out


def test_make_datasheet_as_written_not_built_yet():
    p = sh("make datasheet")
    assert p.returncode == 2, p.stdout + p.stderr
    assert "not built yet" in p.stderr
