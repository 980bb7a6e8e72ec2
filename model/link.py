# ------------------------------------------------------------------------------------------------
# link.py: two paths, junction, 25 ohm line and laser
# ------------------------------------------------------------------------------------------------
import os

import numpy as np
from scipy.special import erfc

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
from channel import make_channel as _ch
from rtl import prbs_ref

# ---- coefficients -------------------------------------------------------------------------------
UI = 312.5e-12            # s, one bit at 3.2 Gb/s
NS = 64                   # samples a UI in the model's time grid (4.9 ps)
N_PRBS7 = 127             # PRBS7 period, bits
Q_1E12 = 7.03             # Gaussian tail a side at BER 1e-12
SIGMA_CLK = 1e-12         # s rms, the bench clocks' random jitter (assumed)
C_OUT = 0.55e-12          # F a side: pad 200 fF, ESD <= 150 fF, pair drains and loads; used
                          # only for the reflections back at the drivers
R_TERM = 50.0             # ohm a side, p_A's far-end termination (bench/budget_path.inc)
SKEW_RMS = 8e-12          # s rms, random skew between the paths (stretch goal)
SKEW_DRAWS, SKEW_SEED = 1000, 20261219   # fixed-seed skew draws

# the bench laser (bench/stimulus/laser.inc)
RS = 46.0                 # ohm, series resistance
N_LAS = 2.166             # the diode's emission coefficient
CJ = 0.3e-12              # F across the junction
C_TERM = 0.1e-12          # F a terminal to ground
C_COUP = 10e-9            # F a side, coupling capacitors
L_TEE = 10e-6             # H, the tee's inductors (the anode's feeds an ideal current source: open)
I_BIAS = 14e-3            # A

# the laser biased by bias_dac (bench/stimulus/laser_tee.inc): the anode's inductor goes to VCC_LD,
# the cathode's to the BIAS pad, whose damping R and C (spice/pad_hv.sp) stand to vss beside a sink
# taken as open
R_PAD_DAMP = 1.2e3        # ohm
C_PAD_DAMP = 52e-12       # F
Z25, TD25 = _ch.LINE25_Z0, _ch.LINE25_TD   # the 25 ohm line a side (channel/make_channel.py)
K_B, Q_E = 1.380649e-23, 1.602176634e-19


def prbs7(n):
    """PRBS7, x^7 + x^6 + 1 from all ones, b[0] first: the project's reference (rtl/prbs_ref.py)."""
    return np.array(prbs_ref.bits(n, sel=0), dtype=int)


def rd(temp_c, i_bias=I_BIAS):
    """The laser diode's small-signal resistance at its bias: n k T / (q I_bias)."""
    return N_LAS * K_B * (temp_c + 273.15) / Q_E / i_bias


def r_load(v_drop, i_tail):
    """The on-chip load R from the op of the path deck, the input balanced: each side carries half
    the tail and no current leaves the pads (both sit at one level), so v_drop = (I/2) R."""
    return 2 * v_drop / i_tail


# ---- paths --------------------------------------------------------------------------------------
def fit_pulse(t, v, sym, fit=(6, 48), pre=1, n_cursor=23, n_ui=N_PRBS7):
    """A path's +-1 pulse q from its transient under data; returns q and the per-phase solution."""
    # The chain limits, so a single bit is no small-signal pulse. A limiting stage superposes its
    # edges, so q is fitted under data, per phase j, by least squares over the bits n in fit:
    #   v(n UI + j UI/NS) = c_j + sum_k s_k q((n - k) UI + j UI/NS),   s_k = +-1, 0 while balanced
    # q comes back on the periodic grid of n_ui UI, its last pre UI holding t < 0.
    dt = UI / NS
    n = np.arange(*fit)
    a = np.hstack([_symbols(sym, n, n_cursor, pre), np.ones((len(n), 1))])
    sol = np.empty((NS, n_cursor + 1))
    for j in range(NS):
        y = np.interp(n * UI + j * dt, t, v)
        sol[j] = np.linalg.lstsq(a, y, rcond=None)[0]
    q = np.zeros(n_ui * NS)
    for m in range(n_cursor):
        k0 = ((m - pre) * NS) % len(q)
        q[k0:k0 + NS] = sol[:, m]
    return q, sol


def _symbols(sym, n, n_cursor, pre):
    s = np.asarray(sym, dtype=float)
    idx = np.asarray(n)[:, None] - np.arange(n_cursor)[None, :] + pre
    return np.where(idx >= 0, s[np.clip(idx, 0, len(s) - 1)], 0.0)


