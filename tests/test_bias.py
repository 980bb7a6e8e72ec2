"""Bias block: enable, currents, start-up and bias_ok (pytest, about 40 s on two cores).

Runs bench/bias_startup.py at tt, ss, ss_rlow and ff with iref = 100 uA, with iref missing (0 A)
and with iref = 40 uA, two runs at once. Checks: while bias_en is low every output is below 1 uA;
ib_* at tt within 10 % of 50 uA; iref_dac within 2 % of 100 uA at every corner; bias_ok high
within 1 us of bias_en at every corner; bias_ok low throughout with iref missing, and with
iref = 40 uA (below the window: the replica's ~50 uA is above it), though the replica current
passes through the window while it ramps up; own consumption <= 1 mA. A run that fails or prints
no figure fails the test.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchfigs  # noqa: E402


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "bench", "bias_startup.py")
CORNERS = ["tt", "ss", "ss_rlow", "ff"]
VDD = {"tt": 1.80, "ss": 1.71, "ss_rlow": 1.71, "ff": 1.89}
IB = ["ib_mux", "ib_a1", "ib_a2", "ib_a3", "ib_a4", "ib_b1", "ib_b2", "ib_b3", "ib_b4"]
CASES = [(c, i) for c in CORNERS for i in (100, 0, 40)]


def _run(case):
    corner, iref = case
    out = os.path.join(ROOT, "build", "chain", f"test_startup_{corner}_{iref}")
    return benchfigs.run(BENCH, "--corner", corner, "--out", out, "--iref-ua", str(iref))


@pytest.fixture(scope="module")
def runs():
    with ThreadPoolExecutor(max_workers=2) as ex:
        return dict(zip(CASES, ex.map(_run, CASES)))


def _ok(runs, case):
    rc, f, err = runs[case]
    assert rc == 0, f"bias_startup failed at {case}: {err[-2000:]}"
    return f


@pytest.mark.parametrize("case", CASES)
def test_disabled_outputs_zero(runs, case):
    f = _ok(runs, case)
    assert f["off_max_ua"] < 1.0


@pytest.mark.parametrize("pin", IB)
def test_ib_at_tt(runs, pin):
    f = _ok(runs, ("tt", 100))
    assert abs(f[pin + "_ua"] - 50.0) <= 5.0, (pin, f[pin + "_ua"])


@pytest.mark.parametrize("corner", CORNERS)
def test_iref_dac(runs, corner):
    f = _ok(runs, (corner, 100))
    assert abs(f["iref_dac_ua"] - 100.0) <= 2.0, (corner, f["iref_dac_ua"])


@pytest.mark.parametrize("corner", CORNERS)
def test_bias_ok_rises(runs, corner):
    f = _ok(runs, (corner, 100))
    assert f["t_ok_ns"] == f["t_ok_ns"], f"{corner}: bias_ok never rose"
    assert f["t_ok_ns"] <= 1000.0, (corner, f["t_ok_ns"])
    assert f["t_settle_ns"] <= 1000.0, (corner, f["t_settle_ns"])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("iref", [0, 40])
def test_bias_ok_low_out_of_window(runs, corner, iref):
    f = _ok(runs, (corner, iref))
    assert f["ok_low_max_v"] < 0.1 * VDD[corner], (corner, iref, f["ok_low_max_v"])


@pytest.mark.parametrize("corner", CORNERS)
def test_own_consumption(runs, corner):
    f = _ok(runs, (corner, 100))
    assert f["own_ua"] <= 1000.0, (corner, f["own_ua"])
