import copy
import dataclasses
import itertools
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from embers import auxiliary, calibrate, devices, ldo, ring_data, sizing
from embers.calibrate import CalibrationError
from embers.devices import CORNERS, KELVIN
from embers.starver_choice import FINGER_WIDTH, MIN_WIDTH

T0 = 25
CALIBRATIONS = {"60/80": (25, 60, 80), "40/80": (25, 40, 80)}
MAIN_CODES = ("counts", "period")

# Counts are kept as exact products f T_cal. T_CAL only scales the per-count figures.
T_CAL = 1e-3
VREG_SLOPE = 10e-6
VREG_CURVATURE = 0.1e-6
DAC_TENTH = 0.1
SEARCH_STEP = 8

# At the landed ring's 8000 steps a period, halving the step moved the matched ring by up to
# 4.2e-6, so its corner runs take 12000.
MATCHED_STEPS = 12000


class DieError(Exception):
    pass


# DIES
@dataclass
class Die:
    name: str
    main: ring_data.Table
    aux: ring_data.Table
    shift: dict | None = None
    supply: dict | None = None

    def m(self, temp):
        return self.main.mhz(temp) * 1e6 * T_CAL * self._vreg("main", temp, None)

    def a(self, step, temp, code):
        moved = code + (self.shift or {}).get(step, 0.0)
        return self.aux.mhz(temp, moved) * 1e6 * T_CAL * self._vreg("aux", temp, moved)

    def _vreg(self, ring, temp, code):
        """The factor VREG off nominal puts on a count, from the supply runs. VREG is either an offset,
        slope and curvature about T0, or a profile of ln(VREG / nominal) by temperature."""
        if not self.supply:
            return 1.0
        if "profile" in self.supply:
            if temp not in self.supply["profile"]:
                raise DieError(f"{self.name} has no VREG at {temp:g} C")
            drift = self.supply["profile"][temp]
        else:
            drift = (self.supply.get("offset", 0.0) + self.supply["slope"] * (temp - T0)
                     + self.supply["curvature"] * (temp - T0) ** 2)
        if drift == 0:
            return 1.0
        return math.exp(self.supply["gain"](ring, temp, code) * drift)


def dies(records):
    names = sorted({r.variant for r in records if r.ring == "aux"}, key=_order)
    return [Die(v, ring_data.Table(records, "main", v), ring_data.Table(records, "aux", v)) for v in names]


def _order(variant):
    return (ring_data.variants().index(variant) if variant in ring_data.variants() else 99, variant)


def dies_of(names, main_records, aux_records, what):
    """Dies with the main ring from one data set and the auxiliary ring from another."""
    present = {r.variant for r in aux_records} & {r.variant for r in main_records}
    missing = [name for name in names if name not in present]
    if missing:
        raise DieError(f"the {what} lack {', '.join(missing)}")
    return [Die(n, ring_data.Table(main_records, "main", n), ring_data.Table(aux_records, "aux", n))
            for n in names]


def trial_codes(die, temps):
    """Every DAC code that the auxiliary runs of a die cover at all calibration temperatures."""
    spans = [die.aux.codes(t) for t in temps]
    if any(len(s) < 2 for s in spans):
        raise DieError(f"{die.name} has too few auxiliary codes at {temps}")
    return list(range(max(s[0] for s in spans), min(s[-1] for s in spans) + 1))


# ERRORS AND WORST CASES
@dataclass(frozen=True)
class Outcome:
    die: str
    engine: str
    main_code: str
    calibration: str
    t_a1_error: float
    worst: float
    worst_at: float
    code: object
    failure: str | None = None
    guard: str | None = None


def reading_errors(result, die):
    return {t: result.temperature(die.m(t)) - t for t in ring_data.TEMPS}


def worst(errors):
    """The largest |error| and its temperature; equal magnitudes go to the lower temperature."""
    if not errors:
        raise DieError("no reading errors to judge")
    temp = max(sorted(errors), key=lambda t: abs(errors[t]))
    return errors[temp], temp


def worst_case(found):
    """The outcome of largest |error| among the dies an engine calibrated, and how many it could not."""
    calibrated = [o for o in found if o.failure is None]
    failed = len(found) - len(calibrated)
    if not calibrated:
        return None, failed
    return max(calibrated, key=lambda o: (abs(o.worst), o.die)), failed


