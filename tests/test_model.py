"""The model's equations on synthetic pulses (model/link.py), and make budget's input checks.
No transistor is simulated here: the budget and agreement benches run the corners."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import link  # noqa: E402

NS, UI = link.NS, link.UI


def triangle(half_width_ui, n_ui=32, at_ui=4):
    """A pulse 1 - |t - t0| / w on the model's periodic grid, peak at at_ui UI."""
    t = np.arange(n_ui * NS) / NS
    return np.clip(1 - np.abs(t - at_ui) / half_width_ui, 0, None)


def test_matched_junction_has_no_odd_mode():
    q = triangle(1.3)
    e, o = link.junction(q, a=0.0, tau=0.0)
    assert np.array_equal(e, q)
    assert np.max(np.abs(o)) == 0.0
    e2, o2 = link.junction(q, a=0.04, tau=8e-12)
    assert np.max(np.abs(o2)) > 0.02            # mismatch makes an odd mode
    assert np.allclose(e2 + o2, q)              # p_A = e + o


def test_mismatch_enters_as_scaled_delayed_copy():
    q = triangle(1.3)
    e, o = link.junction(q, a=0.1, tau=0.0)
    assert np.allclose(e - o, 1.1 * q)          # p_B = (1 + a) p_A
    d = UI / NS * 3
    e, o = link.junction(q, a=0.0, tau=d)
    assert np.allclose(e - o, np.roll(q, 3), atol=2e-3)


def test_peak_distortion_eye_of_known_cursors():
    # flat cursors: pre -0.1, main 1, post 0.2 and 0.05 -> height 2 (1 - 0.35), open the whole UI
    q = np.zeros(32 * NS)
    for k, c in {3: -0.1, 4: 1.0, 5: 0.2, 6: 0.05}.items():
        q[k * NS:(k + 1) * NS] = c
    pd = link.pd_eye(q)
    assert pd["height"] == pytest.approx(1.3, abs=1e-12)
    assert pd["width_ui"] == pytest.approx(1.0)
    assert pd["settled"] == pytest.approx(2 * 1.15)


def test_peak_distortion_width_of_a_triangle():
    # triangle of half-width 1 UI plus a flat cursor of 0.5 two UI later:
    # inner contour 1 - 2|u| - 0.5 > 0 for |u| < 1/4 UI -> width 0.5 UI, height 2 (1 - 0.5) = 1
    q = triangle(1.0)
    q[6 * NS:7 * NS] += 0.5
    pd = link.pd_eye(q)
    assert pd["height"] == pytest.approx(1.0, abs=1e-9)
    assert pd["width_ui"] == pytest.approx(0.5, abs=1.5 / NS)


def test_prbs_eye_of_ideal_pulse_is_full():
    q = np.zeros(link.N_PRBS7 * NS)
    q[:NS] = 0.5
    y = link.periodic_wave(q, link.prbs7(link.N_PRBS7))
    # square bits: every one at +0.5, every zero at -0.5 (less the pattern's mean)
    e = link.prbs_eye(y, link.prbs7(link.N_PRBS7))
    assert e["height"] == pytest.approx(1.0, abs=1e-6)
    assert e["errors"] == 0


def test_bathtub_is_monotonic_and_closes_with_jitter():
    dev = np.array([-4e-12, -1e-12, 0.0, 2e-12, 5e-12])
    x = np.linspace(0, UI, 513)
    ber = link.bathtub(dev, 1.5e-12, x)
    half = len(x) // 2
    assert np.all(np.diff(ber[:half]) <= 1e-30)
    assert np.all(np.diff(ber[half:]) >= -1e-30)
    w1 = link.width_at(ber, x)
    w2 = link.width_at(link.bathtub(dev, 3e-12, x), x)
    assert 0 < w2 < w1 < 1
    # DJ pp 9 ps and 2 Q sigma: width = UI - DJ - 2 Q sigma within a grid step or two
    assert w1 * UI == pytest.approx(UI - 9e-12 - 2 * 7.03 * 1.5e-12, abs=2 * UI / 512 + 1e-12)