def predict(sol, sym, n_bits, pre=1):
    """v at the bit times n (n in n_bits) and all NS phases from the fitted cursors (fit_pulse)."""
    a = _symbols(sym, n_bits, sol.shape[1] - 1, pre)
    return a @ sol[:, :-1].T + sol[:, -1][None, :]      # (bits, phases)


def shift(q, tau):
    """q(t - tau) on the periodic grid (Fourier shift)."""
    n = len(q)
    f = np.fft.rfftfreq(n, UI / NS)
    return np.fft.irfft(np.fft.rfft(q) * np.exp(-2j * np.pi * f * tau), n)


# ---- junction -----------------------------------------------------------------------------------
def junction(q_a, q_b):
    """Even and odd modes of the two paths' pulses at the junction."""
    # The even mode (p_A + p_B)/2 sees 50 ohm beyond each line and enters the 25 ohm line whole.
    # The odd mode sees a short and returns to the drivers; the part their back-termination
    # reflects is odd again, so with equal back-terminations the laser sees the even mode alone.
    q_a, q_b = np.asarray(q_a, dtype=float), np.asarray(q_b, dtype=float)
    if q_a.shape != q_b.shape:
        raise ValueError(f"the paths' pulses differ in length ({q_a.shape} and {q_b.shape})")
    return 0.5 * (q_a + q_b), 0.5 * (q_a - q_b)


def mismatched(q, a=0.0, tau=0.0):
    """(1 + a) q(t - tau): a path with amplitude mismatch a and delay tau."""
    return (1 + a) * shift(q, tau) if (a or tau) else np.array(q, dtype=float)


# ---- line and laser -----------------------------------------------------------------------------
def _abcd_line50(f):
    import skrf
    p = _line50_params()
    z, y = _ch.rlgc(f, p)
    med = skrf.media.DefinedGammaZ0(frequency=skrf.Frequency.from_f(f, unit="Hz"),
                                    gamma=np.sqrt(z * y), z0=np.sqrt(z / y), z0_port=_ch.Z0)
    return med.line(1.0, unit="m").a


def _abcd_line25(f):
    import skrf
    med = skrf.media.DefinedGammaZ0(frequency=skrf.Frequency.from_f(f, unit="Hz"),
                                    gamma=2j * np.pi * f * TD25, z0=Z25, z0_port=Z25)
    return med.line(1.0, unit="m").a


_P50 = []


def _line50_params():
    if not _P50:
        _P50.append(_ch.solve())
    return _P50[0]


def gamma_drv(f, r):
    """Reflection of the drivers' back-termination R || C_OUT seen from a 50 ohm line."""
    # G_drv = (Z_s - 50) / (Z_s + 50)
    zs = 1.0 / (1.0 / r + 2j * np.pi * np.asarray(f) * C_OUT)
    return (zs - 50.0) / (zs + 50.0)


