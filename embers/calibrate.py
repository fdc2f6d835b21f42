import csv
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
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


# READINGS
# Each calibration reading is a count of one ring over T_cal. Step 0 is taken at the
# known T0, steps 1 and 2 at the unknown T1 and T2.
STEPS = (0, 1, 2)
RINGS = ("main", "aux")
COLUMNS = ["step", "ring", "code", "count", "temp_c"]

# Least separations the engine accepts between the calibration temperatures, as it
# estimates them. The calibration study sets the final figures.
MIN_T1_SEPARATION = 20.0
MIN_T2_SEPARATION = 10.0


@dataclass(frozen=True)
class Readings:
    t0: float
    main: tuple
    aux: dict
    sequence: dict

    def counts(self, step, code):
        try:
            return self.aux[step][code]
        except KeyError:
            raise CalibrationError(f"no auxiliary count at code {code} in step {step}") from None


def parse(lines, source="readings"):
    """Readings from CSV lines; fails on anything missing, garbled or out of order."""
    rows = list(csv.reader(line for line in lines if line.strip() and not line.startswith("#")))
    if not rows or [c.strip() for c in rows[0]] != COLUMNS:
        raise CalibrationError(f"{source} does not start with the columns {','.join(COLUMNS)}")
    main, aux, t0 = {}, {step: {} for step in STEPS}, None
    sequence = {step: [] for step in STEPS}
    last_step = 0
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise CalibrationError(f"{source} row {number} has {len(row)} fields, expected {len(COLUMNS)}")
        step_text, ring, code_text, count_text, temp_text = (field.strip() for field in row)
        try:
            step, count = int(step_text), float(count_text)
            code = int(code_text) if code_text else None
            temp = float(temp_text) if temp_text else None
        except ValueError:
            raise CalibrationError(f"{source} row {number} is not numeric where it must be") from None
        if step not in STEPS or ring not in RINGS:
            raise CalibrationError(f"{source} row {number} names step {step_text} of ring {ring!r}")
        if step < last_step:
            raise CalibrationError(f"{source} row {number} goes back to step {step}")
        last_step = step
        if not math.isfinite(count) or count <= 0:
            raise CalibrationError(f"{source} row {number} holds a count that is not positive")
        if temp is not None:
            if step != 0 or (t0 is not None and temp != t0):
                raise CalibrationError(f"{source} row {number} gives a temperature other than one T0 at step 0")
            t0 = temp
        if ring == "main":
            if code is not None or step in main:
                raise CalibrationError(f"{source} row {number} is a second or coded main count")
            main[step] = count
        else:
            if code is None:
                raise CalibrationError(f"{source} row {number} is an auxiliary count without a code")
            aux[step].setdefault(code, []).append(count)
            sequence[step].append(code)
    if t0 is None:
        raise CalibrationError(f"{source} gives no T0")
    if set(main) != set(STEPS):
        raise CalibrationError(f"{source} lacks the main count of step {sorted(set(STEPS) - set(main))}")
    if any(not aux[step] for step in STEPS):
        raise CalibrationError(f"{source} lacks auxiliary counts at some step")
    return Readings(t0 + KELVIN, tuple(main[s] for s in STEPS), aux, sequence)


def readings_text(readings):
    """Readings as the CSV that parse takes, each count in the order it was taken."""
    lines = [",".join(COLUMNS)]
    for step in STEPS:
        temp = f"{readings.t0 - KELVIN:.6g}" if step == 0 else ""
        lines.append(f"{step},main,,{readings.main[step]!r},{temp}")
        taken = {}
        for code in readings.sequence[step]:
            k = taken.get(code, 0)
            lines.append(f"{step},aux,{code},{readings.aux[step][code][k]!r},")
            taken[code] = k + 1
    return "\n".join(lines) + "\n"


