# ------------------------------------------------------------------------------------------------
# test_lane_loop.py: the lane_loop bench's inputs, code and hand-off
# ------------------------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
from rtl import gen_table
from bench import lane_loop
from model import budget
from model import loop_code
from model import tracking

BENCH = "bench.lane_loop"
FINDER = "model.loop_code"
TABLE = [q for _, _, q in gen_table.entries()]
POST = """eye centre 0.512 UI into each bit slot (slots counted from time 0); counted window 12.5 to 52.5 ns
errors = 0
bits_checked = 128
eye_height_mv = 612.3
eye_width_ui = 0.871
laser_min_ma = 2.61
bias_shift_ua = 12.5
"""


def signoff_env(tmp_path, **over):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_CORNER="tt",
               SIGNOFF_TEMP="27", SIGNOFF_VCC_LD="3.3", SIGNOFF_HEADER="/nowhere/header.spice",
               SIGNOFF_NETLIST="/nowhere/netlist.spice")
    env.pop("SIGNOFF_MOD_CODE", None)
    env.update(over)
    os.makedirs(env["SIGNOFF_DIR"], exist_ok=True)
    return env


def figure(stdout, name):
    found = re.findall(rf"^{name} = (\S+)$", stdout, re.M)
    assert len(found) == 1, stdout
    return float(found[0])


# ---- inputs ------------------------------------------------------------------------------------
def test_unknown_corner_exits_2_before_any_run():
    t0 = time.time()
    p = subprocess.run([sys.executable, "-m", BENCH, "--corner", "nocorner"], capture_output=True,
                       text=True, cwd=ROOT)
    assert p.returncode == 2, p.stdout + p.stderr
    assert "no corner named 'nocorner'" in p.stderr
    for c in ("tt", "ss", "ss_rlow", "ff"):
        assert c in p.stderr
    assert "loop_code" not in p.stdout
    assert time.time() - t0 < 20