# SUPPLY GAINS
def supply_gain(records, supply_records, step=ring_data.SUPPLY_STEP):
    """d ln f / d ln VREG for each supply run, from the runs at VREG (1 + step)."""
    nominal = {(r.ring, r.variant, r.temp, r.code): r.mhz for r in records}
    gains = {}
    for r in supply_records:
        key = (r.ring, r.variant, r.temp, r.code)
        if key not in nominal:
            raise DieError(f"no nominal run beside the supply run {key}")
        gains[key] = math.log(r.mhz / nominal[key]) / math.log(1 + step)
    return gains


def gain_function(gains, variant):
    def gain(ring, temp, code):
        if ring == "main":
            key = ("main", variant, temp, None)
            if key not in gains:
                raise DieError(f"no supply run of the main ring of {variant} at {temp:g} C")
            return gains[key]
        found = {c: g for (r, v, t, c), g in gains.items() if r == "aux" and v == variant and t == temp}
        if code in found:
            return found[code]
        codes = sorted(found)
        if len(codes) < 2 or not codes[0] <= code <= codes[-1]:
            raise DieError(f"no supply runs of {variant} around code {code} at {temp:g} C")
        return float(np.interp(code, codes, [found[c] for c in codes]))
    return gain


# PAIR SEARCH
def ratio_t_a1_error(die, pair, t1=60):
    """T_A1 - T1 in K of the two-code ratio at a pair of codes, the main code left out."""
    logs = [math.log(die.a(0, t, pair[1]) / die.a(0, t, pair[0])) for t in (T0, t1)]
    return (T0 + KELVIN) * logs[0] / logs[1] - (t1 + KELVIN)


def pair_search(dies, t1=CALIBRATIONS["60/80"][1]):
    """T_A1 - T1 of the plain ratio at each pair (code, code + PAIR_STEP) that every die's runs cover."""
    shared = set.intersection(*(set(trial_codes(die, (T0, t1))) for die in dies))
    starts = [c for c in range(0, ring_data.CODES, SEARCH_STEP) if c in shared and c + ring_data.PAIR_STEP in shared]
    return {c: {die.name: ratio_t_a1_error(die, (c, c + ring_data.PAIR_STEP), t1) for die in dies}
            for c in starts}


def searched_pair(corners):
    """The pair of least worst |T_A1 - T1| over the corners; ties go to the lower code."""
    found = pair_search(corners)
    if not found:
        raise DieError("no pair is covered by every corner's runs")
    start = min(found, key=lambda c: (max(abs(v) for v in found[c].values()), c))
    return start, start + ring_data.PAIR_STEP


# SLIPS
def variant_netlist(sizes, work, name, **starvers):
    variant = copy.deepcopy(sizes)
    for key, entry in starvers.items():
        variant["aux"][key] = {"nf": 1, **entry}
    return auxiliary.netlist(variant, Path(work) / "netlists" / name)


def slip_candidates(sizes):
    """The starver slips of the planted-fault groundwork: a PMOS starver at its shortest length, and a NMOS starver
    in one finger a tenth as wide but no narrower than the kit allows, or ten times as wide."""
    p, n = sizes["aux"]["starver_p"], sizes["aux"]["starver_n"]
    return {
        "drawn": {},
        "pmos_short": {"starver_p": {**p, "l": devices.SHORTEST[p["model"]]}},
        "nmos_tenth": {"starver_n": {**n, "w": max(MIN_WIDTH, round(n["w"] / 10, 2)), "nf": 1}},
        "nmos_tenfold": {"starver_n": {**n, "w": round(n["w"] * 10, 2),
                                       "nf": max(1, math.ceil(n["w"] * 10 / FINGER_WIDTH))}},
    }


# CALIBRATION TEMPERATURES OF THE RULE
T1S = (40, 45, 50, 60, 70)


T2 = 80


LOW_T2 = (50, 75)


CALIBRATION_TEMPS = (25, 40, 45, 50, 60, 70, 75, 80)


SETTINGS = tuple((t1, T2) for t1 in T1S) + (LOW_T2,)


def corner_of(variant):
    section, _ = ring_data.library(variant)
    return section.removesuffix("_mm")


def t0_codes(pair):
    """The codes counted at T0 besides the pair: below it, between its codes and far below it."""
    return calibrate.feature_codes(pair, calibrate.FEATURE_OFFSETS)


