import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from embers import devices
from embers.devices import BOLTZMANN_OVER_Q, KELVIN, TEMPS, gate_grid

EULER = math.e
ELECTRON_CHARGE = 1.602176634e-19

LOW, MID, HIGH = 20, 50, 80
CAL_T0, CAL_T1 = 25, 60


class BiasError(Exception):
    pass


# CURRENT AGAINST BIAS AND TEMPERATURE
class Sweep:
    """ngspice currents of one device on the gate grid, interpolated in ln I."""

    def __init__(self, currents, voltages=None, temps=TEMPS):
        self.voltages = gate_grid() if voltages is None else np.asarray(voltages, dtype=float)
        self.temps = tuple(temps)
        self.splines = {t: CubicSpline(self.voltages, np.log(currents[:, k])) for k, t in enumerate(self.temps)}

    def current(self, v, t_c):
        if t_c not in self.splines:
            raise BiasError(f"the sweep holds no run at {t_c} C")
        if not self.voltages[0] <= v <= self.voltages[-1]:
            raise BiasError(f"{v:.3f} V lies outside the sweep")
        return float(np.exp(self.splines[t_c](v)))


def ratio(source, v, t_c, reference_c):
    """(I/T at t_c) over (I/T at reference_c)."""
    return (source.current(v, t_c) / (t_c + KELVIN)) / (source.current(v, reference_c) / (reference_c + KELVIN))


def chord_point(source, low=LOW, high=HIGH, bracket=(0.3, 1.3)):
    """The bias at which I/T is equal at both ends of the range."""
    def gap(v):
        return math.log(ratio(source, v, high, low))

    v = devices.falling_zero(gap, np.linspace(*bracket, 211))
    if v is None:
        raise BiasError("I/T is not flat anywhere in the sweep")
    return v


def stationary_point(model, t_c=MID):
    """The bias at which d(I/T)/dT = 0 on the fitted model, found numerically."""
    try:
        return devices.stationary_point(model, t_c)
    except devices.DeviceError as error:
        raise BiasError(str(error)) from None


def printed_equation_3(model, t_c=MID, e=EULER):
    """Equation (3) as printed, solved for V_BIAS; None where it has no real root.

    a = k/q, b = -alpha_v V_T and c = (alpha_mu - 1) e n^2 V_T^3. The printed e is read either as
    Euler's number or as the electron charge, so both are offered. The larger root is the one
    the printed text means by b^2 >> 4ac.
    """
    t = t_c + KELVIN
    thermal = BOLTZMANN_OVER_Q * t
    a = BOLTZMANN_OVER_Q
    b = -model.alpha_v * thermal
    c = (model.alpha_mu - 1) * e * model.n ** 2 * thermal ** 3
    discriminant = b * b - 4 * a * c
    if discriminant < 0:
        return None
    return model.vth(t) + (-b + math.sqrt(discriminant)) / (2 * a)


def weak_inversion_point(model, t_c=MID):
    """The closed form of d(I/T)/dT = 0 for equation (1) alone: V - V_TH(T) = alpha_v T - (alpha_mu - 1) n kT/q."""
    t = t_c + KELVIN
    return model.vth(t) + model.alpha_v * t - (model.alpha_mu - 1) * model.n * BOLTZMANN_OVER_Q * t


# FIGURES AT ONE BIAS
@dataclass(frozen=True)
class Figures:
    bias: float
    bow: float
    sensitivity: float
    t_a1_error: float


def bow(source, v):
    """I/T at mid range against the mean of its ends, as a fraction."""
    ends = (source.current(v, LOW) / (LOW + KELVIN) + source.current(v, HIGH) / (HIGH + KELVIN)) / 2
    return source.current(v, MID) / (MID + KELVIN) / ends - 1


def sensitivity(source, v, step=0.001):
    """Change of the 80/20 ratio of I/T per mV of bias, as a fraction."""
    return (ratio(source, v + step, HIGH, LOW) - ratio(source, v - step, HIGH, LOW)) / (2 * step * 1000)


def t_a1_error(source, v, t0_c=CAL_T0, t1_c=CAL_T1):
    """T_A1 from equation (5) less the true T1, in kelvin, with A proportional to I."""
    t0, t1 = t0_c + KELVIN, t1_c + KELVIN
    return t0 * source.current(v, t1_c) / source.current(v, t0_c) - t1


def figures(source, v):
    return Figures(v, bow(source, v), sensitivity(source, v), t_a1_error(source, v))


# CHOICE
def flattest(candidates):
    """The candidate whose worst |T_A1 error| over its corners is least; ties go to the lower sensitivity.

    candidates maps a name to a list of Figures, one a corner.
    """
    if not candidates:
        raise BiasError("no candidate to choose from")

    def score(item):
        name, rows = item
        if not rows:
            raise BiasError(f"candidate {name} has no figures")
        return (max(abs(r.t_a1_error) for r in rows), max(abs(r.sensitivity) for r in rows))

    return min(candidates.items(), key=score)[0]


# SOLUTIONS FOR EVERY STARVER
@dataclass(frozen=True)
class Solution:
    flavour: str
    length: float
    corner: str
    ngspice: float | None
    stationary: float | None = None
    printed_euler: float | None = None
    printed_charge: float | None = None
    fit: devices.Fit | None = None
    at_stationary: Figures | None = None
    at_printed: Figures | None = None
    failure: str | None = None


def _inside(source, v):
    return v is not None and source.voltages[0] + 0.002 <= v <= source.voltages[-1] - 0.002


def solve(flavour, length, corner, currents):
    """Both solutions of one starver at one corner, judged on its ngspice sweep.

    A starver whose I/T is never flat, or whose model cannot be fitted around its flat
    point, comes back with the reason in failure.
    """
    source = Sweep(currents)
    try:
        flat = chord_point(source)
    except BiasError as error:
        return Solution(flavour, length, corner, None, failure=str(error))
    try:
        fit = devices.fit(source.voltages, source.temps, currents)
        stationary = stationary_point(fit.model)
    except (devices.DeviceError, BiasError) as error:
        return Solution(flavour, length, corner, flat, failure=f"no fit: {error}")
    if not _inside(source, stationary):
        return Solution(flavour, length, corner, flat, fit=fit,
                        failure=f"the stationary point {stationary:.3f} V lies outside the sweep")
    euler = printed_equation_3(fit.model, e=EULER)
    charge = printed_equation_3(fit.model, e=ELECTRON_CHARGE)
    return Solution(flavour, length, corner, flat, stationary, euler, charge, fit,
                    figures(source, stationary), figures(source, charge) if _inside(source, charge) else None)


def solve_all(tables):
    """tables maps a flavour to its sweep table; returns {(flavour, length): {corner: Solution}}."""
    solutions = {}
    for flavour, table in tables.items():
        for (corner, length), currents in table.items():
            solutions.setdefault((flavour, length), {})[corner] = solve(flavour, length, corner, currents)
    return solutions


def choose(solutions, polarity):
    """The flattest starver of one polarity among those solved at every corner."""
    candidates = {key: [s.at_stationary for s in corners.values()]
                  for key, corners in solutions.items()
                  if devices.FLAVOURS[key[0]] == polarity and all(s.failure is None for s in corners.values())}
    if not candidates:
        raise BiasError(f"no {polarity}-channel starver is solved at every corner")
    return flattest(candidates)


def current_per_um(currents, v, t_c=MID):
    """Drain current of the W 1 um sweep at bias v and t_c, in amperes per um."""
    return Sweep(currents).current(v, t_c) / devices.WIDTH
