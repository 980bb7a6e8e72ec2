# ------------------------------------------------------------------------------------------------
# lane_loop.py: the lane at the codes the logic's loops settled on
# ------------------------------------------------------------------------------------------------
import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
from model import budget
from bench.common import corner as _corner
from model import apc
from model import loop_code
from bench.common import spicerun

LANE_DECK  = os.path.join(HERE, "lane_bias.sp")
LIMITS     = os.path.join(ROOT, "signoff", "botvcsel.limits.toml")
CODES      = 189
BIAS_CODES = 255
NEEDED     = ("errors", "bits_checked", "laser_min_ma", "bias_shift_ua")
OWN        = ("loop_code", "loop_bias_code", "loop_temp_c", "vcc_ld_v",
              "lane_eye_height_mv", "model_eye_height_mv", "eye_error_pct")
FIGURE    = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


class InputError(ValueError):
    pass


class RunError(RuntimeError):
    pass


# ---- inputs ------------------------------------------------------------------------------------
def parse_vcc_ld(text):
    """The module's laser supply (V), or InputError."""
    try:
        v = float(text)
    except (TypeError, ValueError):
        raise InputError(f"vcc_ld '{text}' is not a number (V)")
    if not 3.0 <= v <= 3.6:
        raise InputError(f"vcc_ld {v:g} V is not a 3.3 V supply within its tolerance")
    return v