@pytest.mark.parametrize("temp, says", [
    ("125", "outside the rated range, -40 to 85 C"),
    ("-40.5", "outside the rated range"),
    ("abc", "is not a number"),
    ("nan", "is not a number"),
    ("", "is not a number"),
])
def test_bad_temperature_exits_2(tmp_path, temp, says):
    p = subprocess.run([sys.executable, "-m", FINDER, "--temp", temp, "--out", str(tmp_path)],
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2 and says in p.stderr, p.stdout + p.stderr
    p = subprocess.run([sys.executable, "-m", BENCH, "--signoff"], env=signoff_env(tmp_path, SIGNOFF_TEMP=temp),
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2, p.stdout + p.stderr
    assert "SIGNOFF_TEMP" in p.stderr and says in p.stderr
    assert not os.path.exists(tmp_path / "run" / "loop")


def test_parse_temp_bounds():
    assert loop_code.parse_temp("-40") == -40.0 and loop_code.parse_temp("85") == 85.0
    assert loop_code.parse_temp(" 27 ") == 27.0
    for bad in ("85.01", "-40.01", "inf", None):
        with pytest.raises(loop_code.InputError):
            loop_code.parse_temp(bad)


def test_signoff_environment_lacking_or_setting_a_code_exits_2(tmp_path):
    env = signoff_env(tmp_path)
    del env["SIGNOFF_NETLIST"]
    p = subprocess.run([sys.executable, "-m", BENCH, "--signoff"], env=env, capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2 and "SIGNOFF_NETLIST" in p.stderr, p.stderr
    env = signoff_env(tmp_path, SIGNOFF_MOD_CODE="160")
    p = subprocess.run([sys.executable, "-m", BENCH, "--signoff"], env=env, capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2 and "no row may set one" in p.stderr, p.stderr


@pytest.mark.parametrize("vcc, says", [(None, "lacks 'SIGNOFF_VCC_LD'"), ("abc", "not a number"),
                                       ("1.8", "not a 3.3 V supply")])
def test_bad_laser_supply_exits_2(tmp_path, vcc, says):
    env = signoff_env(tmp_path)
    if vcc is None:
        del env["SIGNOFF_VCC_LD"]
    else:
        env["SIGNOFF_VCC_LD"] = vcc
    p = subprocess.run([sys.executable, "-m", BENCH, "--signoff"], env=env, capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2 and says in p.stderr, p.stderr
    assert not os.path.exists(tmp_path / "run" / "loop")


def test_plain_run_takes_vcc_ld_from_the_lock():
    assert [lane_loop.lock_vcc_ld(c) for c in ("tt", "ss", "ss_rlow", "ff")] == [3.3, 3.135, 3.135, 3.465]
    with pytest.raises(lane_loop.InputError, match="no vcc_ld"):
        lane_loop.lock_vcc_ld("nocorner")


# ---- the record of a held laser ----------------------------------------------------------------
# the bias loop's dither about its set point over the hold, a code or two either way
DITHER = [0, 1, 0, -1, 0, 1, 2, 1, 0, -1, -2, -1, 0, 1, 0, -1, 0, 1, 0, 0, 1]


def held_record(temp=27.0, code=123, conv=128, hold_us=tracking.HOLD_END_US, moved_at=None,
                state_at=None, end="end 0 0 0 0 123", bias=167, bias_walk=None, s_code=113,
                no_bias_at=None):
    """A record as tracking_loop.py writes it, with the laser held at temp."""
    # the bring-up ramp one code a tick, then `code` held in RUN (state 5); the bias loop locked
    # before it and dithering about `bias`, or following bias_walk(n) over the hold
    t8 = tracking.quantise(temp)
    lines = ["table " + " ".join(map(str, TABLE))]
    for i in range(1, conv):
        lines.append(f"tick {i * 1e3:.1f} {temp!r} {t8} {code} {min(i, code - 1)} 4")
        lines.append(f"bias {i * 1e3:.1f} {min(64 + i, bias)} {s_code}")
    t_r = conv * 1e3
    for n in range(int(hold_us) + 1):
        t = t_r + n * 1e3
        c = code + 1 if n == moved_at else code
        st = 3 if n == state_at else 5
        lines.append(f"tick {t:.1f} {temp!r} {t8} {code} {c} {st}")
        b = bias_walk(n) if bias_walk else bias + DITHER[n % len(DITHER)]
        if n != no_bias_at:
            lines.append(f"bias {t:.1f} {b} {s_code}")
        if n == 0:
            lines.append(f"converged {t_r:.1f} {conv}")
    lines.append(end)
    return lines


@pytest.mark.parametrize("temp, code", [(27.0, 123), (85.0, 160), (-40.0, 97), (27.0, 131)])
def test_settled_code_is_the_held_code(temp, code):
    found = loop_code.settled(tracking.parse_record(held_record(temp, code)), temp)
    assert found["code"] == code
    assert found["bias_code"] == 167 and (found["bias_low"], found["bias_high"]) == (165, 169)
    assert found["s_code"] == 113
    assert found["conv_ticks"] == 128 and found["hold_us"] == pytest.approx(20)
    assert found["table_code"] == pytest.approx(tracking.table_code(temp, TABLE))


@pytest.mark.parametrize("kw, says", [
    ({"moved_at": 7}, "did not stay at 123"),
    ({"moved_at": 20}, "did not stay at 123"),
    ({"state_at": 5}, "left RUN"),
    ({"hold_us": 12}, "did not cover its span"),
    ({"end": "end 2 0 0 0 123"}, "FLAGS reads 0x02"),
    ({"end": "end 0 0 0 1 123"}, "not a clean thermometer"),
    ({"end": "end 0 1 0 0 123"}, "not a clean thermometer"),
    ({"conv": tracking.CONVERGE_TICKS + 1}, "over the bound"),
])
def test_unsettled_record_fails(kw, says):
    with pytest.raises(loop_code.RunError, match=says):
        loop_code.settled(tracking.parse_record(held_record(**kw)), 27.0)


# base, ticks a decade one code above it, the mean's nearest code (21 held ticks)
@pytest.mark.parametrize("base, ups, code", [(219, 0, 219), (137, 4, 137), (167, 5, 168), (166, 6, 167)])
def test_bias_code_is_the_hold_mean(base, ups, code):
    found = loop_code.settled(tracking.parse_record(
        held_record(bias=base, bias_walk=lambda n: base + (n % 10 < ups))), 27.0)
    assert found["bias_code"] == code


@pytest.mark.parametrize("kw, says", [
    ({"bias_walk": lambda n: 150 + n}, "spread from 150 to 170"),
    ({"bias_walk": lambda n: 160 + n // 3}, "drifted"),
    ({"bias": 240}, "a limit of the loop"),
    ({"bias_walk": lambda n: 240 - n % 2}, "a limit of the loop"),
    ({"bias_walk": lambda n: 32}, "a limit of the loop"),
    ({"no_bias_at": 9}, "no bias code at the tick"),
])
def test_bias_loop_that_never_settles_fails(kw, says):
    with pytest.raises(loop_code.RunError, match=says):
        loop_code.settled(tracking.parse_record(held_record(**kw)), 27.0)


def test_record_at_another_temperature_fails():
    with pytest.raises(loop_code.RunError, match="not the model's"):
        loop_code.settled(tracking.parse_record(held_record(temp=85.0)), 27.0)


@pytest.mark.parametrize("cut", ["no converged line", "garbled tick", "no end line"])
def test_missing_or_garbled_record_fails(cut):
    lines = held_record()
    if cut == "no converged line":
        lines = [x for x in lines if not x.startswith("converged")]
        match = "did not converge"
    elif cut == "garbled tick":
        k = next(i for i in range(140, len(lines)) if lines[i].startswith("tick"))
        lines[k] = lines[k].rsplit(" ", 1)[0] + " x"
        match = "not parsed"
    else:
        lines = lines[:-1]
        match = "incomplete"
    with pytest.raises(loop_code.RunError, match=match):
        loop_code.settled(tracking.parse_record(lines), 27.0)


# ---- the hand-off to the lane ------------------------------------------------------------------
def test_lane_text_sets_the_codes_once():
    text = lane_loop.lane_text(".include /h.spice\n.include /n.spice\n", 143, 167, 3.135)
    lines = text.splitlines()
    assert lines[0].startswith("botvcsel lane_bias")
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert [x for x in lines if "mod_code=" in x.replace(" ", "")] == [".param mod_code=143"]
    assert [x for x in lines if "bias_code=" in x.replace(" ", "")] == [".param bias_code=167"]
    assert [x for x in lines if "vcc_ld=" in x.replace(" ", "")] == [".param vcc_ld=3.135"]
    assert not any(x.lower().startswith(".include") and "bench/" in x for x in lines)

    # the laser on the sink, not on an ideal bias source
    cards = [x.split() for x in lines if x and not x.startswith("*")]
    sinks = [c for c in cards if c[0].lower().startswith("x") and c[-1] == "bias_dac"]
    assert len(sinks) == 1 and sinks[0][10] == "xlane.iref_bias"
    assert len([c for c in cards if c[0].lower().startswith("x") and c[-1] == "pad_hv"]) == 1
    assert not [c for c in cards if c[0].lower().startswith("i") and {"lasa", "lask", "nbias"} & set(c)]
    for bad in (190, -1, 12.0, "160", True):
        with pytest.raises(lane_loop.RunError):
            lane_loop.lane_text("", bad, 167, 3.3)
    for bad in (0, 256, 167.0, "167", True):
        with pytest.raises(lane_loop.RunError):
            lane_loop.lane_text("", 143, bad, 3.3)
    for bad in (1.8, "3.3", True):
        with pytest.raises(lane_loop.RunError):
            lane_loop.lane_text("", 143, 167, bad)


def test_path_text_sets_the_code_once():
    text = lane_loop.path_text(".include /h.spice\n.include /n.spice\n", 143)
    lines = text.splitlines()
    assert lines[0].startswith("botvcsel budget pulse")
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert [x for x in lines if "mod_code=" in x.replace(" ", "")] == [".param mod_code=143"]
    assert any(x.startswith(".subckt lane_paths ") for x in lines)
    assert [x for x in lines if x.lower().startswith(".option")] == [".option klu"]
    assert not any(x.lower().startswith(".include") and ROOT in x for x in lines)
    for bad in (190, -1, 12.0, "160", True):
        with pytest.raises(lane_loop.RunError):
            lane_loop.path_text("", bad)


def test_relay_passes_lane_post_through():
    lines, figs = lane_loop.relay(POST)
    assert lines == POST.splitlines()
    assert figs == {"errors": 0, "bits_checked": 128, "eye_height_mv": 612.3, "eye_width_ui": 0.871,
                    "laser_min_ma": 2.61, "bias_shift_ua": 12.5}


@pytest.mark.parametrize("text, says", [
    (POST.replace("errors = 0", "errors = x"), "not a number"),
    (POST.replace("bits_checked = 128\n", ""), "no bits_checked"),
    (POST.replace("errors = 0\n", ""), "no errors"),
    (POST + "errors = 1\n", "given twice"),
    (POST + "eye_width_ui2 = nan\n", "not finite"),
    (POST.replace("bias_shift_ua = 12.5\n", ""), "no bias_shift_ua"),
    (POST.replace("laser_min_ma = 2.61\n", ""), "no laser_min_ma"),
    (POST + "loop_code = 123\n", "this bench's own figure"),
    (POST + "loop_bias_code = 167\n", "this bench's own figure"),
    (POST + "eye_error_pct = 1.5\n", "this bench's own figure"),
    ("", "no errors, bits_checked, laser_min_ma, bias_shift_ua"),
])
def test_relay_refuses_garbled_output(text, says):
    with pytest.raises(lane_loop.RunError, match=says):
        lane_loop.relay(text)


@pytest.mark.parametrize("dat", [None, "time i(vlas)\n0 0.014\n", "garbage\n"])
def test_missing_or_short_waveform_fails(tmp_path, monkeypatch, dat):
    """With ngspice left out, lane_post on a missing or garbled lane.dat must fail the bench."""
    monkeypatch.setattr(lane_loop.budget, "ngspice", lambda text, out, name: 0.0)
    if dat is not None:
        (tmp_path / "lane.dat").write_text(dat)
    with pytest.raises(lane_loop.RunError, match="lane_post failed"):
        lane_loop.run_lane("", 123, 167, 3.3, str(tmp_path))


# the bias loop's blocks: lane_loop's deck places the sink and its pad beside the lane
NOT_IN_LANE = {"bias_dac", "pad_hv", "md_sense"}
BESIDE_LANE = {"bias_dac", "pad_hv"}


def test_bench_entry_holds_every_block():
    with open(os.path.join(ROOT, "signoff", "botvcsel.toml"), "rb") as fh:
        cfg = tomllib.load(fh)
    bench = [b for b in cfg["bench"] if b["name"] == "lane_loop"]
    assert len(bench) == 1
    assert bench[0]["command"] == "python3 -m bench.lane_loop --signoff"
    placed = set(cfg["library"]["cells"]) - NOT_IN_LANE | BESIDE_LANE
    assert sorted(bench[0]["cell"]) == sorted(placed)
    lane = open(os.path.join(ROOT, "spice", "lane.sp")).read()
    assert not [c for c in NOT_IN_LANE if re.search(rf"\s{c}\s*$", lane, re.M)]
    assert "no_corners" not in bench[0]

    # the comparison with the lane is lane_loop's alone
    assert not [b for b in cfg["bench"] if b["name"] == "agreement"]
    assert [b["command"] for b in cfg["bench"] if b["name"] == "budget"] == [
        "python3 -m model.budget --signoff"]


# ---- the model against the lane ----------------------------------------------------------------
def ideal_case(tmp_path):
    """The behavioural lane's paths (tests/cases/ideal_path.sp) as the path deck's run folder."""
    from bench.common import corner
    from model import link
    ui = link.UI
    sym = budget.stimulus()
    pts = [(0.0, sym[0])]
    for k in range(1, len(sym)):
        if sym[k] != sym[k - 1]:
            pts += [(k * ui - 20e-12, sym[k - 1]), (k * ui + 20e-12, sym[k])]
    case = tmp_path / "case"
    case.mkdir()
    deck = open(os.path.join(ROOT, "tests", "cases", "ideal_path.sp")).read().replace(
        "../../channel/channel.sp", os.path.join(ROOT, "channel", "channel.sp"))
    (case / "ideal_path.sp").write_text(deck)
    (case / "ideal_bits.inc").write_text(
        "vbit bit 0 PWL(" + " ".join(f"{t*1e12:.2f}p {v}" for t, v in pts) + ")\n"
        + f".param tstop={len(sym) * ui * 1e12:.2f}p\n")
    out = str(tmp_path / "path")
    budget.ngspice(budget.deck_text(str(case / "ideal_path.sp"),
                                    corner.header("tt", params={"mod_code": 160})), out, "p")
    return budget.read_path(out, noise=False)


def test_model_predicts_the_behavioural_lane(tmp_path):
    # The model takes the path's pulse from tests/cases/ideal_path.sp and the lane bench measures
    # bench/lane_ideal.sp, a linear driver. They agree within 1 % (0.3 % when written).
    from bench.common import spicerun
    path = ideal_case(tmp_path)
    assert path["i_tail"] == pytest.approx(16e-3, rel=1e-3)     # both paths' supply: two tails, halved
    assert path["tail_settle_pct"] == pytest.approx(0.0, abs=1e-6)
    rc, log = spicerun.run(os.path.join(ROOT, "bench", "lane_ideal.sp"), "tt", str(tmp_path / "lane"),
                           params={"mod_code": 160})
    assert rc == 0, open(log).read()[-2000:]
    agreed = lane_loop.compare(path, 27.0, str(tmp_path / "lane"))
    assert agreed["eye_error_pct"] < 1.0
    assert agreed["model_eye_height_mv"] == pytest.approx(agreed["lane_eye_height_mv"], rel=0.01)

    # a lane run cut short, or its waveform garbled, fails the comparison
    dat = (tmp_path / "lane" / "lane.dat").read_text().splitlines()
    (tmp_path / "lane" / "lane.dat").write_text("\n".join(dat[:len(dat) // 3]) + "\n")
    with pytest.raises(lane_loop.RunError, match="model against lane"):
        lane_loop.compare(path, 27.0, str(tmp_path / "lane"))


@pytest.mark.parametrize("dat", [None, "time i(vlas)\n0 0.014\n"])
def test_compare_without_a_lane_fails(tmp_path, dat):
    if dat is not None:
        (tmp_path / "lane.dat").write_text(dat)
    with pytest.raises(lane_loop.RunError, match="model against lane"):
        lane_loop.compare({}, 27.0, str(tmp_path))


def test_missing_models_fail_before_the_lane(tmp_path):
    # the path deck runs first, so models that are not there fail the run before the lane deck
    env = signoff_env(tmp_path)
    p = subprocess.run([sys.executable, "-m", BENCH, "--signoff"], env=env, capture_output=True,
                       text=True, cwd=ROOT)
    assert p.returncode == 1, p.stdout + p.stderr
    assert "budget_pulse.sp failed" in p.stderr
    assert "eye_error_pct" not in p.stdout
    assert os.path.exists(tmp_path / "run" / "model" / "budget_pulse.sp")
    assert not os.path.exists(tmp_path / "run" / "lane")


# ---- the logic's run (Icarus) ------------------------------------------------------------------
# the bias loop's codes on the ideal MPD (14.07, 10.73 and 8.79 mA)
BIAS = {27: 167.6, 85: 219.8, -40: 137.3}


def code_only(root, tmp_path, temp):
    env = signoff_env(tmp_path / f"t{temp}", SIGNOFF_TEMP=str(temp))
    p = subprocess.run([sys.executable, "-m", "bench.lane_loop", "--signoff",
                        "--code-only"], cwd=root, env=env, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    deck = open(os.path.join(env["SIGNOFF_DIR"], "lane", "lane.sp")).read()
    path = open(os.path.join(env["SIGNOFF_DIR"], "model", "budget_pulse.sp")).read()
    assert "eye_error_pct" not in p.stdout
    assert abs(figure(p.stdout, "loop_bias_code") - BIAS[temp]) <= 4, p.stdout
    return int(figure(p.stdout, "loop_code")), deck + path


# the reset table interpolated at the temperature and rounded (122.58 at 27 C, 159.35 at 85 C,
# 96.50 at -40 C)
@pytest.mark.parametrize("temp, code", [(27, 123), (85, 160), (-40, 97)])
def test_logic_settles_on_the_table_code(tmp_path, temp, code):
    found, decks = code_only(ROOT, tmp_path, temp)
    assert found == code
    assert decks.count(f"\n.param mod_code={code}\n") == 2          # the lane and the path deck
    assert decks.count("\n.param bias_code=") == 1                    # the lane only


def test_code_follows_a_changed_table(tmp_path):
    """The code handed to the lane follows a changed reset table."""
    copy = tmp_path / "copy"
    for d in ("bench", "channel", "model", "rtl", "spice"):
        shutil.copytree(os.path.join(ROOT, d), copy / d,
                        ignore=shutil.ignore_patterns("__pycache__", "build"))
    svh = copy / "rtl" / "table_init.svh"
    text = svh.read_text()
    # 20 codes higher at 24 and 28 C, 10.5 codes lower at -40 C (entries in 1/16 code)
    moved = {16: TABLE[16] + 320, 17: TABLE[17] + 320, 0: TABLE[0] - 168}
    for k, q in moved.items():
        text, n = re.subn(rf"12'd{TABLE[k]}(,?\s+// k = {k:2d},)", rf"12'd{q}\1", text)
        assert n == 1, k
    svh.write_text(text)

    found, decks = code_only(str(copy), tmp_path, 27)
    assert found == 143                       # 142.58
    assert decks.count("\n.param mod_code=143\n") == 2
    found, _ = code_only(str(copy), tmp_path, -40)
    assert found == 86                        # 86.00
    # 85 C lies away from the changed entries
    p = subprocess.run([sys.executable, "-m", "model.loop_code", "--temp", "85",
                        "--out", str(tmp_path / "f85")], capture_output=True, text=True, cwd=copy)
    assert p.returncode == 0, p.stderr
    assert figure(p.stdout, "loop_code") == 160
