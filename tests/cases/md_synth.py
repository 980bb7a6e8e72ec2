# ------------------------------------------------------------------------------------------------
# md_synth.py: synthetic runs of the monitor sense bench
# ------------------------------------------------------------------------------------------------
import math
import os

import numpy as np

UI = 312.5e-12
PERIOD = 127 * UI
FIRST = 1.17e-9
SUPPLY = 1.8


def _write(path, names, cols):
    with open(path, "w") as fh:
        fh.write(" ".join(f"{n:<17}" for n in names) + "\n")
        for row in np.column_stack(cols):
            fh.write(" ".join(f"{x: .10e}" for x in row) + "\n")


def _edge(t, at, low, high, width=2e-9):
    """A linear edge from low to high centred on `at`."""
    return low + (high - low) * np.clip((t - at) / width + 0.5, 0, 1)


def ramp(path, set_ma, rise_pct, fall_pct):
    """Threshold ramps of bench/md.sp; mon_hi rises and falls at the given % off the set current."""
    knots = [(0, 0.9), (0.5e-6, 0.9), (3.5e-6, 0.96), (19.5e-6, 1.04), (22.5e-6, 1.1),
             (25.5e-6, 1.04), (41.5e-6, 0.96), (44.5e-6, 0.9)]
    tk, fk = zip(*knots)
    t = np.linspace(0, 44.5e-6, 4451)
    light = set_ma * np.interp(t, tk, fk)
    up = (t >= 3.5e-6) & (t <= 19.5e-6)          # the slow parts, where the crossings lie
    down = (t >= 25.5e-6) & (t <= 41.5e-6)
    t_rise = float(np.interp(set_ma * (1 + rise_pct / 100), light[up], t[up]))
    t_fall = float(np.interp(set_ma * (1 + fall_pct / 100), light[down][::-1], t[down][::-1]))
    mon = _edge(t, t_rise, 0, SUPPLY) - _edge(t, t_fall, 0, SUPPLY)
    _write(path, ["time", "v(light)", "v(mon_hi)"], [t, light, mon])
    return t_rise, t_fall


def step(path, found_ma, up_us, down_us, tau_up_us, tau_down_us, factor=(0.98, 1.02)):
    """Response steps about found_ma, mon_hi's delays and filt - md_avg's time constants."""
    t = np.linspace(0, 3e-6, 30001)
    lo, hi = found_ma * factor[0], found_ma * factor[1]
    light = np.interp(t, [0, 0.2e-6, 0.201e-6, 2.2e-6, 2.201e-6, 3e-6], [lo, lo, hi, hi, lo, lo])
    mon = (_edge(t, 0.2005e-6 + up_us * 1e-6, 0, SUPPLY, 1e-9)
           - _edge(t, 2.2005e-6 + down_us * 1e-6, 0, SUPPLY, 1e-9))
    v_lo, v_hi = 0.008, -0.008
    vd = np.full_like(t, v_lo)
    a = (t > 0.2005e-6) & (t <= 2.2005e-6)
    vd[a] = v_hi + (v_lo - v_hi) * np.exp(-(t[a] - 0.2005e-6) / (tau_up_us * 1e-6))
    end_up = v_hi + (v_lo - v_hi) * math.exp(-2e-6 / (tau_up_us * 1e-6))
    b = t > 2.2005e-6
    vd[b] = v_lo + (end_up - v_lo) * np.exp(-(t[b] - 2.2005e-6) / (tau_down_us * 1e-6))
    avg = np.full_like(t, 0.64)
    _write(path, ["time", "v(light)", "v(mon_hi)", "v(xdut.filt)", "v(xdut.md_avg)"],
           [t, light, mon, avg + vd, avg])


def level(path, low_v, high_v):
    i = np.arange(0.05, 1.0 + 1e-9, 0.095)
    v = low_v + (high_v - low_v) * (i - i[0]) / (i[-1] - i[0])
    _write(path, ["v-sweep", "v(light)", "v(md_pad)"], [i, i, v])


def ripple(path, shift_mv, periods=32):
    """PRBS-like light at a 0.452 mA mean and filt - md_avg shifted by shift_mv from the DC run."""
    t = np.arange(0, FIRST + periods * PERIOD, 50e-12)
    phase = ((t - FIRST) % PERIOD) / PERIOD
    bit = np.where(t < FIRST, 0.0, np.sign(np.sin(2 * np.pi * phase)))
    light = 0.452 * (1 + 0.7 * bit)
    vd = 0.002 + shift_mv * 1e-3 + 0.001 * np.sin(2 * np.pi * phase)
    avg = np.full_like(t, 0.64)
    _write(path, ["time", "v(light)", "v(xdut.filt)", "v(xdut.md_avg)"], [t, light, avg + vd, avg])


def write(folder, code=13, rise_pct=0.6, fall_pct=-0.2, up_us=0.3, down_us=0.25, tau_up_us=0.3,
          tau_down_us=0.32, low_v=0.61, high_v=0.66, shift_mv=None, step_factor=(0.98, 1.02)):
    """A whole run folder: run.log and the deck's data files."""
    os.makedirs(folder, exist_ok=True)
    set_ma = code * 4e-3
    log = [f"md_case {code} {SUPPLY}"]
    ramp(os.path.join(folder, "md_ramp.dat"), set_ma, rise_pct, fall_pct)
    found = set_ma * (1 + (rise_pct + fall_pct) / 200)
    step(os.path.join(folder, "md_step.dat"), found, up_us, down_us, tau_up_us, tau_down_us,
         step_factor)
    if code == 113:
        # filt - md_avg is 2 mV at 0.452 mA and falls 30 mV a 1 % (6.637 V/mA)
        log += ["md_ripple_dc 0.452 0.642 0.64", "md_ripple_dc 0.45652 0.612 0.64",
                f"md_ripple_periods {FIRST:.6e} {PERIOD:.6e}"]
        level(os.path.join(folder, "md_level.dat"), low_v, high_v)
        ripple(os.path.join(folder, "md_ripple.dat"), 0.0 if shift_mv is None else shift_mv)
    with open(os.path.join(folder, "run.log"), "w") as fh:
        fh.write("\n".join(log) + "\nNote: Simulation executed from .control section\n")
    return folder
