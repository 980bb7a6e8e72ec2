# ------------------------------------------------------------------------------------------------
# test_powerup.py: the power-up benches' generators and post steps
# ------------------------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GEN = "bench.generated.make_powerup"
POST = "bench.powerup_post"
CASE = os.path.join(ROOT, "tests", "cases", "powerup")
from bench.generated import make_powerup
from bench import powerup_post
from rtl.tests import vctl


def run(*args):
    p = subprocess.run([sys.executable, "-m", *args], capture_output=True, text=True, cwd=ROOT)
    figs = {}
    for ln in p.stdout.splitlines():
        k, sep, v = ln.partition(" = ")
        if sep:
            figs[k] = float(v)
    return p.returncode, figs, p.stderr


# ---- generator ---------------------------------------------------------------------------------
def test_generator_check():
    rc, _, err = run(GEN, "--check")
    assert rc == 0, err


def test_generator_check_refuses_a_changed_file(tmp_path):
    bad = tmp_path / "pwl.inc"
    text = open(os.path.join(ROOT, "bench", "generated", "powerup_pwl.inc")).read()
    bad.write_text(text.replace("rth4 th4 0 0.35k", "rth4 vlogic th4 1.03k"))
    rc, _, err = run(GEN, "--check", "--out", str(bad))
    assert rc == 1 and "differs" in err


def test_generated_run_passes_apc_open_loop():
    # APC holds for its four settling ticks and locks on the fifth, with no search
    ev, _, _ = powerup_post.read_header(os.path.join(ROOT, "bench", "generated", "powerup_pwl.inc"))
    states = [(t * 1e9, v) for t, n, v in ev if n == "state"]
    order = [v for k, (_, v) in enumerate(states) if k == 0 or v != states[k - 1][1]]
    assert order == [0, 1, 9, 2, 3, 4, 5, 8]
    t_apc = next(t for t, v in states if v == 9)
    t_data = next(t for t, v in states if v == 2)
    assert 4000.0 < t_data - t_apc <= 5000.0


def test_bias_init_leaves_the_loss_code_unclamped():
    assert vctl.clamp(make_powerup.BIAS_INIT) >= make_powerup.LOSS_CODE
    assert make_powerup.BIAS_INIT * 64e-6 == pytest.approx(14e-3, abs=32e-6)


def test_generator_refuses_two_codes_a_tick():
    ev = make_powerup.plan_events()
    ev = [(t, n, 0b11 if (n == "th" and v == 0b1) else v) for t, n, v in ev]
    with pytest.raises(make_powerup.GenError):
        make_powerup.render(ev)


# ---- post step ---------------------------------------------------------------------------------
# the known answers come from tests/cases/powerup/make_case.py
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


# ---- bias lost at code 160 ---------------------------------------------------------------------
LOSS_POST = "bench.powerup_loss_post"
LOSS_CASE = os.path.join(ROOT, "tests", "cases", "powerup_loss")
from tests.cases.powerup_loss import make_case as loss_case  # noqa: E402


def loss_events(clear_at=730.0):
    ev = [(0.0, "state", 5), (0.0, "bias_en", 1), (0.0, "drv_en", 1), (0.0, "iref", 1),
          (0.0, "th", (1 << 160) - 1), (1000.0, "iref", 0), (1430.0, "drv_en", 0),
          (clear_at, "th", 0), (1430.0, "bias_en", 0), (6000.0, "iref", 1)]
    return sorted(ev, key=lambda e: e[0])


def test_loss_generator_check():
    rc, _, err = run(GEN, "--loss", "--check")
    assert rc == 0, err


def test_loss_generator_takes_the_logics_edge():
    text = make_powerup.render_loss(loss_events(1430.0))
    assert "* @event 300.000 iref 0" in text and "* @event 730.000 th 0" in text
    assert "vth0 th0_q 0 pwl(0.0000n {vdd} 730.0000n {vdd} 730.1000n 0)" in text
    assert "xbuf_th0 th0_q 0 0 vlogic vlogic th0 sky130_fd_sc_hd__buf_4\n" in text
    assert "eth159 th159_src 0 th0 0 1\n" in text
    assert "rth159 th159_src th159 r = {time < 730.0000n ? 1.03k : 0.35k}\n" in text
    assert "rth160 th160 0 0.35k\n" in text


