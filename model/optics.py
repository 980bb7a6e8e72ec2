# ------------------------------------------------------------------------------------------------
# optics.py: laser slope efficiency and the code table
# ------------------------------------------------------------------------------------------------

# ---- slope efficiency and table -----------------------------------------------------------------
ETA25 = 0.30        # W/A at 25 C, typical 850 nm VCSEL (only ratios enter the table)
K_ETA = 0.004       # 1/C, slope efficiency falls 0.4 % a degree (the model's stated coefficient)
T_REF = 25.0        # C
CODE_85 = 160       # code at 85 C: +-8 mA at the slow corner
T0, T_STEP, N_ENTRIES = -40.0, 4.0, 33     # the logic's table, -40 + 4k C up to 88 C


def eta(t_c):
    """Slope efficiency (W/A) at laser temperature t_c (C)."""
    # eta(T) = ETA25 (1 - K_ETA (T - 25 C))
    return ETA25 * (1.0 - K_ETA * (t_c - T_REF))


def code_target(t_c):
    """Exact (unrounded) DAC code that keeps the optical modulation of 85 C at temperature t_c."""
    # P = eta(T) I_mod held constant: code(T) = CODE_85 eta(85 C) / eta(T)
    return CODE_85 * eta(85.0) / eta(t_c)


def table_points():
    """The table's temperatures (C)."""
    return [T0 + T_STEP * k for k in range(N_ENTRIES)]


# ---- threshold and light ------------------------------------------------------------------------
I_TH0 = 0.6e-3      # A, least threshold current
T_TH = 20.0         # C, where the threshold is least
DT_TH = 100.0       # C, the threshold's quadratic scale: 0.82 mA at -40 C, 0.85 mA at 85 C
MOD_LSB = 50e-6     # A of modulation a tail code: a quarter of two 100 uA tails with 50 ohm loads


def i_th(t_c):
    """Threshold current (A) at laser temperature t_c (C)."""
    # I_th(T) = I_TH0 (1 + ((T - T_TH) / DT_TH)^2)
    return I_TH0 * (1.0 + ((t_c - T_TH) / DT_TH) ** 2)


def light(i_a, t_c):
    """Optical power (W) at laser current i_a (A): P = eta(T) (I - I_th(T)), dark below threshold."""
    return eta(t_c) * max(i_a - i_th(t_c), 0.0)


def levels(i_bias, mod_code, t_c):
    """(P1, P0, mean) in W for NRZ data about i_bias, the modulation mod_code x MOD_LSB either way."""
    # AC coupling keeps the mean laser current at I_bias; a zero clipped at threshold stays dark
    i_mod = mod_code * MOD_LSB
    p1, p0 = light(i_bias + i_mod, t_c), light(i_bias - i_mod, t_c)
    return p1, p0, 0.5 * (p1 + p0)


# ---- monitor photodiode -------------------------------------------------------------------------
RHO25 = 0.15        # A/W, the MPD's responsivity at 25 C
SKEW = 0.10         # a skewed MPD reads 10 % high at -40 C and 10 % low at 85 C, linear between
T_COLD, T_HOT = -40.0, 85.0


def rho(t_c, skewed=False):
    """The MPD's responsivity (A/W): flat for an ideal MPD, else SKEW high cold and low hot."""
    if not skewed:
        return RHO25
    # rho(T) = RHO25 (1 + SKEW (1 - 2 (T - T_COLD) / (T_HOT - T_COLD)))
    return RHO25 * (1.0 + SKEW * (1.0 - 2.0 * (t_c - T_COLD) / (T_HOT - T_COLD)))


if __name__ == "__main__":
    for t in table_points():
        print(f"{t:6.1f} C  eta {eta(t):.4f} W/A  code {code_target(t):7.3f}")
