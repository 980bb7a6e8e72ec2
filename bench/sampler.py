"""The lane bench's sampler (review finding R3) and eye measurement.

The laser current less its bias is sliced at 0 at the eye centre, found from the run's own
crossings of that level; the eye is measured about the same level. Bits are numbered on the UI
grid from t = 0: bit n is the UI that starts at (n + phase) UI, where `phase` is the mean
crossing phase. Bits 0..39 settle and are not counted; of them, bits 8..39 make one seed word
that only fills the checker's history; bits 40..167 (four words) are counted.
"""
import numpy as np

UI = 312.5e-12
SETTLE = 40
SEED_FROM = 8
COUNTED = 128
WORD = 32


class SamplerError(RuntimeError):
    pass


def crossings(t, x):
    """Times where x crosses 0, linearly interpolated."""
    s = np.signbit(x)
    k = np.nonzero(s[1:] != s[:-1])[0]
    if len(k) == 0:
        return np.array([])
    x0, x1 = x[k], x[k + 1]
    return t[k] + (t[k + 1] - t[k]) * (x0 / (x0 - x1))


def eye(t, i_las, v_las, i_bias, n_bits=SETTLE + COUNTED, ui=UI):
    """Sample the laser current less the bias; return a dict of the eye's figures and bits.

    t: times (s); i_las: laser current (A); v_las: differential laser voltage (V);
    i_bias: the bench's bias current (A).
    """
    t = np.asarray(t, float)
    x = np.asarray(i_las, float) - i_bias
    v = np.asarray(v_las, float)
    t_start, t_end = SETTLE * ui, n_bits * ui
    if t[-1] < t_end + ui:
        raise SamplerError(f"the run ends at {t[-1]*1e9:.3f} ns, before the last counted bit "
                           f"({(t_end + ui)*1e9:.3f} ns)")
    tc = crossings(t, x)
    tc = tc[(tc >= t_start) & (tc <= t_end + ui)]
    if len(tc) < 8:
        raise SamplerError(f"only {len(tc)} crossings of the bias level in the counted bits: "
                           "the eye is shut or the laser is not modulated")
    ph = (tc / ui) % 1.0
    phase = (np.angle(np.mean(np.exp(2j * np.pi * ph))) / (2 * np.pi)) % 1.0
    centres = (np.arange(n_bits) + phase + 0.5) * ui
    xs = np.interp(centres, t, x)
    vs = np.interp(centres, t, v)
    bits = (xs > 0).astype(int)
    c = slice(SETTLE, n_bits)
    ones, zeros = vs[c][bits[c] == 1], vs[c][bits[c] == 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise SamplerError("the counted bits are all one level")
    height = float(ones.min() - zeros.max())
    dev = ((ph - phase + 0.5) % 1.0) - 0.5
    width = float(1.0 - (dev.max() - dev.min()))
    win = (t >= t_start + phase * ui) & (t <= t_end + phase * ui)
    i_win = np.asarray(i_las, float)[win]
    return {
        "phase_ui": float(phase),
        "bits": bits,
        "eye_height_v": height,
        "eye_width_ui": width,
        "laser_min_a": float(i_win.min()),
        "laser_mean_a": float(np.trapezoid(i_win, t[win]) / (t[win][-1] - t[win][0])),
        "window": (t_start + phase * ui, t_end + phase * ui),
    }


def words(bits):
    """The seed word (bits 8..39, not counted) and the four counted words; bit 0 first."""
    out = []
    for start, count in [(SEED_FROM, 0)] + [(SETTLE + WORD * k, 1) for k in range(COUNTED // WORD)]:
        w = 0
        for b in range(WORD):
            w |= int(bits[start + b]) << b
        out.append((w, count))
    return out


def window_mean(t, y, window):
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    m = (t >= window[0]) & (t <= window[1])
    return float(np.trapezoid(y[m], t[m]) / (t[m][-1] - t[m][0]))
