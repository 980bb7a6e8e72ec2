# ------------------------------------------------------------------------------------------------
# apc.py: the bias loop's sense, comparator and DACs
# ------------------------------------------------------------------------------------------------
import math
import random

from model import optics

# ---- DACs ---------------------------------------------------------------------------------------
BIAS_LSB = 64e-6        # A a bias code (bias_dac), ideal steps
SET_LSB = 4e-6          # A a set code (md_sense's set DAC)
SET_CODE = 113          # the flat table of an ideal MPD: 452 uA, 14.07 mA of bias at 85 C
BIAS_MAX = 240          # the logic's reset limits
BIAS_MIN = 32
BIAS_INIT = 64

# ---- md_sense -----------------------------------------------------------------------------------
TAU = 0.5e-6            # s, the filter's time constant at the md rows' slowest
T_BIT = 312.5e-12       # s, one bit at 3.2 Gb/s
WANDER_RMS = 0.72 * math.sqrt(T_BIT / (2.0 * TAU))   # PRBS31's wander after the filter (1.27 %)
SEED = 20261222         # the wander's fixed seed

# ---- the set-point table ------------------------------------------------------------------------
Q_FRAC = 16             # Q8.4 entries, as the modulation table's


def bias_current(code, on=True):
    """bias_dac's sink (A) at a code: I = code x BIAS_LSB while bias_on."""
    return code * BIAS_LSB if on else 0.0


def set_current(s_code):
    """md_sense's set current (A): s_code x SET_LSB."""
    return s_code * SET_LSB


def set_table(skewed=False):
    """APC_TABLE0..32 (Q8.4) at -40 + 4k C, calibrated to the MPD's tracking."""
    # s(T) = SET_CODE rho(T) / RHO25 holds the light of the ideal set point at every T
    rows = []
    for t in optics.table_points():
        s = SET_CODE * optics.rho(t, skewed) / optics.RHO25
        rows.append(int(s * Q_FRAC + 0.5))
    return rows


class Sense:
    """md_sense on the model: the MPD's current, filtered with wander, against the set current."""

    def __init__(self, skewed=False, seed=SEED):
        self.skewed = skewed
        self.rng = random.Random(seed)
        self.filt = 0.0          # A, the filter's output
        self.wander = 0.0        # w(t), relative
        self.lost = False        # the MPD's current is gone (an open MPD)

    def mpd_current(self, i_bias, mod_code, t_c):
        """I_mon = rho(T) P, P the mean light of the modulated laser."""
        if self.lost:
            return 0.0
        return optics.rho(t_c, self.skewed) * optics.levels(i_bias, mod_code, t_c)[2]

    def advance(self, dt_s, i_bias, mod_code, t_c):
        """Move the filter and the wander on by dt_s with both DACs held."""
        # filt(t + dt) = x + (filt(t) - x) exp(-dt / TAU)
        a = math.exp(-dt_s / TAU)
        x = self.mpd_current(i_bias, mod_code, t_c)
        self.filt = x + (self.filt - x) * a

        # w(t + dt) = w(t) a + WANDER_RMS sqrt(1 - a^2) n, n ~ N(0, 1)
        self.wander = self.wander * a + WANDER_RMS * math.sqrt(1.0 - a * a) * self.rng.gauss(0.0, 1.0)

    def mon_hi(self, s_code):
        """The comparator: filtered current (1 + w) above the set current."""
        return self.filt * (1.0 + self.wander) > set_current(s_code)
