# ------------------------------------------------------------------------------------------------
# test_bias.py: bias at a low iref, and its post step
# ------------------------------------------------------------------------------------------------
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from tests import benchfigs


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = "bench.bias_startup"
CORNERS = ["tt", "ss", "ss_rlow", "ff"]
VDD = {"tt": 1.80, "ss": 1.71, "ss_rlow": 1.71, "ff": 1.89}


# ---- iref below the window ---------------------------------------------------------------------
# Signoff runs iref 100 uA and no iref. At 40 uA, below the window (the replica's ~50 uA is above
# it), every output must stay off while bias_en is low and bias_ok must stay low throughout.
def _run(corner):
    out = os.path.join(ROOT, "build", "chain", f"test_startup_{corner}_40")
    return benchfigs.run(BENCH, "--corner", corner, "--out", out, "--iref-ua", "40")


@pytest.fixture(scope="module")
def runs():
    with ThreadPoolExecutor(max_workers=2) as ex:
        return dict(zip(CORNERS, ex.map(_run, CORNERS)))


def _ok(runs, corner):
    rc, f, err = runs[corner]
    assert rc == 0, f"bias_startup failed at {corner}, iref 40 uA: {err[-2000:]}"
    return f


@pytest.mark.parametrize("corner", CORNERS)
def test_disabled_outputs_zero(runs, corner):
    assert _ok(runs, corner)["off_max_ua"] < 1.0


@pytest.mark.parametrize("corner", CORNERS)
def test_bias_ok_low_below_window(runs, corner):
    f = _ok(runs, corner)
    assert f["ok_low_max_v"] < 0.1 * VDD[corner], (corner, f["ok_low_max_v"])


# ---- post step, known waveforms ----------------------------------------------------------------
IB_FINAL = [48.0, 49.0, 50.0, 51.0, 52.0, 47.0, 53.0, 50.5, 49.5]   # uA, ib_mux .. ib_b4
OWN_UA = 500.0


def _waves(path, ib_final, ok_rises=True, vdd=1.8):
    """wrdata columns as the deck writes them: bias_en, bias_ok, twelve output currents, i(vdd)."""
    t = np.linspace(0, 1.4e-6, 1401)
    on = t > 200.5e-9
    ramp = np.clip((t - 200.5e-9) / 100e-9, 0, 1)
    en = np.where(on, vdd, 0.0)
    ok = np.where(t > 300.5e-9, vdd, 0.0) if ok_rises else np.full_like(t, 0.02)
    finals = np.array(ib_final + [100.0, 99.0, 101.0]) * 1e-6
    cur = ramp[:, None] * finals[None, :]
    ivdd = -(cur.sum(axis=1) + OWN_UA * 1e-6 * ramp)
    cols = [en, ok, *cur.T, ivdd, *(np.zeros_like(t) for _ in range(4))]
    data = np.column_stack([c for v in cols for c in (t, v)])
    np.savetxt(path, data)


def _post(folder, iref, vdd=1.8):
    env = dict(os.environ, SIGNOFF_VDD=str(vdd), SIGNOFF_IREF_UA=str(iref))
    p = subprocess.run([sys.executable, "-m", BENCH, "--post", str(folder)], env=env,
                       capture_output=True, text=True, cwd=ROOT)
    figs = {}
    for line in p.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figs[name] = float(value)
    return p.returncode, figs, p.stderr


@pytest.mark.parametrize("order", [1, -1])
def test_post_currents_known(tmp_path, order):
    ib = IB_FINAL[::order]
    _waves(tmp_path / "startup.txt", ib)
    rc, f, err = _post(tmp_path, 100)
    assert rc == 0, err
    assert f["ib_min_ua"] == pytest.approx(47.0, abs=0.01)
    assert f["ib_max_ua"] == pytest.approx(53.0, abs=0.01)
    assert f["iref_dac_ua"] == pytest.approx(100.0, abs=0.01)
    assert f["iref_bias_ua"] == pytest.approx(99.0, abs=0.01)
    assert f["iref_md_ua"] == pytest.approx(101.0, abs=0.01)
    assert f["own_ua"] == pytest.approx(OWN_UA, abs=0.5)
    assert f["t_ok_ns"] == pytest.approx(100.0, abs=1.5)
    assert f["off_max_ua"] < 1e-9


def test_post_without_iref_level(tmp_path):
    _waves(tmp_path / "startup.txt", IB_FINAL, ok_rises=False)
    rc, f, err = _post(tmp_path, 0)
    assert rc == 0, err
    assert f["ok_without_iref"] == 0
    assert f["ok_level_without_iref"] == pytest.approx(0.02 / 1.8, rel=1e-3)


def test_post_missing_or_garbled_fails(tmp_path):
    rc, _, err = _post(tmp_path, 100)
    assert rc != 0 and "did not finish" in err
    (tmp_path / "startup.txt").write_text("time value\nnot numbers\n")
    rc, _, _ = _post(tmp_path, 100)
    assert rc != 0