def die_features(die, pair):
    aux0 = {c: die.a(0, T0, c) for c in (*pair, *t0_codes(pair))}
    return calibrate.features(aux0, die.m(T0), pair)


# DRIFT OF A DIE
def bent(die, pair, temp):
    """T ln R at temp over T0 ln R0, less one: e x + g x^2 in the drift model, x = temp - T0."""
    def t_ln_r(t):
        return (t + KELVIN) * math.log(die.a(0, t, pair[1]) / die.a(0, t, pair[0]))
    return t_ln_r(temp) / t_ln_r(T0) - 1


def t_a1_error(die, rule, t1):
    """T_A1 - T1 of the corrected ratio in K, without the range check."""
    ratio = {t: math.log(die.a(0, t, rule.pair[1]) / die.a(0, t, rule.pair[0])) for t in (T0, t1)}
    slope, bend = dataclasses.replace(rule, margin=math.inf).terms(die_features(die, rule.pair))
    raw = (T0 + KELVIN) * ratio[T0] / ratio[t1]
    return calibrate.corrected(raw, T0 + KELVIN, slope, bend) - (t1 + KELVIN)


def at_80(error, t1):
    """An error of T_A1 as the reading's error at T2, through the main code's line."""
    return error * (T2 - T0) / (t1 - T0)


# FIT
FEATURES = ("pair", "below", "between", "far", "main")


MOST_FEATURES = 2


BENDS = ("constant", "features")


def fit(dies, pair, names, bend="constant", temps=CALIBRATION_TEMPS):
    """Least squares of e x + g x^2 on every die and temperature, e linear in the named features and g
    constant or linear in them too."""
    if bend not in BENDS:
        raise DieError(f"no bend {bend!r}")
    rows, targets, values = [], [], []
    for die in dies:
        found = die_features(die, pair)
        values.append([found[n] for n in names])
        for temp in temps[1:]:
            x = temp - T0
            line = [x] + [x * v for v in values[-1]]
            rows.append(line + ([x * x] + ([x * x * v for v in values[-1]] if bend == "features" else [])))
            targets.append(bent(die, pair, temp))
    size = len(rows[0]) if rows else 0
    if len(dies) <= len(names) + 1 or len(rows) <= size:
        raise DieError(f"{len(dies)} dies cannot fit {len(names)} features")
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)
    solution = [float(s) for s in solution]
    count = len(names) + 1
    columns = list(zip(*values)) if names else []
    return calibrate.Rule(tuple(pair), calibrate.feature_codes(pair, names), tuple(names), solution[0],
                          tuple(solution[1:count]), tuple(float(min(c)) for c in columns),
                          tuple(float(max(c)) for c in columns), bend_intercept=solution[count],
                          bend_weights=tuple(solution[count + 1:]))


def candidates():
    """Every feature set of at most MOST_FEATURES, with g constant or, where there are features, on them."""
    found = [((), "constant")]
    for size in range(1, MOST_FEATURES + 1):
        for names in itertools.combinations(FEATURES, size):
            found += [(names, bend) for bend in BENDS]
    return found


def by_corner(dies):
    found = {}
    for die in dies:
        found.setdefault(corner_of(die.name), []).append(die)
    return found


def leave_one_corner_out(dies, pair, names, bend="constant", t1s=T1S, temps=CALIBRATION_TEMPS):
    """For each corner, the reading errors at T2 of its dies through a rule fitted on the other
    corners' dies, by T1: {corner: {t1: [errors]}}."""
    groups = by_corner(dies)
    if len(groups) < 2:
        raise DieError("leaving a corner out needs dies at two corners or more")
    found = {}
    for corner, left in groups.items():
        rule = fit([d for d in dies if corner_of(d.name) != corner], pair, names, bend, temps)
        found[corner] = {t1: [at_80(t_a1_error(d, rule, t1), t1) for d in left] for t1 in t1s}
    return found


def worst_left_out(errors):
    """The largest |error| over the corners and T1s of a leave-one-corner-out result."""
    return max(abs(e) for by_t1 in errors.values() for values in by_t1.values() for e in values)


