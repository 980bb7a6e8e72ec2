# ------------------------------------------------------------------------------------------------
# test_md.py: the monitor sense bench's post step, light line and one run
# ------------------------------------------------------------------------------------------------
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
from bench import md_post
from bench.common import spicerun
from bench.generated import make_md_light
from tests.cases import md_synth

POST = "bench.md_post"


def run_post(folder):
    p = subprocess.run([sys.executable, "-m", POST, str(folder)], capture_output=True, text=True,
                       cwd=ROOT)
    figs = {}
    for ln in p.stdout.splitlines():
        m = re.match(r"^(\w+) = (\S+)$", ln)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return p.returncode, figs, p.stderr


# known answers
@pytest.mark.parametrize("rise, fall, worst", [(0.6, -0.2, 0.6), (0.3, -1.4, 1.4),
                                               (-0.5, -0.9, 0.9)])
def test_threshold_takes_the_worse_ramp(tmp_path, rise, fall, worst):
    md_synth.write(str(tmp_path), code=13, rise_pct=rise, fall_pct=fall)
    rc, f, err = run_post(tmp_path)
    assert rc == 0, err
    assert f["threshold_error_pct"] == pytest.approx(worst, abs=2e-3)
    assert f["threshold_rise_pct"] == pytest.approx(rise, abs=2e-3)
    assert f["threshold_fall_pct"] == pytest.approx(fall, abs=2e-3)


def test_set_current_is_four_microamperes_a_code(tmp_path):
    # a ramp made for code 250 read as code 125 would sit 100 % off
    md_synth.write(str(tmp_path), code=250, rise_pct=0.4, fall_pct=-0.4)
    rc, f, err = run_post(tmp_path)
    assert rc == 0, err
    assert f["threshold_error_pct"] == pytest.approx(0.4, abs=2e-3)


@pytest.mark.parametrize("up, down", [(0.31, 0.27), (0.22, 0.41)])
def test_response_takes_the_longer_step(tmp_path, up, down):
    md_synth.write(str(tmp_path), up_us=up, down_us=down, tau_up_us=0.25, tau_down_us=0.4)
    rc, f, err = run_post(tmp_path)
    assert rc == 0, err
    assert f["response_us"] == pytest.approx(max(up, down), abs=1e-3)
    assert f["response_up_us"] == pytest.approx(up, abs=1e-3)
    assert f["tau_min_us"] == pytest.approx(0.25, rel=0.01)
    assert f["tau_max_us"] == pytest.approx(0.4, rel=0.01)


@pytest.mark.parametrize("shift_mv, pct", [(-3.0, 0.1), (6.0, -0.2)])
def test_ripple_shift_and_level(tmp_path, shift_mv, pct):
    # filt - md_avg falls 6.637 V a mA, at a 0.452 mA mean
    md_synth.write(str(tmp_path), code=113, shift_mv=shift_mv, low_v=0.6, high_v=0.7)
    rc, f, err = run_post(tmp_path)
    assert rc == 0, err
    assert f["ripple_shift_signed_pct"] == pytest.approx(pct, rel=1e-3)
    assert f["ripple_shift_pct"] == pytest.approx(abs(pct), rel=1e-3)
    assert f["level_min_v"] == pytest.approx(0.6) and f["level_max_v"] == pytest.approx(0.7)


def test_other_codes_print_no_level_or_ripple(tmp_path):
    md_synth.write(str(tmp_path), code=63)
    rc, f, err = run_post(tmp_path)
    assert rc == 0, err
    assert "level_min_v" not in f and "ripple_shift_pct" not in f


# damaged runs
@pytest.mark.parametrize("damage, says", [
    ("no_ramp", "no waveform"),
    ("error", "simulation failed"),
    ("no_case", "md_case"),
    ("nan", "not a number"),
    ("step_off", "not 0.98 x the threshold"),
    ("far", "never rises"),
    ("no_ripple_file", "md_ripple.dat"),
    ("one_dc", "DC points, not 2"),
])
def test_damaged_runs_fail(tmp_path, damage, says):
    code = 113 if damage in ("no_ripple_file", "one_dc") else 13
    kw = {"step_factor": (0.97, 1.02)} if damage == "step_off" else {}
    folder = md_synth.write(str(tmp_path), code=code, **kw)
    log = os.path.join(folder, "run.log")
    text = open(log).read()
    if damage == "no_ramp":
        os.remove(os.path.join(folder, "md_ramp.dat"))
    elif damage == "error":
        open(log, "w").write(text + "Error: timestep too small\n")
    elif damage == "no_case":
        open(log, "w").write(text.replace("md_case", "mdcase"))
    elif damage == "nan":
        path = os.path.join(folder, "md_step.dat")
        lines = open(path).read().splitlines()
        lines[500] = " ".join(["nan"] * 5)
        open(path, "w").write("\n".join(lines) + "\n")
    elif damage == "far":
        # mon_hi stays low on the rising ramp
        path = os.path.join(folder, "md_ramp.dat")
        lines = open(path).read().splitlines()
        rows = [lines[0]] + [" ".join(ln.split()[:2] + ["0"]) for ln in lines[1:]]
        open(path, "w").write("\n".join(rows) + "\n")
    elif damage == "no_ripple_file":
        os.remove(os.path.join(folder, "md_ripple.dat"))
    elif damage == "one_dc":
        open(log, "w").write("\n".join(ln for ln in text.splitlines()
                                       if not ln.startswith("md_ripple_dc 0.45652")) + "\n")
    rc, f, err = run_post(tmp_path)
    assert rc == 1 and not f
    assert says in err


# light line
def test_light_line_is_fresh():
    p = subprocess.run([sys.executable, "-m", "bench.generated.make_md_light", "--check"],
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 0, p.stderr


def test_light_line_is_one_prbs7_period():
    text = open(os.path.join(ROOT, "bench", "generated", "prbs7_bits.inc")).read()
    bits = make_md_light.read_bits(text)
    period = make_md_light.one_period(bits)
    assert len(period) == 127 and sum(period) == 1
    pts, repeat = make_md_light.waveform(period)
    assert pts[-1][0] - repeat == pytest.approx(127 * 312.5e-12)
    # a ramp's mean is its ends' mean, so a period averages to 1/127
    assert make_md_light.period_mean(pts[2:], repeat) == pytest.approx(1 / 127)
    with pytest.raises(make_md_light.LightError, match="repeat"):
        make_md_light.one_period(bits[:127] + [-b for b in bits[127:]])


# one run at tt, code 250: the threshold ramps and the response steps
def test_bench_at_tt(tmp_path):
    deck = open(os.path.join(ROOT, "bench", "md.sp")).read()
    assert deck.count(".param s_code = 113\n") == 1
    short = tmp_path / "md.sp"
    short.write_text(deck.replace(".param s_code = 113\n", ".param s_code = 250\n"))
    (tmp_path / "generated").mkdir()
    (tmp_path / "generated" / "md_prbs7.inc").write_text(
        open(os.path.join(ROOT, "bench", "generated", "md_prbs7.inc")).read())
    out = os.path.join(ROOT, "build", "sim", "md_pytest")
    rc, log = spicerun.run(str(short), "tt", out)
    assert rc == 0, f"ngspice exit {rc}, see {log}"
    f = md_post.figures(out)
    assert f["threshold_edges"] == 2
    assert f["threshold_error_pct"] < 2
    assert 0.1 < f["response_us"] < 0.5
    assert 0.2 < f["tau_min_us"] <= f["tau_max_us"] < 0.5
