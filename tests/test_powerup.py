"""Power-up bench: its generator and its post script (pytest, a few seconds; no ngspice run).

- bench/make_powerup.py --check: the committed bench/powerup_pwl.inc equals a new Icarus run of
  the RTL (vcsel_ctrl driven by bench/tb_powerup.sv), and a copy with one changed line is refused.
- the generator refuses a ramp that is not one code a tick.
- bench/powerup_post.py on the small made-up case in tests/cases/powerup/ (known answers; see its
  make_case.py), and on bad input: no waveform, a waveform lacking a column, an unparsed header
  line, a waveform that ends before the last window; each exits 1 with no figure.
The transistor run itself is the signoff bench `powerup` (every corner).
"""
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GEN = os.path.join(ROOT, "bench", "make_powerup.py")
POST = os.path.join(ROOT, "bench", "powerup_post.py")
CASE = os.path.join(ROOT, "tests", "cases", "powerup")
sys.path.insert(0, os.path.join(ROOT, "bench"))
import make_powerup  # noqa: E402


def run(*args):
    p = subprocess.run([sys.executable, *args], capture_output=True, text=True, cwd=ROOT)
    figs = {}
    for ln in p.stdout.splitlines():
        k, sep, v = ln.partition(" = ")
        if sep:
            figs[k] = float(v)
    return p.returncode, figs, p.stderr


def test_generator_check():
    rc, _, err = run(GEN, "--check")
    assert rc == 0, err


def test_generator_check_refuses_a_changed_file(tmp_path):
    bad = tmp_path / "pwl.inc"
    text = open(os.path.join(ROOT, "bench", "powerup_pwl.inc")).read()
    bad.write_text(text.replace("vth4 th4 0 0", "vth4 th4 0 {vdd}"))
    rc, _, err = run(GEN, "--check", "--out", str(bad))
    assert rc == 1 and "differs" in err


def test_generator_refuses_two_codes_a_tick():
    ev = make_powerup.plan_events()
    ev = [(t, n, 0b11 if (n == "th" and v == 0b1) else v) for t, n, v in ev]
    with pytest.raises(make_powerup.GenError):
        make_powerup.render(ev)


def test_post_small_case():
    rc, f, err = run(POST, CASE, "--pwl", os.path.join(CASE, "pwl_head.inc"), "--vdd", "1.8")
    assert rc == 0, err
    assert f["laser_dev_before_ramp_ua"] == pytest.approx(3, abs=0.01)
    assert f["mod_before_ramp_ua"] == pytest.approx(0, abs=0.01)
    for k in range(1, 5):
        assert f[f"mod_tick{k}_ua"] == pytest.approx(50 * k, abs=0.01)
    assert f["ramp_step_min_ua"] == pytest.approx(50, abs=0.01)
    assert f["ramp_step_max_ua"] == pytest.approx(50, abs=0.01)
    assert f["mod_after_loss_ua"] == pytest.approx(0, abs=0.01)
    assert f["bias_ok_rise_margin_ns"] == pytest.approx(300, abs=0.5)
    assert f["bias_ok_fall_margin_ns"] == pytest.approx(300, abs=0.5)
    assert f["restart_after_loss"] == 0


def _case_copy(tmp_path):
    d = tmp_path / "run"
    shutil.copytree(CASE, d)
    return d


def test_post_no_waveform(tmp_path):
    d = _case_copy(tmp_path)
    os.remove(d / "powerup.dat")
    rc, f, err = run(POST, str(d), "--pwl", str(d / "pwl_head.inc"), "--vdd", "1.8")
    assert rc == 1 and not f and "did not finish" in err


def test_post_missing_column(tmp_path):
    d = _case_copy(tmp_path)
    lines = (d / "powerup.dat").read_text().splitlines()
    lines[0] = lines[0].replace("v(bias_ok)", "v(other)")
    (d / "powerup.dat").write_text("\n".join(lines) + "\n")
    rc, f, err = run(POST, str(d), "--pwl", str(d / "pwl_head.inc"), "--vdd", "1.8")
    assert rc == 1 and not f and "lacks" in err


def test_post_unparsed_header(tmp_path):
    d = _case_copy(tmp_path)
    with open(d / "pwl_head.inc", "a") as fh:
        fh.write("* @window broken\n")
    rc, f, err = run(POST, str(d), "--pwl", str(d / "pwl_head.inc"), "--vdd", "1.8")
    assert rc == 1 and not f and "unparsed" in err


def test_post_short_waveform(tmp_path):
    d = _case_copy(tmp_path)
    lines = (d / "powerup.dat").read_text().splitlines()
    (d / "powerup.dat").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    rc, f, err = run(POST, str(d), "--pwl", str(d / "pwl_head.inc"), "--vdd", "1.8")
    assert rc == 1 and not f