def select(dies, pair, temps=CALIBRATION_TEMPS, t1s=T1S):
    """Every candidate with its worst leave-one-corner-out error and its least PTAT line with that T1,
    the least worst error first. Ties go to fewer features, a constant bend, then the order of FEATURES."""
    found = []
    for names, bend in candidates():
        left_out = leave_one_corner_out(dies, pair, names, bend, t1s, temps)
        line = ptat_line(left_out, fitted_errors(dies, fit(dies, pair, names, bend, temps), t1s))
        least = min(line, key=lambda t1: (line[t1][0], t1))
        found.append((worst_left_out(left_out), len(names), BENDS.index(bend), [FEATURES.index(n) for n in names],
                      names, bend, (line[least][0], least)))
    found.sort()
    return [(names, bend, worst, least) for worst, _, _, _, names, bend, least in found]


# SEPARATIONS
LINE = 0.5


def ptat_line(errors, fitted):
    """By T1, the worst over the corners of |leave-one-corner-out mean| + 3 sigma of the fitted
    rule's errors, with that corner: {t1: (line, corner, residual, sigma)}."""
    found = {}
    for t1 in next(iter(errors.values())):
        rows = []
        for corner, by_t1 in errors.items():
            residual = float(np.mean(by_t1[t1]))
            sigma = float(np.std(fitted[corner][t1], ddof=1))
            rows.append((abs(residual) + 3 * sigma, corner, residual, sigma))
        found[t1] = max(rows)
    return found


def separations(line):
    """The least T1 - T0 whose PTAT line fits LINE, or that of the least line, with whether it fits;
    and the least T2 - T1 the settings judge."""
    fitting = [t1 for t1 in sorted(line) if line[t1][0] <= LINE]
    t1 = fitting[0] if fitting else min(line, key=lambda t: (line[t][0], t))
    least_t2 = min(t2 - t for t, t2 in SETTINGS)
    return float(t1 - T0), float(least_t2), bool(fitting)


def fitted_errors(dies, rule, t1s=T1S):
    """The rule's own reading errors at T2 on its training dies, by corner and T1."""
    return {c: {t1: [at_80(t_a1_error(d, rule, t1), t1) for d in group] for t1 in t1s}
            for c, group in by_corner(dies).items()}


def guards(dies, rule, t1, t2=T2):
    """The largest |T_A1 - T1| and |(T_M2 - T_A1) - (t2 - t1)| over the dies calibrated at t1 and t2,
    rounded up to a tenth of a kelvin."""
    engine = calibrate.ENGINES["corrected"]
    first = second = 0.0
    for die in dies:
        data = readings(die, rule, t1, t2)
        result = engine.calibrate(data, "period", min_t1=0.0, min_t2=0.0, rule=rule)
        t_m2 = calibrate.t_m2(result.m0, result.m1, calibrate.transform(data.main[2], "period"), result.t0,
                              result.t_a1)
        first = max(first, abs(result.t_a1 - (t1 + KELVIN)))
        second = max(second, abs(t_m2 - result.t_a1 - (t2 - t1)))
    return math.ceil(first * 10) / 10, math.ceil(second * 10) / 10


def lowest_t1(rule, t1s=T1S):
    """The least T1 of the study that the rule's separation accepts."""
    return min(t1 for t1 in t1s if t1 - T0 >= rule.min_t1)


def fit_rule(training, pair, temps=CALIBRATION_TEMPS, t1s=T1S, guard_t2=None):
    """The chosen rule with the engine's separations, the selection table, the leave-one-corner-out
    errors and the PTAT line by T1.

    The separations the study sets apply to the true temperatures. The engine sees only T_A1 and
    T_M2, so its own least separations sit below them by the largest error of those on the training
    draws, and it never refuses a training draw calibrated at the least T1 and T2.
    """
    table = select(training, pair, temps, t1s)
    names, bend, _, _ = table[0]
    rule = fit(training, pair, names, bend, temps)
    left_out = leave_one_corner_out(training, pair, names, bend, t1s, temps)
    line = ptat_line(left_out, fitted_errors(training, rule, t1s))
    min_t1, min_t2, _ = separations(line)
    t1 = int(T0 + min_t1)
    first, second = guards(training, rule, t1, guard_t2 or int(t1 + min_t2))
    rule = dataclasses.replace(rule, min_t1=round(min_t1 - first, 1), min_t2=round(min_t2 - second, 1))
    return rule, table, left_out, line


