# ------------------------------------------------------------------------------------------------
# test_apc.py: the bias loop's model, record and figures
# ------------------------------------------------------------------------------------------------
import math
import os
import re
import subprocess
import time

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
from model import apc, optics, tracking
from model import apc_tracking as run


# ---- optics -------------------------------------------------------------------------------------
def test_threshold_and_light_known_answers():
    assert optics.i_th(20.0) == pytest.approx(0.6e-3)
    assert optics.i_th(-40.0) == pytest.approx(0.816e-3)
    assert optics.i_th(85.0) == pytest.approx(0.8535e-3)
    assert optics.light(0.5e-3, 27.0) == 0.0                    # dark below threshold
    assert optics.light(10.6e-3, 25.0) == pytest.approx(0.30 * (10.6e-3 - optics.i_th(25.0)))
    p1, p0, mean = optics.levels(10e-3, 100, 27.0)              # +-5 mA about 10 mA
    assert p1 == pytest.approx(optics.light(15e-3, 27.0))
    assert p0 == pytest.approx(optics.light(5e-3, 27.0))
    assert mean == pytest.approx(optics.light(10e-3, 27.0))     # both above threshold
    _, p0, mean = optics.levels(2e-3, 40, 27.0)                 # the zero clipped dark
    assert p0 == 0.0 and mean > optics.light(2e-3, 27.0)


def test_skewed_mpd_reads_high_cold_and_low_hot():
    assert optics.rho(-40.0) == optics.rho(85.0) == optics.RHO25
    assert optics.rho(-40.0, skewed=True) == pytest.approx(1.10 * optics.RHO25)
    assert optics.rho(85.0, skewed=True) == pytest.approx(0.90 * optics.RHO25)
    assert optics.rho(22.5, skewed=True) == pytest.approx(optics.RHO25)


def test_set_point_gives_the_bias_of_the_plan():
    # 452 uA of MPD current needs about 14.07 mA at 85 C, 10.73 at 27 C and 8.79 at -40 C
    for t_c, ma in ((85.0, 14.07), (27.0, 10.73), (-40.0, 8.79)):
        i = apc.set_current(apc.SET_CODE) / (optics.RHO25 * optics.eta(t_c)) + optics.i_th(t_c)
        assert i * 1e3 == pytest.approx(ma, abs=0.01)


def test_set_tables():
    assert apc.set_table() == [apc.SET_CODE * apc.Q_FRAC] * 33
    skew = apc.set_table(skewed=True)
    assert skew[0] == round(113 * 1.1 * 16) and skew[31] == round(113 * (1 - 0.1 * 123 / 125) * 16)
    assert all(a > b for a, b in zip(skew, skew[1:]))


# ---- sense --------------------------------------------------------------------------------------
def test_filter_step_reaches_63_percent_at_tau():
    s = apc.Sense()
    s.wander = 0.0
    i_bias = 10e-3
    x = s.mpd_current(i_bias, 0, 27.0)
    for _ in range(10):
        s.advance(apc.TAU / 10, i_bias, 0, 27.0)
        s.wander = 0.0
    assert s.filt == pytest.approx(x * (1 - math.exp(-1)), rel=1e-9)


def test_wander_rms_and_seed():
    def series(seed):
        s = apc.Sense(seed=seed)
        out = []
        for _ in range(20000):
            s.advance(apc.TAU / 2, 0.0, 0, 27.0)
            out.append(s.wander)
        return out
    a = series(1)
    rms = math.sqrt(sum(w * w for w in a) / len(a))
    assert rms == pytest.approx(apc.WANDER_RMS, rel=0.08)
    assert apc.WANDER_RMS == pytest.approx(0.72 * math.sqrt(312.5e-12 / 1e-6))
    assert series(1)[:50] == a[:50] and series(2)[:50] != a[:50]


def test_comparator_against_the_set_current():
    s = apc.Sense()
    s.filt, s.wander = 452.1e-6, 0.0
    assert s.mon_hi(113)
    s.filt = 451.9e-6
    assert not s.mon_hi(113)
    s.lost = True
    assert s.mpd_current(14e-3, 0, 85.0) == 0.0


