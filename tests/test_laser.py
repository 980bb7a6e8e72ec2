# ------------------------------------------------------------------------------------------------
# test_laser.py: the bench laser's forward-voltage law
# ------------------------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "tests", "cases", "laser_vf.sp")
MODEL_COPIES = ("bench/stimulus/laser.inc", "bench/stimulus/bias_tee.inc", "bench/stimulus/laser_dc.inc")

# drop at 14 mA: 2.60 V at 27 C, falling 1.5 mV/K
EXPECTED = {-40: 2.70, 27: 2.60, 85: 2.51}


def test_forward_voltage_at_three_temperatures():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    p = subprocess.run(["ngspice", "-b", os.path.basename(DECK)], cwd=os.path.dirname(DECK),
                       capture_output=True, text=True, timeout=60)
    assert p.returncode == 0, p.stdout + p.stderr
    found = {int(t): float(v) for t, v in re.findall(r"^laservf (-?\d+) (\S+)$", p.stdout, re.M)}
    assert sorted(found) == sorted(EXPECTED), p.stdout
    for t, v in EXPECTED.items():
        assert found[t] == pytest.approx(v, abs=0.005), (t, found[t])


def test_one_laser_model():
    for rel in MODEL_COPIES:
        text = open(os.path.join(ROOT, rel)).read()
        assert ".include vcsel.inc" in text, rel
        assert not re.search(r"^\s*\.model\s+dvcsel", text, re.M | re.I), rel
