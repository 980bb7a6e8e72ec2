# ------------------------------------------------------------------------------------------------
# test_dac.py: the DAC bench's post step, inputs and short run
# ------------------------------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
from bench import dac_post
from bench.common import spicerun

POST = "bench.dac_post"
CASE = os.path.join(ROOT, "tests", "cases", "dac_short.log")


def ideal_log(step_ua=50.0, bent=None, drop=None, tail=True):
    """A full log of the deck's shape: DI(+1, k) = +k step, DI(-1, k) = -k step (uA)."""
    lines = ["dacvf 2.74", "dacbal 1.59"]
    for pol in (1, -1):
        n = 0
        for k in range(40, 190):
            if drop == (pol, k):
                continue
            d = k * step_ua
            if bent is not None and k >= bent:
                d -= 2 * step_ua          # imod falls by one step at code `bent`
            lines.append(f"dacpt {pol} {k} {pol * d:.2f} {1.6 - k * 0.0029:.5f}")
            n += 1
        if tail or pol == 1:
            lines.append(f"dacend {pol} {n + (1 if drop and drop[0] == pol else 0)}")
    return "\n".join(lines) + "\n"


def post(tmp_path, text):
    f = tmp_path / "run.log"
    f.write_text(text)
    p = subprocess.run([sys.executable, "-m", POST, str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
    figs = {}
    for ln in p.stdout.splitlines():
        k, _, v = ln.partition(" = ")
        figs[k] = float(v)
    return p.returncode, figs, p.stderr


# the case holds codes 40, 41 and 189 only, not the rows' whole sweep
def test_parser_reads_the_case_and_figures_refuse_it():
    pts = dac_post.parse(open(CASE).read())
    assert sorted(pts) == [(-1, 40), (-1, 41), (-1, 189), (1, 40), (1, 41), (1, 189)]
    assert pts[(1, 41)][0] == pytest.approx(2151.57e-6)
    m = dac_post.imod(pts)
    assert (m[41] - m[40]) * 1e6 == pytest.approx(52.1, abs=1e-6)
    with pytest.raises(dac_post.DacError, match="codes missing"):
        dac_post.figures(pts)


def test_ideal_dac_figures(tmp_path):
    rc, figs, err = post(tmp_path, ideal_log())
    assert rc == 0, err
    assert figs["imod_max_ma"] == pytest.approx(189 * 0.05)
    assert figs["step_min_ua"] == pytest.approx(50.0)
    assert figs["step_max_ua"] == pytest.approx(50.0)
    assert figs["monotonic"] == 1
    assert figs["imod_40_ma"] == pytest.approx(2.0)
    assert figs["imod_160_ma"] == pytest.approx(8.0)
    assert (tmp_path / "dac_table.csv").read_text().count("\n") == 151


def test_non_monotonic_is_seen(tmp_path):
    rc, figs, err = post(tmp_path, ideal_log(bent=100))
    assert rc == 0, err
    assert figs["monotonic"] == 0
    assert figs["step_min_ua"] == pytest.approx(-50.0)


@pytest.mark.parametrize("text, says", [
    (ideal_log() + "Error: no convergence in DC sweep\n", "simulation failed"),
    (ideal_log(tail=False), "did not finish"),
    (ideal_log(drop=(-1, 100)), "points printed"),
    (ideal_log().replace("dacpt 1 77 ", "dacpt 1 77 x"), "unreadable"),
])
def test_bad_logs_exit_1(tmp_path, text, says):
    rc, figs, err = post(tmp_path, text)
    assert rc == 1 and not figs
    assert says in err


def test_dac_lines_up_to_date():
    p = subprocess.run([sys.executable, "-m", "bench.generated.make_dac_lines",
                        "--check"], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 0, p.stderr


# codes 40 to 42 only, in a copy of the deck; signoff runs the whole sweep
def test_short_run_at_ss(tmp_path):
    deck = open(os.path.join(ROOT, "bench", "dac.sp")).read()
    assert deck.count("dc vcode 40 189 1") == 1
    short = tmp_path / "dac_short.sp"
    short.write_text(deck.replace("dc vcode 40 189 1", "dc vcode 40 42 1"))
    for inc in ("generated/dac_lines.inc", "stimulus/laser_dc.inc", "stimulus/vcsel.inc"):
        (tmp_path / inc).parent.mkdir(exist_ok=True)
        (tmp_path / inc).write_text(open(os.path.join(ROOT, "bench", inc)).read())
    out = os.path.join(ROOT, "build", "dac", "pytest_ss")
    rc, log = spicerun.run(str(short), "ss", out)
    text = open(log).read()
    assert rc == 0, f"ngspice exit {rc}, see {log}"
    pts = dac_post.parse(text)
    m = dac_post.imod(pts)
    assert sorted(m) == [40, 41, 42]
    assert m[40] * 1e3 == pytest.approx(2.09, rel=0.03)
    for k in (40, 41):
        assert 25 <= (m[k + 1] - m[k]) * 1e6 <= 75
