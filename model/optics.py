"""Laser optics of the model: slope efficiency against temperature, and the code table it implies.

    P = eta(T) * I_mod,   eta(T) = ETA25 * (1 - K_ETA * (T - 25 C))

K_ETA = 0.4 %/C is the plan's stated coefficient (architecture, section Model: "Optics"); ETA25 is a
typical 850 nm short-reach VCSEL's slope efficiency, stated here once. The modulation loop keeps the
optical modulation amplitude constant, so the code it asks for is

    code(T) = CODE_85 * eta(85 C) / eta(T)

with CODE_85 = 160 (+-8 mA at the slow corner, where the specification states modulation). The logic's
33-entry table (-40 + 4k C, k = 0..32, up to 88 C) holds code(T) at its points.
"""

ETA25 = 0.30        # W/A at 25 C (typical 850 nm VCSEL, stated; only ratios enter the table)
K_ETA = 0.004       # 1/C: slope efficiency falls 0.4 % a degree (plan, section Model)
T_REF = 25.0        # C
CODE_85 = 160       # code at 85 C
T0, T_STEP, N_ENTRIES = -40.0, 4.0, 33


def eta(t_c):
    """Slope efficiency (W/A) at laser temperature t_c (C)."""
    return ETA25 * (1.0 - K_ETA * (t_c - T_REF))


def code_target(t_c):
    """Exact (unrounded) DAC code that keeps the optical modulation of 85 C at temperature t_c."""
    return CODE_85 * eta(85.0) / eta(t_c)


def table_points():
    """The table's temperatures (C)."""
    return [T0 + T_STEP * k for k in range(N_ENTRIES)]


if __name__ == "__main__":
    for t in table_points():
        print(f"{t:6.1f} C  eta {eta(t):.4f} W/A  code {code_target(t):7.3f}")
