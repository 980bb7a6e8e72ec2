# ------------------------------------------------------------------------------------------------
# test_proofs.py: the bias loop's safety proofs and their bench
# ------------------------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
from rtl import proofs
from rtl.simrun import VCSEL_CTRL
FIGURES = re.compile(r"^proved = (\d+)\nfailed = (\d+)\n$")


def run_bench(build, *args, path=None):
    env = dict(os.environ, SIGNOFF_DIR=str(build))
    if path is not None:
        env["PATH"] = path
    return subprocess.run([sys.executable, "-m", "rtl.proofs", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(p):
    m = FIGURES.match(p.stdout)
    assert p.returncode == 0 and m, p.stdout + p.stderr
    return int(m.group(1)), int(m.group(2))


# ---- the product -------------------------------------------------------------------------------
def test_every_rule_proved(tmp_path):
    p = run_bench(tmp_path)
    assert figures(p) == (5, 0), p.stderr


def test_sby_reads_the_product_sources():
    text = (ROOT / "rtl" / proofs.SBY_FILE).read_text()
    section = text.split("[files]\n", 1)[1].split("\n\n", 1)[0]
    listed = [l.split()[0] for l in section.splitlines() if l.strip() and not l.startswith("#")]
    assert sorted(listed) == sorted(VCSEL_CTRL + ["table_init.svh", "formal/apc_safety.sv"])


# ---- planted fault -----------------------------------------------------------------------------
def test_clamp_without_hold_fails_rule_5(tmp_path):
    patch = ROOT / "tests" / "faults" / "apcloop_bias_leads.patch"
    assert patch.read_text().startswith("DELIBERATE TEST BUG")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl", ignore=shutil.ignore_patterns("__pycache__"))
    p = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True,
                       text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    p = run_bench(tmp_path / "build", "--rtl", str(tmp_path / "rtl"))
    proved, failed = figures(p)
    assert failed >= 1 and proved + failed == 5, p.stderr
    verdict = re.search(r"^proofs\.py: clamp \(rule 5.*\): (.+)$", p.stderr, re.M)
    assert verdict and verdict.group(1) != "PASS", p.stderr


# ---- what cannot run ---------------------------------------------------------------------------
def test_missing_sby_exits_nonzero(tmp_path):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for tool in ("yosys", "yosys-smtbmc", "yices-smt2"):
        found = shutil.which(tool)
        if found:
            (bin_dir / tool).symlink_to(found)
    p = run_bench(tmp_path / "build", path=str(bin_dir))
    assert p.returncode != 0
    assert "sby" in p.stderr and "proved" not in p.stdout


def test_status_other_than_pass_counts_failed(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    found = {"step": "PASS", "max": None, "fault": "UNKNOWN", "laser": "TIMEOUT", "clamp": "pass"}
    monkeypatch.setattr(proofs, "run_sby", lambda rtl, work, tasks: found)
    assert proofs.main([]) == 0
    assert capsys.readouterr().out == "proved = 1\nfailed = 4\n"