# ---- the record and its figures -----------------------------------------------------------------
def record(case="ideal", bias=170, mod=120, lock_at=9, bump=None, t_c=27.0, fault=False):
    """A record as rtl/tests/apc_run.py writes it, the laser held at t_c (TEND = TSTART)."""
    lines = [f"case {case} {t_c!r} {t_c!r}", "enable 500.0"]
    n = 240 if fault else 120
    for i in range(1, n + 1):
        t = i * 1000.0 + 32.5
        st = 9 if i < lock_at else (2 if i == lock_at else 5)
        b = 64 if i < lock_at else bias
        m = 0 if i <= lock_at else mod
        if bump and bump[0] <= i < bump[0] + 10:
            b = bump[1]
        if fault and i >= 80:
            b, st = min(bias + (i - 80), 240), 5
            if i >= 80 + (240 - bias) + 64:
                b, st = 0, 8
        on = 0 if st == 8 else 1
        lines.append(f"tick {t:.1f} {t_c!r} {tracking.quantise(t_c)} {st} {b} {on} {m if on else 0} "
                     f"{mod} 113 {on} {0 if on else 1} 0")
        if i == 30:
            lines.append(f"ramp {t:.1f}")
        if fault and i == 60:
            lines.append(f"event open {t:.1f}")
    if fault:
        lines.append(f"biasoff {(80 + (240 - bias) + 64) * 1000.0 + 22.5:.1f}")
    lines.append(f"end {n} {64 if fault else 0}")
    return lines


def test_steady_record_figures():
    fig = run.evaluate(run.parse_record(record()))
    assert fig["power_error_db"] == pytest.approx(0.0, abs=1e-12)
    assert fig["er_error_db"] == pytest.approx(0.0, abs=1e-12)
    assert fig["lock_us"] == pytest.approx((9032.5 - 500.0) / 1e3)
    # zeros: 64 uA a bias code less 50 uA a modulation code; before the modulation, the bias alone
    assert fig["zero_min_ma"] == pytest.approx(170 * 0.064 - 120 * 0.05)


@pytest.mark.parametrize("code", [180, 160])
def test_power_error_both_ways(code):
    """A 10-tick window at another bias code: the power error is that window's, up or down."""
    fig = run.evaluate(run.parse_record(record(bump=(60, code))))
    p = lambda b: optics.levels(b * apc.BIAS_LSB, 120, 27.0)[2]
    assert fig["power_error_db"] == pytest.approx(abs(10 * math.log10(p(code) / p(170))), rel=1e-9)
    assert fig["er_error_db"] > 0.1
    other = run.evaluate(run.parse_record(record(bump=(60, 340 - code))))
    assert other["power_error_db"] != pytest.approx(fig["power_error_db"], rel=1e-3)


def test_fault_ticks_from_bias_max():
    fig = run.evaluate(run.parse_record(record(case="open", fault=True)))
    assert fig["fault_ticks"] == pytest.approx(64.0, abs=0.01)


@pytest.mark.parametrize("bad", ["tick 1000.0 27.0 216 5 170 1", "tick 1000.0 27.0 x 5 170 1 120 120 113 1 0 0",
                                 "end 3", "bogus line"])
def test_unparsed_record_line_fails(bad):
    lines = record()
    lines.insert(5, bad)
    with pytest.raises(run.RunError, match="not parsed"):
        run.parse_record(lines)


def test_incomplete_records_fail():
    with pytest.raises(run.RunError, match="incomplete"):
        run.parse_record(record()[:-1])
    never = [x.replace(" 2 ", " 9 ").replace(" 5 ", " 9 ") if x.startswith("tick") else x
             for x in record()]
    with pytest.raises(run.RunError, match="never locked"):
        run.evaluate(run.parse_record(never))
    with pytest.raises(run.RunError, match="never reached its ramp"):
        run.evaluate(run.parse_record([x for x in record() if not x.startswith("ramp")]))


# ---- the command --------------------------------------------------------------------------------
@pytest.mark.parametrize("args, says", [
    ("CASE=nokit", "CASE=nokit is not one of ideal, skewed, setdrop, open"),
    ("TSTART=-50", "TSTART=-50 is outside the rated range, -40 to 85 C"),
    ("TEND=90", "TEND=90 is outside the rated range, -40 to 85 C"),
    ("TSTART=abc", "TSTART=abc is not a number"),
])
def test_bad_inputs_exit_2_before_any_simulation(args, says):
    t0 = time.time()
    p = subprocess.run(f"make apc {args}", shell=True, cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 2, p.stdout + p.stderr
    lines = [x for x in p.stderr.splitlines() if x.startswith("make apc:")]
    assert len(lines) == 1 and says in lines[0], p.stderr
    assert "vcsel_ctrl" not in p.stdout
    assert time.time() - t0 < 10


def test_signoff_run_takes_the_other_end():
    assert run.other_end(-40.0) == 85.0 and run.other_end(85.0) == -40.0
