from scipy.optimize import brentq

KELVIN = 273.15


class CalibrationError(Exception):
    pass


def t_a1(a0, a1, t0):
    """Equation (5), temperatures in kelvin."""
    if a0 <= 0 or a1 <= 0:
        raise CalibrationError("auxiliary counts must be positive")
    return t0 * a1 / a0


def t_m2(m0, m1, m2, t0, t_a1_k):
    """Equation (6), temperatures in kelvin."""
    if m1 == m0:
        raise CalibrationError("M1 equals M0, so T1 lies on T0")
    return t0 + (m2 - m0) / (m1 - m0) * (t_a1_k - t0)


def reading(m, m0, m1, t0, t_a1_k):
    """Equation (7), temperatures in kelvin."""
    return t_m2(m0, m1, m, t0, t_a1_k)


def trim_check(t0_c, t1_c, t2_c, curvature_k=0.0, a2_counts=None, slope_span=0.01):
    """Run steps 1 to 4 of the self-calibration on a synthetic pair of rings.

    The main ring reads T + curvature_k (T - T0)(T - T1) on the line through its true
    T0 and T1 points, and the auxiliary ring gives A/T = (A0/T0)(1 + g (T - T0)). The
    search sets g so that A2 / T_M2 = A0 / T0, as the trim code would. With a2_counts,
    A2 is one count high out of that many. Returns T_A1 and a reading function, in kelvin.
    """
    t0, t1, t2 = (t + KELVIN for t in (t0_c, t1_c, t2_c))
    if not t0 < t1 < t2:
        raise CalibrationError("calibration needs T0 < T1 < T2")

    def main(t):
        return (t - t0) + curvature_k * (t - t0) * (t - t1)

    def aux(t, g):
        return t / t0 * (1 + g * (t - t0))

    m0, m1, m2 = main(t0), main(t1), main(t2)
    a0 = aux(t0, 0.0)

    def mismatch(g):
        ta1 = t_a1(a0, aux(t1, g), t0)
        a2 = aux(t2, g) * (1 + 1 / a2_counts if a2_counts else 1)
        return a2 / t_m2(m0, m1, m2, t0, ta1) - a0 / t0

    g = brentq(mismatch, -slope_span, slope_span, xtol=1e-15)
    ta1 = t_a1(a0, aux(t1, g), t0)
    return ta1, lambda t_c: reading(main(t_c + KELVIN), m0, m1, t0, ta1) - KELVIN