def lock_vcc_ld(name):
    """The corner's vcc_ld from the lock's corner table."""
    try:
        with open(LIMITS, "rb") as fh:
            corners = tomllib.load(fh)["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as ex:
        raise InputError(f"the corner table of {os.path.relpath(LIMITS, ROOT)}: {ex}")
    found = [c for c in corners if c.get("name") == name]
    if len(found) != 1 or "vcc_ld" not in found[0].get("params", {}):
        raise InputError(f"{os.path.relpath(LIMITS, ROOT)} gives no vcc_ld for corner {name}")
    return parse_vcc_ld(found[0]["params"]["vcc_ld"])


def signoff_inputs(env):
    """(corner, temperature, vcc_ld, run folder, model and block lines) from signoff's environment."""
    if "SIGNOFF_MOD_CODE" in env:
        raise InputError(f"mod_code={env['SIGNOFF_MOD_CODE']} was given: this bench takes its code "
                         f"from the logic's loop, and no row may set one")
    try:
        out = env["SIGNOFF_DIR"]
        prefix = (f".include {env['SIGNOFF_HEADER']}\n"
                  f".include {env['SIGNOFF_NETLIST']}\n")
        name = env["SIGNOFF_CORNER"]
        temp_text = env["SIGNOFF_TEMP"]
        vcc_text = env["SIGNOFF_VCC_LD"]
    except KeyError as ex:
        raise InputError(f"the signoff environment lacks {ex}")
    try:
        temp = loop_code.parse_temp(temp_text)
    except loop_code.InputError as ex:
        raise InputError(f"SIGNOFF_TEMP: {ex}")
    try:
        vcc_ld = parse_vcc_ld(vcc_text)
    except InputError as ex:
        raise InputError(f"SIGNOFF_VCC_LD: {ex}")
    return name, temp, vcc_ld, out, prefix


def plain_inputs(name):
    """The same outside signoff, ostage_pair from its extracted layout."""
    try:
        temp = _corner.corner(name)[4]
        prefix = _corner.header(name) + "".join(
            f".include {f}\n" for f in spicerun.block_files(extracted=True))
    except (_corner.CornerError, spicerun.NoExtraction) as ex:
        raise InputError(str(ex))
    return name, temp, lock_vcc_ld(name), os.path.join(ROOT, "build", "lane_loop", name), prefix


# ---- the decks at the logic's code -------------------------------------------------------------
def coded(prefix, code):
    """The model and block lines with both DACs at `code`."""
    if type(code) is not int or not 0 <= code <= CODES:
        raise RunError(f"code {code!r} is not a DAC code (0 to {CODES})")
    return prefix + f".param mod_code={code}\n"


def biased(prefix, bias_code, vcc_ld):
    """The lines with bias_dac at `bias_code` and the module's supply at vcc_ld."""
    if type(bias_code) is not int or not 0 < bias_code <= BIAS_CODES:
        raise RunError(f"bias code {bias_code!r} is not a sink code (1 to {BIAS_CODES})")
    if isinstance(vcc_ld, bool) or not isinstance(vcc_ld, (int, float)) or not 3.0 <= vcc_ld <= 3.6:
        raise RunError(f"vcc_ld {vcc_ld!r} is not a 3.3 V supply")
    return prefix + f".param bias_code={bias_code}\n.param vcc_ld={vcc_ld:g}\n"


def lane_text(prefix, code, bias_code, vcc_ld):
    """bench/lane_bias.sp, both DACs at `code` and the sink at `bias_code`."""
    return budget.deck_text(LANE_DECK, biased(coded(prefix, code), bias_code, vcc_ld))


def path_text(prefix, code):
    """The budget bench's path deck under data, both DACs at `code`, without device bypass."""
    return budget.path_deck("budget_pulse", coded(prefix, code), bypass=False)


# ---- the model at that code --------------------------------------------------------------------
def run_paths(prefix, code, out):
    """The budget bench's block decks at `code` in folder out, without the noise run."""
    # The model's eye on the lane's bits needs neither the noise nor the skew draws.
    try:
        return budget.run_path(out, coded(prefix, code), noise=False, bypass=False)
    except budget.RunError as ex:
        raise RunError(str(ex))


def compare(path, temp, lane_dir, i_bias=budget.link.I_BIAS, sink_tee=False):
    """The model's eye against the lane's on the lane's own counted bits, the laser at i_bias."""
    from bench import lane_post
    from bench.common import sampler
    try:
        e, f = lane_post.figures(lane_dir)
        return budget.agreement(path, temp, e["bits"], f["eye_height_mv"], i_bias, sink_tee)
    except (sampler.SamplerError, budget.RunError, ValueError) as ex:
        raise RunError(f"model against lane: {ex}")


def relay(text):
    """lane_post's lines as printed and {name: value} of its figures; RunError on a bad figure."""
    figs = {}
    for ln in text.splitlines():
        m = FIGURE.match(ln)
        if not m:
            continue
        name, value = m.groups()
        try:
            v = float(value)
        except ValueError:
            raise RunError(f"lane_post figure {name} is not a number: {ln!r}")
        if not math.isfinite(v) or name in figs:
            raise RunError(f"lane_post figure {name} is not finite or given twice: {ln!r}")
        figs[name] = v
    missing = [k for k in NEEDED if k not in figs]
    if missing:
        raise RunError(f"lane_post printed no {', '.join(missing)}")
    for k in OWN:
        if k in figs:
            raise RunError(f"lane_post prints {k}, which is this bench's own figure")
    return text.splitlines(), figs


def run_lane(prefix, code, bias_code, vcc_ld, out):
    """The transistor lane at both codes in folder out, then lane_post; (lines, figures, CPU-s)."""
    try:
        cpu = budget.ngspice(lane_text(prefix, code, bias_code, vcc_ld), out, "lane")
    except budget.RunError as ex:
        raise RunError(str(ex))
    p = subprocess.run([sys.executable, "-m", "bench.lane_post", out], capture_output=True, text=True,
                       cwd=ROOT)
    if p.returncode != 0:
        raise RunError(f"lane_post failed (exit {p.returncode}): {p.stderr.strip()}")
    lines, figs = relay(p.stdout)
    return lines, figs, cpu


def cpu_s():
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


# ---- command -----------------------------------------------------------------------------------
def main():
    ap = argparse.ArgumentParser(description="the lane at the codes the logic's loops settled on")
    ap.add_argument("--signoff", action="store_true", help="the command bench ($SIGNOFF_*)")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--code-only", action="store_true",
                    help="find the codes and write the decks at them, without running them")
    a = ap.parse_args()
    name = "lane_loop" if a.signoff else "make lane-loop"
    try:
        corner, temp, vcc_ld, out, prefix = (signoff_inputs(os.environ) if a.signoff
                                             else plain_inputs(a.corner))
    except InputError as ex:
        print(f"{name}: {ex}", file=sys.stderr)
        return 2

    # plan, before anything runs
    print(f"{name} at {corner} ({temp:g} C, vcc_ld {vcc_ld:g} V): vcsel_ctrl in Icarus with the model "
          f"until both codes settle, the block decks and the model at the modulation code, then the "
          f"transistor lane biased through bias_dac at both codes; about 4 to 7 minutes of one core "
          f"(250 to 390 CPU-s in the runs so far); run folder {out}", flush=True)
    t_wall = time.time()
    try:
        # the logic's codes
        found = loop_code.find(temp, os.path.join(out, "loop"))
        code, bias_code = found["code"], found["bias_code"]
        cpu_loop = cpu_s()
        print(f"lane_loop at {corner} ({temp:g} C): {loop_code.describe(found, temp)}")

        # the decks at those codes
        model_dir = os.path.join(out, "model")
        lane_dir = os.path.join(out, "lane")
        if a.code_only:
            for folder, deck, text in ((model_dir, "budget_pulse.sp", path_text(prefix, code)),
                                       (lane_dir, "lane.sp",
                                        lane_text(prefix, code, bias_code, vcc_ld))):
                os.makedirs(folder, exist_ok=True)
                with open(os.path.join(folder, deck), "w") as fh:
                    fh.write(text)
                print(f"deck written, not run: {os.path.join(folder, deck)}")
            lines, agreed = [], None
        else:
            path = run_paths(prefix, code, model_dir)
            cpu_paths = cpu_s()
            lines, _, _ = run_lane(prefix, code, bias_code, vcc_ld, lane_dir)
            cpu_lane = cpu_s() - cpu_paths
            agreed = compare(path, temp, lane_dir, apc.bias_current(bias_code), sink_tee=True)
    except (loop_code.RunError, RunError) as ex:
        print(f"{name}: {ex}", file=sys.stderr)
        return 1

    print(f"loop_code = {code}")
    print(f"loop_bias_code = {bias_code}")
    print(f"loop_temp_c = {temp:g}")
    print(f"vcc_ld_v = {vcc_ld:g}")
    for ln in lines:
        print(ln)
    if agreed:
        print(f"model at code {code} (run folder {model_dir}): tails "
              f"{path['tail_settle_pct']:.2f} % off their operating point over the "
              f"fitted bits, the bits left out predicted within {agreed['pulse_check_pct']:.2f} %; "
              f"PRBS7 eye on the lane's counted bits {agreed['model_eye_height_mv']:.1f} mV "
              f"against the lane's {agreed['lane_eye_height_mv']:.1f} mV, the model's laser at "
              f"{apc.bias_current(bias_code) * 1e3:.2f} mA")
        for k in ("lane_eye_height_mv", "model_eye_height_mv", "eye_error_pct"):
            print(f"{k} = {agreed[k]:.4g}")
        cpu_model = cpu_s() - cpu_loop - cpu_lane
        print(f"({cpu_s():.0f} CPU-s: the loop {cpu_loop:.0f}, the block decks and model "
              f"{cpu_model:.0f}, the lane deck and its post {cpu_lane:.0f}; "
              f"{time.time() - t_wall:.0f} s; run folder {out})")
    else:
        print(f"({cpu_s():.0f} CPU-s, the loop {cpu_loop:.0f}; {time.time() - t_wall:.0f} s; "
              f"run folder {out})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
