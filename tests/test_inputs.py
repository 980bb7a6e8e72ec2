"""The lane's generated inputs are fresh: the PRBS7 words are the RTL generator's (run in
Icarus) and the thermometer sources cover every code."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_generated_inputs_are_fresh():
    p = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "make_inputs.py"), "--check"],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr


def test_thermometer_sources():
    text = open(os.path.join(ROOT, "bench", "th_sources.inc")).read()
    lines = [ln for ln in text.splitlines() if ln.startswith("vth")]
    assert len(lines) == 189
    assert lines[0] == "vth0 th0 0 {mod_code > 0 ? vdd : 0}"
    assert lines[-1] == "vth188 th188 0 {mod_code > 188 ? vdd : 0}"