def read_readings(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CalibrationError(f"cannot read {path}: {error.strerror}") from None
    return parse(text.splitlines(), str(path))


# MAIN CODE
def transform(counts, kind):
    """The main code handed to equations (6) and (7): the counts, or their reciprocal, proportional to period."""
    if kind == "counts":
        return counts
    if kind == "period":
        return 1.0 / counts
    raise CalibrationError(f"no main-code transform {kind!r}")


# CALIBRATION
@dataclass(frozen=True)
class Calibration:
    engine: str
    main_code: str
    t0: float
    t_a1: float
    m0: float
    m1: float
    trim: object
    residual: float

    def temperature(self, counts):
        """Equation (7) on a main count, in C."""
        return reading(transform(counts, self.main_code), self.m0, self.m1, self.t0, self.t_a1) - KELVIN


def _separations(t0, t_a1, t_m2=None, min_t1=MIN_T1_SEPARATION, min_t2=MIN_T2_SEPARATION):
    if t_a1 - t0 < min_t1:
        raise CalibrationError(f"T1 lies {t_a1 - t0:.2f} K above T0, closer than {min_t1:g} K")
    if t_m2 is not None and t_m2 - t_a1 < min_t2:
        raise CalibrationError(f"T2 lies {t_m2 - t_a1:.2f} K above T1, closer than {min_t2:g} K")


def _main(readings, main_code):
    m0, m1, m2 = (transform(m, main_code) for m in readings.main)
    if m1 == m0:
        raise CalibrationError("M1 equals M0, so T1 lies on T0")
    return m0, m1, m2


class PrintedCheck:
    """Section II.C as printed: at each code T_A1 from equation (5), T_M2 from equation (6), and the
    code where A2 / T_M2 comes closest to A0 / T0."""

    name = "printed"

    def residuals(self, readings, main_code="counts"):
        m0, m1, m2 = _main(readings, main_code)
        codes = sorted(readings.aux[0])
        for step in STEPS:
            if readings.sequence[step] != sorted(set(readings.sequence[step])):
                raise CalibrationError(f"step {step}: the codes under trial are out of order or repeated")
            if sorted(readings.aux[step]) != codes:
                raise CalibrationError("the codes under trial differ between the steps")
        result = {}
        for code in codes:
            a0, a1, a2 = (float(np.mean(readings.counts(s, code))) for s in STEPS)
            ta1 = t_a1(a0, a1, readings.t0)
            tm2 = t_m2(m0, m1, m2, readings.t0, ta1)
            result[code] = (a2 / tm2) / (a0 / readings.t0) - 1
        return result

    def calibrate(self, readings, main_code="counts", min_t1=MIN_T1_SEPARATION, min_t2=MIN_T2_SEPARATION):
        residuals = self.residuals(readings, main_code)
        code = best_code(residuals)
        m0, m1, m2 = _main(readings, main_code)
        a0, a1 = (float(np.mean(readings.counts(s, code))) for s in (0, 1))
        ta1 = t_a1(a0, a1, readings.t0)
        _separations(readings.t0, ta1, t_m2(m0, m1, m2, readings.t0, ta1), min_t1, min_t2)
        return Calibration(self.name, main_code, readings.t0, ta1, m0, m1, code, residuals[code])


def best_code(residuals):
    """The code of least |residual|; fails where the least lies at an end of the range without a change of sign."""
    if not residuals:
        raise CalibrationError("no code under trial")
    codes = sorted(residuals)
    code = min(codes, key=lambda c: abs(residuals[c]))
    signs = {residuals[c] > 0 for c in codes}
    if code in (codes[0], codes[-1]) and len(codes) > 1 and len(signs) == 1:
        raise CalibrationError(f"the search runs off the code range at code {code}")
    return code


class TwoCodeRatio:
    """T_A1 = T0 ln R0 / ln R1, with R the ratio of the counts at two codes taken in interleaved pairs."""

    name = "ratio"

    def ratios(self, readings):
        ratios, codes = [], None
        for step in STEPS:
            pair = readings.aux[step]
            if len(pair) != 2:
                raise CalibrationError(f"step {step} holds {len(pair)} codes where the ratio needs two")
            low, high = sorted(pair)
            if codes is not None and (low, high) != codes:
                raise CalibrationError("the pair of codes changes between the steps")
            codes = (low, high)
            order = readings.sequence[step]
            if len(order) != 4 or not order[0] == order[3] != order[1] == order[2]:
                raise CalibrationError(f"step {step}: the counts are out of order, not code 1, 2, 2, 1")
            ratio = float(np.mean(pair[high]) / np.mean(pair[low]))
            if ratio <= 1:
                raise CalibrationError(f"step {step}: the higher code counts no more than the lower one")
            ratios.append(ratio)
        return ratios, codes

    def calibrate(self, readings, main_code="counts", min_t1=MIN_T1_SEPARATION, min_t2=MIN_T2_SEPARATION):
        (r0, r1, r2), codes = self.ratios(readings)
        m0, m1, m2 = _main(readings, main_code)
        ta1 = readings.t0 * math.log(r0) / math.log(r1)
        ta2 = readings.t0 * math.log(r0) / math.log(r2)
        tm2 = t_m2(m0, m1, m2, readings.t0, ta1)
        _separations(readings.t0, ta1, tm2, min_t1, min_t2)
        return Calibration(self.name, main_code, readings.t0, ta1, m0, m1, codes, ta2 / tm2 - 1)


# SENSITIVITIES
def sensitivities(engine, readings, main_counts, temps_c, main_code="counts", step=1e-6, **options):
    """d(reading)/d(ln x) in kelvin for each calibration reading x that the calibration used, at each temperature.

    main_counts maps a temperature in C to the main count there. The auxiliary readings are
    named A<step>@<code>, for every code counted at that step.
    """
    base = engine.calibrate(readings, main_code, **options)
    names = [f"M{s}" for s in STEPS] + [f"A{s}@{c}" for s in STEPS for c in sorted(readings.aux[s])]
    result = {}
    for name in names:
        calibration = engine.calibrate(_moved(readings, name, 1 + step), main_code, **options)
        result[name] = [(calibration.temperature(main_counts(t)) - base.temperature(main_counts(t))) / step
                        for t in temps_c]
    return result


def _moved(readings, name, factor):
    if name[0] == "M":
        step = int(name[1:])
        main = tuple(m * factor if s == step else m for s, m in zip(STEPS, readings.main))
        return Readings(readings.t0, main, readings.aux, readings.sequence)
    step, code = (int(part) for part in name[1:].split("@"))
    aux = {s: {c: [x * factor for x in v] if (s, c) == (step, code) else v for c, v in codes.items()}
           for s, codes in readings.aux.items()}
    return Readings(readings.t0, readings.main, aux, readings.sequence)


# CORRECTION RULE
# Features are ratios of counts taken at T0, so that T_cal does not enter them. VREG still
# does, because the two rings follow it with different gains. The pair is (low, high), and
# the feature codes sit at these offsets from the lower code.
FEATURE_OFFSETS = {"below": -16, "between": 8, "far": -40}


def features(aux0, main0, pair):
    """The features of a die from its T0 readings that its codes allow: aux0 maps a code to its mean count."""
    low, high = pair
    for code in pair:
        if code not in aux0:
            raise CalibrationError(f"no auxiliary count at code {code} at T0")
    found = {"pair": math.log(aux0[high] / aux0[low]), "main": math.log(main0 / aux0[low])}
    for name, offset in FEATURE_OFFSETS.items():
        code = low + offset
        if code in aux0:
            found[name] = math.log((aux0[high] if name == "between" else aux0[low]) / aux0[code])
    return found


def feature_codes(pair, names):
    """The codes besides the pair that the named features need at T0."""
    return tuple(sorted(pair[0] + FEATURE_OFFSETS[n] for n in names if n in FEATURE_OFFSETS))


# A refit on another numpy release or BLAS kernel moves the rule's least-squares figures by
# parts in 10^15, so refitted figures are compared at this relative tolerance and never bit for bit.
REFIT_TOLERANCE = 1e-9


@dataclass(frozen=True)
class Rule:
    """Predicts from T0 features the slope e and the bend g of T ln R = c (1 + e (T - T0) + g (T - T0)^2).

    Without bend weights g is bend_intercept for every die. Attempt 1's rules have no bend, and
    their e is the drift between T0 and one T1. A rule may carry the least separations of the
    calibration temperatures that its study set.

    A rule with a target finds its codes at T0. The lower code is the lowest whose count reaches the
    target, and the pair and feature codes keep their offsets from pair[0], which is then only a label.
    """

    pair: tuple
    feature_codes: tuple
    names: tuple
    intercept: float
    weights: tuple
    low: tuple
    high: tuple
    margin: float = 0.1
    bend_intercept: float = 0.0
    bend_weights: tuple = ()
    min_t1: float | None = None
    min_t2: float | None = None
    target: float | None = None

    def drift(self, values):
        return self.terms(values)[0]

    def terms(self, values):
        """e and g of a die, refused where a feature lies outside the span the rule was fitted on."""
        picked = self._pick(values)
        for name, value, low, high in zip(self.names, picked, self.low, self.high):
            span = (high - low) * self.margin
            if not low - span <= value <= high + span:
                raise CalibrationError(f"feature {name} is {value:.5f}, outside the {low:.5f} to {high:.5f} "
                                       f"the rule was fitted on")
        slope = self.intercept + sum(w * x for w, x in zip(self.weights, picked))
        bend = self.bend_intercept + sum(w * x for w, x in zip(self.bend_weights, picked))
        return slope, bend

    def matches(self, other, rel=REFIT_TOLERANCE):
        """The same pair, features, margin and separations, and every fitted figure within rel of the other's."""
        if (self.pair, self.feature_codes, self.names, self.margin, self.min_t1, self.min_t2, self.target) != \
                (other.pair, other.feature_codes, other.names, other.margin, other.min_t1, other.min_t2,
                 other.target):
            return False
        mine = (self.intercept, *self.weights, *self.low, *self.high, self.bend_intercept, *self.bend_weights)
        theirs = (other.intercept, *other.weights, *other.low, *other.high, other.bend_intercept,
                  *other.bend_weights)
        return len(mine) == len(theirs) and all(math.isclose(a, b, rel_tol=rel, abs_tol=0.0)
                                                for a, b in zip(mine, theirs))

    def codes(self, low):
        """The pair and the feature codes when the lower code is low."""
        shift = low - self.pair[0]
        return tuple(c + shift for c in self.pair), tuple(c + shift for c in self.feature_codes)

    def _pick(self, values):
        try:
            return [values[name] for name in self.names]
        except KeyError as missing:
            raise CalibrationError(f"the rule needs feature {missing}") from None


def corrected(t_raw, t0, drift, bend=0.0):
    """The true T from the ratio's T0 ln R0 / ln R1 when T ln R = T0 ln R0 (1 + e x + g x^2), x = T - T0,
    with e the drift and g the bend. The root taken is the one that joins the linear solution as g
    goes to zero."""
    if bend == 0.0:
        return t_raw * (1 - drift * t0) / (1 - drift * t_raw)
    linear = 1 - drift * t_raw
    discriminant = linear ** 2 - 4 * t_raw * bend * (t_raw - t0)
    if discriminant < 0 or linear + math.sqrt(discriminant) == 0:
        raise CalibrationError("the drift model has no temperature for this ratio")
    return t0 + 2 * (t_raw - t0) / (linear + math.sqrt(discriminant))


def read_rule(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
        return Rule(tuple(data["pair"]), tuple(data["feature_codes"]), tuple(data["names"]),
                    float(data["intercept"]), tuple(float(w) for w in data["weights"]),
                    tuple(float(v) for v in data["low"]), tuple(float(v) for v in data["high"]),
                    float(data["margin"]), float(data.get("bend_intercept", 0.0)),
                    tuple(float(w) for w in data.get("bend_weights", ())),
                    _optional(data, "min_t1"), _optional(data, "min_t2"), _optional(data, "target"))
    except OSError as error:
        raise CalibrationError(f"cannot read {path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError):
        raise CalibrationError(f"{path} is not a correction rule") from None


def _optional(data, key):
    return float(data[key]) if key in data else None


def _list(values):
    return "[" + ", ".join(repr(v) for v in values) + "]"


def write_rule(path, rule, generator, predictions=None):
    lines = [f"# Generated by {generator}. Do not edit.",
             f"pair = [{rule.pair[0]}, {rule.pair[1]}]",
             f"feature_codes = {_list(rule.feature_codes)}",
             "names = [" + ", ".join(f'"{n}"' for n in rule.names) + "]",
             f"intercept = {rule.intercept!r}",
             f"weights = {_list(rule.weights)}",
             f"low = {_list(rule.low)}",
             f"high = {_list(rule.high)}",
             f"margin = {rule.margin!r}"]
    if rule.bend_intercept or rule.bend_weights:
        lines += [f"bend_intercept = {rule.bend_intercept!r}", f"bend_weights = {_list(rule.bend_weights)}"]
    lines += [f"{key} = {value!r}" for key, value in (("min_t1", rule.min_t1), ("min_t2", rule.min_t2),
                                                      ("target", rule.target)) if value is not None]
    if predictions:
        lines += ["", "[predictions]"] + [f"{name} = {value!r}" for name, value in predictions.items()]
    Path(path).write_text("\n".join(lines) + "\n")


class CorrectedRatio(TwoCodeRatio):
    """The two-code ratio with T_A1 and T_A2 corrected by a rule on the die's T0 readings. Step 0
    also holds a count at each of the rule's feature codes. Without separations of its own, the
    engine takes the rule's, or else its estimated ones."""

    name = "corrected"

    def calibrate(self, readings, main_code="counts", min_t1=None, min_t2=None, rule=None):
        if rule is None:
            raise CalibrationError("the corrected ratio needs a correction rule")
        min_t1 = _least(min_t1, rule.min_t1, MIN_T1_SEPARATION)
        min_t2 = _least(min_t2, rule.min_t2, MIN_T2_SEPARATION)
        pair = tuple(sorted(readings.aux[1]))
        expected, feature_codes = rule.codes(pair[0]) if rule.target is not None else (rule.pair, rule.feature_codes)
        if pair != tuple(expected):
            raise CalibrationError(f"the readings' pair {pair} is not the rule's {tuple(expected)}")
        extra = set(readings.aux[0]) - set(pair)
        needed = set(feature_codes) | ({pair[0] - 1} if rule.target is not None else set())
        if extra != needed:
            raise CalibrationError(f"step 0 holds codes {sorted(extra)} besides the pair, "
                                   f"where the rule needs {sorted(needed)}")
        aux0 = {c: float(np.mean(v)) for c, v in readings.aux[0].items()}
        if rule.target is not None:
            found_code(aux0, rule.target, pair[0])
        drift, bend = rule.terms(features(aux0, readings.main[0], pair))
        paired = Readings(readings.t0, readings.main, {**readings.aux, 0: {c: readings.aux[0][c] for c in pair}},
                          {**readings.sequence, 0: [c for c in readings.sequence[0] if c in pair]})
        (r0, r1, r2), codes = self.ratios(paired)
        m0, m1, m2 = _main(readings, main_code)
        ta1 = corrected(readings.t0 * math.log(r0) / math.log(r1), readings.t0, drift, bend)
        ta2 = corrected(readings.t0 * math.log(r0) / math.log(r2), readings.t0, drift, bend)
        tm2 = t_m2(m0, m1, m2, readings.t0, ta1)
        _separations(readings.t0, ta1, tm2, min_t1, min_t2)
        return Calibration(self.name, main_code, readings.t0, ta1, m0, m1, codes, ta2 / tm2 - 1)


def found_code(aux0, target, low):
    """Refuses a lower code whose T0 count misses the target, or whose neighbour below reaches it."""
    if not aux0[low] >= target > aux0[low - 1]:
        raise CalibrationError(f"code {low} is not the lowest to reach {target:g} counts at T0: code {low - 1} "
                               f"counts {aux0[low - 1]:.6g} and code {low} counts {aux0[low]:.6g}")


def _least(given, ruled, estimated):
    if given is not None:
        return given
    return ruled if ruled is not None else estimated


ENGINES = {engine.name: engine for engine in (PrintedCheck(), TwoCodeRatio(), CorrectedRatio())}
