# ------------------------------------------------------------------------------------------------
# lane.py: the transistor lane at one corner, outside signoff
# ------------------------------------------------------------------------------------------------
import argparse
import os
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
from bench.common import corner as _corner
from bench.common import spicerun

RATED_T = (-40.0, 85.0)    # rated range, C
CODES   = 189

# ostage_pair from its extracted layout (make layout), the other blocks from their schematics
SOURCES = spicerun.sources(extracted=True)


# exit 2 on bad input, 1 on a failed run
def fail(msg, code=2):
    print(f"make lane: {msg}", file=sys.stderr)
    sys.exit(code)


def main():
    ap = argparse.ArgumentParser(
        description="make lane: the transistor lane at one corner, outside signoff.")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", default="")
    ap.add_argument("--mod-code", default="160")
    ap.add_argument("--ideal", action="store_true",
                    help="the behavioural driver (bench/lane_ideal.sp) in place of the transistors")
    a = ap.parse_args()
    try:
        _fet, _res, _cap, vdd, temp0 = _corner.corner(a.corner)
    except _corner.CornerError as e:
        fail(str(e))
    try:
        temp = float(a.temp) if str(a.temp).strip() else temp0
    except ValueError:
        fail(f"TEMP '{a.temp}' is not a number")
    if not RATED_T[0] <= temp <= RATED_T[1]:
        fail(f"TEMP {temp:g} C is outside the lane's rating, {RATED_T[0]:g} to {RATED_T[1]:g} C")
    try:
        code = int(a.mod_code)
    except ValueError:
        fail(f"MOD_CODE '{a.mod_code}' is not a whole number")
    if not 0 <= code <= CODES:
        fail(f"MOD_CODE {code} is out of range: the tail DACs take 0 to {CODES}")
    missing = [b for b in spicerun.BLOCKS
               if not os.path.exists(os.path.join(ROOT, "spice", b + ".sp"))]
    if missing and not a.ideal:
        fail(f"blocks missing from spice/: {', '.join(missing)}", 1)
    deck = os.path.join(HERE, "lane_ideal.sp" if a.ideal else "lane.sp")
    tag = f"{a.corner}_{temp:g}C_code{code}" + ("_ideal" if a.ideal else "")
    out = os.path.join(ROOT, "build", "lane", tag)
    print(f"lane at {a.corner} ({vdd} V, {temp:g} C), mod_code {code} "
          f"(+-{code * 0.05:.2f} mA at 50 ohm loads); run folder {os.path.relpath(out, ROOT)}")
    if a.ideal:
        print("  one ngspice run of the behavioural driver into the channel and laser, under a minute",
              flush=True)
    else:
        print("  one ngspice run of the transistor lane (1,546 MOSFETs), PRBS7 over 224 UI, about 4 to 9 "
              "minutes of one core (206 to 562 s in the CI runs so far)", flush=True)
    t_wall = time.time()
    try:
        rc, log = spicerun.run(deck, a.corner, out, params={"mod_code": code}, temp=temp,
                               extracted=not a.ideal)
    except spicerun.NoExtraction as e:
        fail(str(e), 1)
    p = subprocess.run([sys.executable, "-m", "bench.lane_post", out],
                       capture_output=True, text=True, cwd=ROOT)
    ch = os.times()
    cpu = ch.children_user + ch.children_system
    if rc != 0 or p.returncode != 0:
        sys.stderr.write(p.stderr)
        fail(f"the run failed (ngspice exit {rc}); see {os.path.relpath(log, ROOT)}", 1)
    fig = {}
    for ln in p.stdout.splitlines():
        k, eq, v = ln.partition(" = ")
        if eq and k.isidentifier():
            fig[k] = float(v)
    drawn = [b for b, s in SOURCES.items() if s != "schematic"]
    src = "behavioural driver" if a.ideal else (
        "schematic" if not drawn else
        ", ".join(f"{b}: {SOURCES[b]}" for b in drawn) + "; the rest schematic")
    rows = [("bit errors", f"{int(fig['errors'])} of {int(fig['bits_checked'])} bits checked"),
            ("eye height", f"{fig['eye_height_mv']:.0f} mV (differential, at the laser)"),
            ("eye width", f"{fig['eye_width_ui']:.3f} UI"),
            ("least laser current", f"{fig['laser_min_ma']:.2f} mA"),
            ("mean laser current off bias", f"{fig['bias_error_pct']:.2f} %"),
            ("tails off their settled value", f"{fig['tail_settle_pct']:.2f} % (vb through the DAC replica)"),
            ("tails under data, off the op", f"{fig['tail_lift_pct']:+.2f} % (the loads' drop, worse path)"),
            ("die supply ripple", f"{fig['supply_ripple_mv']:.1f} mV pp (avdd less vss at the die)"),
            ("lane power", f"{fig['power_mw']:.1f} mW"),
            ("energy per bit", f"{fig['energy_pj_per_bit']:.1f} pJ"),
            ("laser current rise / fall", f"{fig['rise_ps']:.0f} / {fig['fall_ps']:.0f} ps (20-80 %)"),
            ("deterministic jitter", f"{fig['dj_pp_ps']:.1f} ps pp (crossing spread)")]
    for name, val in rows:
        print(f"  {name:<28} {val:<44} [{src}]")
    print(f"  ({cpu:.0f} CPU-s, {time.time() - t_wall:.0f} s)")


if __name__ == "__main__":
    main()