def test_skew_tolerance_is_zero_without_skew_and_seeded():
    q = triangle(1.2, n_ui=link.N_PRBS7)
    h = np.ones(len(q) // 2 + 1)
    m0, p0, _ = link.skew_tolerance(q, h, rms=0.0, draws=10)
    assert p0 == pytest.approx(0.0, abs=1e-9)
    a = link.skew_tolerance(q, h, draws=50)
    b = link.skew_tolerance(q, h, draws=50)
    assert a[1] == b[1] and a[1] > 0


def test_laser_transfer_at_low_frequency_is_the_divider():
    # in band, far below the line's and laser's poles: the junction's source (the two paths' lines
    # in parallel, matched) into the laser's Rs + rd: |H| ~ 2 (Rs + rd) / (2 (Z_b) + Rs + rd) with Z_b
    # the back impedance; with R = 50 ohm that is near 1 (a matched laser sees the wave whole)
    h = link.h_even(np.array([50e6]), 50.0, 27.0)
    assert abs(h[0]) == pytest.approx(1.0, abs=0.06)


def test_budget_inputs_are_current():
    p = subprocess.run([sys.executable, os.path.join(ROOT, "model", "budget.py"),
                        "--write-inputs", "--check"], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr


@pytest.mark.parametrize("args", [["--corner", "sss"], ["--mod-code", "400"]])
def test_bad_input_exits_2(args):
    p = subprocess.run([sys.executable, os.path.join(ROOT, "model", "budget.py")] + args,
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2
    assert "make budget:" in p.stderr


def test_make_budget_bad_corner_exits_2():
    p = subprocess.run(["make", "-s", "budget", "CORNER=nope"], capture_output=True, text=True,
                       cwd=ROOT)
    assert p.returncode == 2
    assert "no corner named 'nope'" in p.stderr


def test_pulse_fit_recovers_a_known_pulse():
    # a linear path with a known +-1 pulse, driven by the budget deck's symbols: the fit returns it,
    # and predicts the bits left out of the fit
    sys.path.insert(0, os.path.join(ROOT, "bench"))
    import budget
    sym = budget.stimulus()
    t = np.arange((len(sym) + 4) * NS) * UI / NS
    q_true = 0.4 * triangle(0.8, n_ui=link.N_PRBS7, at_ui=2) - 0.03 * triangle(1.0, n_ui=link.N_PRBS7, at_ui=4)
    x = np.zeros(len(t))
    for k, sk in enumerate(sym):
        x += sk * np.interp(t - k * UI, np.arange(len(q_true)) * UI / NS, q_true, left=0, right=0)
    q, sol = link.fit_pulse(t, x + 0.1, sym, fit=budget.FIT)
    assert np.allclose(q[:20 * NS], q_true[:20 * NS], atol=1e-9)
    assert np.allclose(sol[:, -1], 0.1, atol=1e-9)
    n_chk = np.arange(*budget.CHECK)
    sim = np.array([np.interp(k * UI + np.arange(NS) * UI / NS, t, x + 0.1) for k in n_chk])
    assert np.allclose(link.predict(sol, sym, n_chk), sim, atol=1e-9)


def test_model_predicts_the_behavioural_lane(tmp_path):
    # the junction, line, laser and eye of the model against the behavioural lane (bench/lane_ideal.sp,
    # a linear driver): the path's pulse from tests/cases/ideal_path.sp, the lane's eye as the lane
    # bench measures it; they agree within 1 % (0.3 % when written)
    sys.path.insert(0, os.path.join(ROOT, "bench"))
    import budget
    import corner
    import lane_post
    import spicerun
    sym = budget.stimulus()
    pts = [(0.0, sym[0])]
    for k in range(1, len(sym)):
        if sym[k] != sym[k - 1]:
            pts += [(k * UI - 20e-12, sym[k - 1]), (k * UI + 20e-12, sym[k])]
    case = tmp_path / "case"
    case.mkdir()
    deck = open(os.path.join(ROOT, "tests", "cases", "ideal_path.sp")).read().replace(
        "../../channel/channel.sp", os.path.join(ROOT, "channel", "channel.sp"))
    (case / "ideal_path.sp").write_text(deck)
    (case / "ideal_bits.inc").write_text(
        "vbit bit 0 PWL(" + " ".join(f"{t*1e12:.2f}p {v}" for t, v in pts) + ")\n")
    out = str(tmp_path / "path")
    budget.ngspice(budget.deck_text(str(case / "ideal_path.sp"),
                                    corner.header("tt", params={"mod_code": 160})), out, "p")
    path = budget.read_path(out, noise=False)
    assert path["i_tail"] == pytest.approx(8e-3, rel=1e-3)      # one path's supply: half its tail
    path["i_tail"] = 16e-3
    rc, log = spicerun.run(os.path.join(ROOT, "bench", "lane_ideal.sp"), "tt", str(tmp_path / "lane"),
                           params={"mod_code": 160})
    assert rc == 0, open(log).read()[-2000:]
    e, f = lane_post.figures(str(tmp_path / "lane"))
    m, _ = budget.model(path, 27.0, bits=budget.same_bits(e["bits"]), skew=False)
    assert m["r_load_ohm"] == pytest.approx(50.0, rel=1e-3)
    assert m["prbs_height_mv"] == pytest.approx(f["eye_height_mv"], rel=0.01)