def h_even(f, r, temp_c, coupled=True, i_bias=I_BIAS, sink_tee=False):
    """V_laser(f) / e(f): the differential laser voltage (anode - cathode terminal) per volt of the
    even-mode wave at the junction (the incident wave, as measured into a matched 50 ohm)."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    w = 2 * np.pi * f

    # Thevenin source of the two paths: V_th = e (Z_in + 50) / 50, Z_b = Z_in / 2, where
    # Z_in = (D Z_s + B) / (C Z_s + A) is one 50 ohm line with its driver Z_s at the far end
    zs = 1.0 / (1.0 / r + 1j * w * C_OUT)
    a50 = _abcd_line50(f)
    zin = (a50[:, 1, 1] * zs + a50[:, 0, 1]) / (a50[:, 1, 0] * zs + a50[:, 0, 0])
    zb = zin / 2
    vth = (zin + R_TERM) / R_TERM                       # per volt of e, each side +-1/2 of it

    # the lossless 25 ohm line
    a25 = _abcd_line25(f)
    src = np.zeros_like(a25)
    src[:, 0, 0] = 1.0
    src[:, 0, 1] = zb
    src[:, 1, 1] = 1.0
    at = src @ a25                                      # V_th = A' V_l + B' I_l
    ap, bp = at[:, 0, 0], at[:, 0, 1]

    # laser network by nodes: 0 lp, 1 ln, 2 lasa, 3 lask, 4 lasj
    n = len(f)
    y = np.zeros((n, 5, 5), dtype=complex)

    def branch(i, j, g):
        y[:, i, i] += g
        if j is not None:
            y[:, j, j] += g
            y[:, i, j] -= g
            y[:, j, i] -= g

    g_big = 1e3
    branch(0, 2, 1j * w * C_COUP if coupled else g_big)
    branch(1, 3, 1j * w * C_COUP if coupled else g_big)
    branch(2, None, 1j * w * C_TERM)
    branch(3, None, 1j * w * C_TERM)
    if coupled and sink_tee:
        branch(2, None, 1.0 / (1j * w * L_TEE))
        branch(3, None, 1.0 / (1j * w * L_TEE + R_PAD_DAMP + 1.0 / (1j * w * C_PAD_DAMP)))
    elif coupled:
        branch(3, None, 1.0 / (1j * w * L_TEE))
    branch(2, 4, 1.0 / RS)
    branch(4, 3, 1.0 / rd(temp_c, i_bias) + 1j * w * CJ)
    branch(0, None, ap / bp)
    branch(1, None, ap / bp)
    rhs = np.zeros((n, 5), dtype=complex)
    rhs[:, 0] = 0.5 * vth / bp
    rhs[:, 1] = -0.5 * vth / bp
    v = np.linalg.solve(y, rhs[:, :, None])[:, :, 0]
    return v[:, 2] - v[:, 3]


def transfer_grid(n, r, temp_c, i_bias=I_BIAS, sink_tee=False):
    """H_even on the rfft grid of n samples at UI/NS."""
    # DC takes the in-band value (coupling shorted, tee open) so that pulses settle; every other
    # line has the coupling network.
    f = np.fft.rfftfreq(n, UI / NS)
    h = np.empty(len(f), dtype=complex)
    h[1:] = h_even(f[1:], r, temp_c, i_bias=i_bias, sink_tee=sink_tee)
    h[0] = h_even(np.array([1e3]), r, temp_c, coupled=False, i_bias=i_bias)[0].real
    return f, h


def to_laser(q_e, h):
    return np.fft.irfft(np.fft.rfft(q_e) * h, len(q_e))


# ---- eye ----------------------------------------------------------------------------------------
def pd_eye(q):
    """Peak-distortion eye of the +-1 pulse q: height, width, best phase and inner contour."""
    # height 2 (h_0 - sum |h_k|) at the best phase
    c = q.reshape(-1, NS)                     # rows: UI, columns: phase
    main = np.argmax(c, axis=0)
    h0 = c[main, np.arange(NS)]
    inner = h0 - (np.abs(c).sum(axis=0) - np.abs(h0))
    best = int(np.argmax(inner))
    return {"height": 2 * float(inner[best]), "width_ui": open_width(inner, best),
            "phase": best, "cursor_row": int(main[best]), "inner": inner,
            "settled": 2 * float(np.abs(c.sum(axis=0)).max())}


def open_width(inner, best):
    """Width (UI) of the phases about `best` where the inner contour stays above the slicing level,
    its two zero crossings interpolated linearly between the grid's phases."""
    n = len(inner)
    if inner[best] <= 0:
        return 0.0
    if np.all(inner > 0):
        return 1.0
    edges = []
    for step in (1, -1):
        k = best
        while inner[(k + step) % n] > 0:
            k += step
        a, b = inner[k % n], inner[(k + step) % n]
        edges.append(k + step * a / (a - b))
    return float(edges[0] - edges[1]) / NS


def periodic_wave(q, bits):
    """y(t) = sum_k b_k q(t - k UI), b = +-1, periodic over len(bits) UI (len(q) = len(bits) NS)."""
    x = np.zeros(len(q))
    x[::NS] = 2 * np.asarray(bits) - 1
    return np.fft.irfft(np.fft.rfft(x) * np.fft.rfft(q), len(q))


def crossings(t, x):
    s = np.signbit(x)
    k = np.nonzero(s[1:] != s[:-1])[0]
    x0, x1 = x[k], x[k + 1]
    return t[k] + (t[k + 1] - t[k]) * (x0 / (x0 - x1)), k


