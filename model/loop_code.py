#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# loop_code.py: both loops' settled codes at one temperature
# ------------------------------------------------------------------------------------------------
import argparse
import math
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
from model import apc, tracking
from model.tracking import InputError, RunError

# ---- the bias loop's hold -----------------------------------------------------------------------
# The bias loop is bang-bang and md_sense's wander moves its decisions, so its code walks a few codes
# about the set point while the modulation code holds still. The lane takes the hold's mean.
BIAS_SPREAD = 8                 # codes, the most from lowest to highest over the hold (0.5 mA)
BIAS_DRIFT = 3.0                # codes, the most between the means of the hold's two halves


# ---- input --------------------------------------------------------------------------------------
def parse_temp(text):
    """The laser's temperature in C, or InputError with a one-line reason."""
    try:
        t = float(text)
    except (TypeError, ValueError):
        raise InputError(f"temperature '{text}' is not a number (degrees C)")
    if not math.isfinite(t):
        raise InputError(f"temperature '{text}' is not a number (degrees C)")
    if not tracking.T_MIN <= t <= tracking.T_MAX:
        raise InputError(f"temperature {t:g} C is outside the rated range, {tracking.T_MIN:g} to "
                         f"{tracking.T_MAX:g} C")
    return t


# ---- the record ---------------------------------------------------------------------------------
def settled(rec, temp_c):
    """The code that the logic held at temp_c; RunError unless it stayed put in RUN."""
    fig = tracking.evaluate(rec, temp_c, temp_c)
    held = fig["ticks"]
    code = held[0][4]

    # the hold
    moved = [r for r in held if r[3] != code or r[4] != code]
    if moved:
        t, _, _, goal, c, _ = moved[0]
        raise RunError(f"the code did not stay at {code} through the hold: goal {goal}, code {c} "
                       f"at {t / 1e3:.2f} us")
    if fig["left_run"]:
        t, *_, st = fig["left_run"][0]
        raise RunError(f"the logic left RUN during the hold (state {tracking.state_name(st)} at "
                       f"{t / 1e3:.2f} us)")

    # the lines that reach the lane
    flags, multi, offtick, notherm, _ = rec["end"]
    if flags:
        raise RunError(f"FLAGS reads 0x{flags:02x} at the end of the run")
    if multi or offtick or notherm:
        raise RunError(f"the thermometer lines were not a clean thermometer of the code ({multi} "
                       f"multi-line moves, {offtick} off the tick, {notherm} cycles not its code)")

    bias = settled_bias(rec, held)
    return {"code": code,
            "bias_code": bias["code"],
            "bias_low": bias["low"],
            "bias_high": bias["high"],
            "s_code": bias["s_code"],
            "table_code": tracking.table_code(temp_c, rec["table"]),
            "conv_ticks": fig["conv_ticks"],
            "t_us": fig["t_r"] / 1e3,
            "hold_us": (held[-1][0] - held[0][0]) / 1e3}


def settled_bias(rec, held):
    """The bias loop's mean code over the held ticks; RunError unless it stayed in a narrow band."""
    by_time = {}
    for t, code, s_code in rec["bias"]:
        by_time.setdefault(round(t, 1), (code, s_code))
    codes, set_codes = [], set()
    for r in held:
        got = by_time.get(round(r[0], 1))
        if got is None:
            raise RunError(f"the record holds no bias code at the tick of {r[0] / 1e3:.2f} us")
        codes.append(got[0])
        set_codes.add(got[1])

    # inside the loop's limits
    low, high = min(codes), max(codes)
    if low <= apc.BIAS_MIN or high >= apc.BIAS_MAX:
        raise RunError(f"the bias code reached {low if low <= apc.BIAS_MIN else high} during the hold, "
                       f"a limit of the loop ({apc.BIAS_MIN} to {apc.BIAS_MAX}): it did not settle")
    if len(set_codes) != 1:
        raise RunError(f"the set point moved during the hold ({sorted(set_codes)})")

    # about one code, with no trend
    if high - low > BIAS_SPREAD:
        raise RunError(f"the bias code spread from {low} to {high} during the hold, more than "
                       f"{BIAS_SPREAD} codes: it did not settle")
    half = len(codes) // 2
    first, last = sum(codes[:half]) / half, sum(codes[half:]) / (len(codes) - half)
    if abs(last - first) > BIAS_DRIFT:
        raise RunError(f"the bias code drifted from a mean of {first:.1f} to {last:.1f} during the "
                       f"hold: it did not settle")
    mean = sum(codes) / len(codes)
    return {"code": math.floor(mean + 0.5), "low": low, "high": high, "s_code": set_codes.pop()}


def find(temp_c, work):
    """Runs vcsel_ctrl in Icarus with the laser held at temp_c; returns settled()'s result."""
    # cocotb builds in a folder of its own, so a relative run folder is made absolute
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # The laser stays at temp_c for the whole run, so the ramp has zero span and its hold
    # (tracking.HOLD_END_US) is the time the settled code must stay put.
    rec = tracking.parse_record(tracking.simulate(work, temp_c, temp_c))
    return settled(rec, temp_c)


def describe(found, temp_c):
    return (f"the loop settled on code {found['code']} at {temp_c:g} C (table code "
            f"{found['table_code']:.3f}), {found['conv_ticks']} ticks after enable, "
            f"{found['t_us']:.2f} us, and held it {found['hold_us']:.0f} us; the bias loop held "
            f"{found['bias_low']} to {found['bias_high']} about set code {found['s_code']}, mean "
            f"code {found['bias_code']} ({apc.bias_current(found['bias_code']) * 1e3:.2f} mA)")


# ---- command ------------------------------------------------------------------------------------
def main():
    ap = argparse.ArgumentParser(description="both loops' settled codes at one temperature")
    ap.add_argument("--temp", required=True, help="the laser's temperature, C")
    ap.add_argument("--out", help="run folder (default build/loop_code/<temp>C)")
    a = ap.parse_args()
    try:
        temp = parse_temp(a.temp)
    except InputError as ex:
        print(f"loop_code: {ex}", file=sys.stderr)
        return 2
    work = Path(a.out) if a.out else ROOT / "build" / "loop_code" / f"{temp:g}C"
    t_wall = time.time()
    try:
        found = find(temp, work)
    except RunError as ex:
        print(f"loop_code: {ex}", file=sys.stderr)
        return 1
    print(describe(found, temp))
    print(f"loop_code = {found['code']}")
    print(f"loop_bias_code = {found['bias_code']}")
    print(f"({tracking.cpu_s():.0f} CPU-s, {time.time() - t_wall:.0f} s; run folder {work})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