def worst_corner(line, t1):
    return line[t1][1]


# READINGS
def readings(die, rule, t1, t2, scale=None):
    """The corrected ratio's readings of a die: the interleaved pair at each step and one count at each
    of the rule's feature codes at T0. Under a rule with a target the codes are the die's found codes,
    its shift from the rule's labels, and step 0 also counts the code below the pair. scale, if given,
    multiplies each count in turn."""
    counts = iter(scale) if scale is not None else None

    def count(value):
        return value * next(counts) if counts else value

    low, high = rule.pair
    shift = round((die.shift or {}).get(0, 0)) if rule.target is not None else 0
    aux, sequence = {}, {}
    for step, temp in enumerate((T0, t1, t2)):
        a_low, a_high = die.a(step, temp, low), die.a(step, temp, high)
        aux[step] = {low + shift: [count(a_low), count(a_low)], high + shift: [count(a_high), count(a_high)]}
        sequence[step] = [low + shift, high + shift, high + shift, low + shift]
    searched = (low - 1,) if rule.target is not None else ()
    for code in (*rule.feature_codes, *searched):
        aux[0][code + shift] = [count(die.a(0, T0, code))]
        sequence[0].append(code + shift)
    main = tuple(count(die.m(t)) for t in (T0, t1, t2))
    return calibrate.Readings(T0 + KELVIN, main, aux, sequence)


@dataclass(frozen=True)
class Judged:
    die: str
    t1: int
    t2: int
    errors: dict | None
    t_a1_error: float
    failure: str | None = None
    refused: str | None = None

    @property
    def ptat(self):
        return at_80(self.t_a1_error, self.t1)


def judge(die, rule, t1, t2):
    """The die's reading error at every temperature of its main runs, calibrated at T0, t1 and t2 with
    the range check and without the separations, and whether the separations refuse it."""
    data = readings(die, rule, t1, t2)
    engine = calibrate.ENGINES["corrected"]
    try:
        result = engine.calibrate(data, "period", min_t1=0.0, min_t2=0.0, rule=rule)
    except CalibrationError as error:
        return Judged(die.name, t1, t2, None, math.nan, str(error))
    refused = None
    try:
        engine.calibrate(data, "period", rule=rule)
    except CalibrationError as error:
        refused = str(error)
    errors = {t: result.temperature(die.m(t)) - t for t in die.main.temps}
    return Judged(die.name, t1, t2, errors, result.t_a1 - (t1 + KELVIN), refused=refused)


# STATISTICS
@dataclass(frozen=True)
class Spread:
    count: int
    temp: float
    mean: float
    sigma: float
    worst: float
    worst_die: str
    worst_temp: float

    @property
    def low(self):
        return self.mean - 3 * self.sigma

    @property
    def high(self):
        return self.mean + 3 * self.sigma

    @property
    def envelope(self):
        return max(abs(self.low), abs(self.high))


def spread(judged):
    """Over the calibrated dies: at the temperature whose mean plus or minus 3 sigma reaches furthest,
    the mean and sigma; and the die and temperature of the largest |error|. Ties go to the lower
    temperature and then to the die named first."""
    calibrated = [j for j in judged if j.errors is not None]
    if len(calibrated) < 2:
        raise DieError(f"{len(calibrated)} calibrated dies give no spread")
    temps = sorted(calibrated[0].errors)
    rows = []
    for temp in temps:
        values = [j.errors[temp] for j in calibrated]
        mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
        rows.append((max(abs(mean - 3 * sigma), abs(mean + 3 * sigma)), -temp, mean, sigma))
    _, temp, mean, sigma = max(rows)
    worst = None
    for j in calibrated:
        for t in temps:
            if worst is None or abs(j.errors[t]) > abs(worst[0]):
                worst = (j.errors[t], j.die, t)
    return Spread(len(calibrated), -temp, mean, sigma, *worst)


def ptat_spread(judged):
    """Mean and sigma of the PTAT part, T_A1's error carried to T2, over the calibrated dies."""
    values = [j.ptat for j in judged if j.errors is not None]
    if len(values) < 2:
        raise DieError(f"{len(values)} calibrated dies give no spread")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def ptat_figure(left_out, judged, t1):
    """The PTAT line on the unseen draws: the worst over the corners of the leave-one-corner-out
    residual's size plus 3 sigma of the unseen draws' PTAT part, with its corner."""
    rows = []
    for corner in CORNERS:
        _, sigma = ptat_spread(judged[(corner, t1, T2)])
        rows.append((abs(float(np.mean(left_out[corner][t1]))) + 3 * sigma, corner))
    return max(rows)