def prbs_eye(y, bits):
    """The lane sampler's eye of a periodic waveform (bench/common/sampler.py)."""
    # Slice at the mean and sample half a UI after the mean crossing phase. Height is the least
    # one less the greatest zero, width is 1 less the crossing spread.
    n = len(y)
    dt = UI / NS
    t = np.arange(n + 1) * dt
    x = np.append(y, y[0]) - y.mean()
    tc, k = crossings(t, x)
    if len(tc) < 4:
        raise ValueError("the predicted eye has no crossings")
    ph = (tc / UI) % 1.0
    phase = (np.angle(np.mean(np.exp(2j * np.pi * ph))) / (2 * np.pi)) % 1.0
    dev = ((ph - phase + 0.5) % 1.0) - 0.5
    slope = np.abs(x[k + 1] - x[k]) / dt
    nb = len(bits)
    # the waveform is one period: a centre past its end wraps to the start
    centres = (np.arange(nb) + phase + 0.5) * UI
    vs = np.interp(centres % (n * dt), t, x)
    b = np.asarray(bits)
    best = max(range(nb), key=lambda r: np.sum((vs > 0) == (np.roll(b, r) == 1)))
    bb = np.roll(b, best)
    height = float(vs[bb == 1].min() - vs[bb == 0].max())
    return {"height": height, "width_ui": float(1 - (dev.max() - dev.min())), "phase_ui": phase,
            "dev_s": dev * UI, "slope": float(np.mean(slope)), "levels": vs, "bits": bb,
            "errors": int(np.sum((vs > 0) != (bb == 1)))}


# ---- noise and jitter ---------------------------------------------------------------------------
def sigma_v(f_noise, s_even, r, temp_c):
    """rms noise at the laser from the even mode's noise density s_even (V/sqrt(Hz)) at f_noise."""
    # sigma_v^2 = int S_e |H_even|^2 df
    h = h_even(f_noise, r, temp_c)
    return float(np.sqrt(np.trapezoid(np.asarray(s_even) ** 2 * np.abs(h) ** 2, f_noise)))


def q_tail(x):
    return 0.5 * erfc(x / np.sqrt(2))


def bathtub(dev_s, sigma_t, x):
    """BER at sampling times x (s after the mean crossing) from DJ (the crossing offsets dev_s,
    equally likely) convolved with Gaussian RJ sigma_t, transition density 1/2."""
    d = np.asarray(dev_s)[None, :]
    x = np.asarray(x)[:, None]
    left = q_tail((x - d) / sigma_t).mean(axis=1)
    right = q_tail((UI + d - x) / sigma_t).mean(axis=1)
    return 0.5 * (left + right)


def width_at(ber, x, level=1e-12):
    ok = x[ber < level]
    return float(ok.max() - ok.min()) / UI if len(ok) else 0.0


def eye_at_ber(pd_height, sigma_v_centre, dev_s, sigma_t, q=Q_1E12):
    """The eye at BER 1e-12, an estimate: (height, width_ui, x_s, ber)."""
    if not (np.isfinite(pd_height) and sigma_v_centre >= 0 and sigma_t > 0):
        raise ValueError(f"no eye at 1e-12 from height {pd_height}, sigma_v {sigma_v_centre}, "
                         f"sigma_t {sigma_t}")
    height = pd_height - 2 * q * sigma_v_centre         # both rails
    x = np.linspace(0, UI, 1025)
    if height <= 0:                                     # closed by noise: no phase below 1e-12
        return height, 0.0, x, np.full(len(x), 0.5)
    ber = bathtub(dev_s, sigma_t, x)
    return height, width_at(ber, x), x, ber


def skew_tolerance(q_a, q_b, h, seed=SKEW_SEED, draws=SKEW_DRAWS, rms=SKEW_RMS):
    """Eye-height loss (%) of the peak-distortion eye at the laser for `draws` fixed-seed Gaussian
    skews of `rms` added between the paths: (mean, 99th percentile, the draws' losses)."""
    h0 = pd_eye(to_laser(junction(q_a, q_b)[0], h))["height"]
    taus = np.random.default_rng(seed).normal(0.0, rms, draws)
    n = len(q_a)
    f = np.fft.rfftfreq(n, UI / NS)
    qa_f = np.fft.rfft(q_a) * h
    qb_f = np.fft.rfft(q_b) * h
    loss = np.empty(draws)
    for i, tau in enumerate(taus):
        q = np.fft.irfft(0.5 * (qa_f + qb_f * np.exp(-2j * np.pi * f * tau)), n)
        loss[i] = (1 - pd_eye(q)["height"] / h0) * 100
    return float(loss.mean()), float(np.percentile(loss, 99)), loss