def test_loss_generator_keeps_one_cell_for_the_cleared_lines():
    text = make_powerup.render_loss(loss_events(1430.0))
    cells = [ln.split()[-2] for ln in text.splitlines() if ln.startswith("xbuf_")]
    assert cells == ["bias_en", "drv_en", "th0"]
    assert sum(ln.startswith("eth") for ln in text.splitlines()) == 159


def test_generator_keeps_a_cell_on_each_line_that_rises_alone():
    text = make_powerup.render(make_powerup.plan_events())
    cells = [ln.split()[-2] for ln in text.splitlines() if ln.startswith("xbuf_")]
    assert cells == ["bias_en", "drv_en", "th0", "th1", "th2", "th3"]
    assert not any(ln.startswith("eth") for ln in text.splitlines())


def test_follower_resistance_follows_the_logic():
    line = make_powerup.follower_line("th5", "th0", [(0.0, 0), (10.0, 1), (20.0, 1), (30.0, 0)])
    assert line == ("eth5 th5_src 0 th0 0 1\n"
                    "rth5 th5_src th5 r = {time < 10.0000n ? 0.35k : (time < 30.0000n ? 1.03k : 0.35k)}\n")


def test_loss_generator_refuses_th_cleared_apart_from_drv_en():
    with pytest.raises(make_powerup.GenError, match="not one edge"):
        make_powerup.render_loss(loss_events(1440.0))


def test_loss_generator_refuses_another_code():
    ev = [(t, n, (1 << 159) - 1 if n == "th" and v else v) for t, n, v in loss_events(1430.0)]
    with pytest.raises(make_powerup.GenError, match="not at code 160"):
        make_powerup.render_loss(ev)


def loss_run(folder):
    return run(LOSS_POST, str(folder), "--pwl", os.path.join(str(folder), "pwl_head.inc"),
               "--vdd", "1.8")


def test_loss_post_small_case():
    rc, f, err = loss_run(LOSS_CASE)
    assert rc == 0, err
    assert f["laser_min_run_ma"] == pytest.approx(6.0, abs=1e-6)
    assert f["mod_run_ua"] == pytest.approx(8000, abs=0.01)
    assert f["laser_min_loss_ma"] == pytest.approx(10.5, abs=1e-6)
    assert f["laser_min_loss_at_us"] == pytest.approx(0.348, abs=1e-3)
    assert f["loss_pull_ma"] == pytest.approx(3.5, abs=1e-6)
    assert f["loss_push_ma"] == pytest.approx(0, abs=1e-6)
    assert f["mod_end_ua"] == pytest.approx(0, abs=0.01)
    assert f["bias_ok_fall_margin_ns"] == pytest.approx(10, abs=0.01)


def test_loss_post_deeper_dip_after_the_loss(tmp_path):
    loss_case.write(str(tmp_path), depth=9e-3)
    rc, f, err = loss_run(tmp_path)
    assert rc == 0, err
    assert f["laser_min_run_ma"] == pytest.approx(6.0, abs=1e-6)
    assert f["laser_min_loss_ma"] == pytest.approx(5.0, abs=1e-6)


def test_loss_post_modulation_past_the_data_fails(tmp_path):
    loss_case.write(str(tmp_path), mod_to_end=True)
    rc, f, err = loss_run(tmp_path)
    assert rc == 1 and not f and "modulation" in err


@pytest.mark.parametrize("case", ["no waveform", "missing column", "unparsed header", "short"])
def test_loss_post_bad_input(tmp_path, case):
    d = tmp_path / "run"
    shutil.copytree(LOSS_CASE, d)
    dat = d / "powerup_loss.dat"
    lines = dat.read_text().splitlines()
    if case == "no waveform":
        os.remove(dat)
    elif case == "missing column":
        lines[0] = lines[0].replace("i(vlas)", "i(other)")
        dat.write_text("\n".join(lines) + "\n")
    elif case == "unparsed header":
        with open(d / "pwl_head.inc", "a") as fh:
            fh.write("* @event broken\n")
    else:
        dat.write_text("\n".join(lines[:len(lines) // 3]) + "\n")
    rc, f, err = loss_run(d)
    assert rc == 1 and not f, err