# RULE TABLES
def rule_lines(rule, title="The rule"):
    rows = [("intercept", f"{rule.intercept:+.4e}", f"{rule.bend_intercept:+.4e}", "", "")]
    bends = rule.bend_weights or (None,) * len(rule.names)
    rows += [(n, f"{w:+.4e}", "" if b is None else f"{b:+.4e}", f"{lo:.5f}", f"{hi:.5f}")
             for n, w, b, lo, hi in zip(rule.names, rule.weights, bends, rule.low, rule.high)]
    return [f"## {title}", "",
            f"Pair {rule.pair[0]} and {rule.pair[1]}, feature codes "
            f"{', '.join(str(c) for c in rule.feature_codes) or 'none'} at T0, least separations "
            f"{rule.min_t1:g} K for T_A1 and {rule.min_t2:g} K for T_M2 as the engine reads them.", "",
            markdown(["term", "e, per K", "g, per K^2", "fitted from", "to"], rows)]


def line_lines(left_out, line, rule, t1s=T1S):
    rows = []
    for t1 in t1s:
        cells = [t1]
        for corner in CORNERS:
            values = left_out[corner][t1]
            cells.append(f"{np.mean(values):+.3f}")
        value, corner, residual, sigma = line[t1]
        cells += [f"{3 * sigma:.3f}", f"{value:.3f} ({corner})"]
        rows.append(cells)
    t1 = lowest_t1(rule, t1s)
    fits = line[t1][0] <= LINE
    return ["## Leaving a corner out", "",
            "The mean reading error at 80 C of each corner's training draws through a rule fitted on the other "
            "four corners, and the PTAT line: the worst over the corners of that mean's size plus 3 sigma of the "
            "chosen rule's own errors on the corner's draws.", "",
            markdown(["T1, C"] + list(CORNERS) + ["3 sigma at the line's corner, C", "PTAT line, C"], rows), "",
            f"The least T1 is {t1} C, a separation of {t1 - T0} K, where the line is {line[t1][0]:.3f} C"
            + (f", within {LINE:g} C." if fits else f", the least of any T1 and past {LINE:g} C.")]


# LDO MODELS
PASSIVES = ("nominal", "high", "low")

# An LDO draw whose VREG leaves this band at some temperature does not regulate there. Its file keeps
# the figure, so that whatever pairs the draw sees it.
BAND = (1.7, 1.9)


def model_lines(corner, passives, seed):
    """The kit's models at a MOS and bipolar corner with the passives at their own level, and the
    mismatch of one seed, or none for seed 0. The combined library has no section that pairs a MOS corner with
    passives off nominal, so the deck includes its parts."""
    if corner not in CORNERS or passives not in PASSIVES:
        raise DieError(f"no corner {corner!r} with {passives!r} passives")
    try:
        root = sizing.pdk_root() / ldo.KIT / "libs.tech" / "combined"
    except sizing.SizingError as error:
        raise DieError(str(error)) from None
    if not (root / "sky130.lib.spice").is_file():
        raise DieError(f"kit {ldo.KIT} has no combined models at {root}")
    level = {"nominal": "nom", "high": "high", "low": "low"}[passives]
    rescap = {"nominal": "typical", "high": "high", "low": "low"}[passives]
    lines = [f".param MC_MM_SWITCH={1 if seed else 0}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    parts = [f"continuous/parameters_fet_{corner}.spice", f"continuous/parameters_res_{level}.spice",
             f"continuous/parameters_cap_{level}.spice"]
    parts += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors",
                                                              "capacitors")]
    parts += [f"corners/{corner}.spice", f"corners/{corner}/specialized_cells.spice",
              f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    lines += [f".include {root / part}" for part in parts]
    if seed:
        lines.append(f".options seed={seed}")
    return lines


def off_band(volts):
    """The lowest temperature at which VREG leaves the band, or None where it holds at all."""
    return next((t for t in sorted(volts) if not BAND[0] < volts[t] < BAND[1]), None)


# TABLES
def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)
