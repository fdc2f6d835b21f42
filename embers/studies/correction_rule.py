import dataclasses
import itertools
import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from embers import calibrate, ring_data
from embers.calibrate import CalibrationError, KELVIN, Rule
from embers.studies import die_tables
from embers.studies.die_tables import markdown

T0, T1, T2 = die_tables.CALIBRATIONS["60/80"]
NAMES = ("pair", "below", "between", "main")
MOST_FEATURES = 3
TRAINING = ring_data.CORNERS + tuple(f"seed{s}" for s in ring_data.SEEDS)
NOISE = (1e-4, 1e-3, 1e-2)
DRAWS = 100
NOISE_SEED = 1


class RuleError(Exception):
    pass


def training_dies(records):
    return die_tables.dies_of(TRAINING, records, records, "calibration data")


def unseen_dies(records):
    return die_tables.dies_of(ring_data.unseen_variants(), records, records, "unseen data")


# FEATURES AND TARGETS
def die_features(die, pair):
    aux0 = {c: die.a(0, T0, c) for c in (*pair, *ring_data.feature_codes(pair))}
    return calibrate.features(aux0, die.m(T0), pair)


def drift(die, pair, t1=T1):
    """The drift of T ln R per kelvin between T0 and t1 that makes the corrected ratio exact at t1."""
    ln_r = {t: math.log(die.a(0, t, pair[1]) / die.a(0, t, pair[0])) * (t + KELVIN) for t in (T0, t1)}
    return (ln_r[t1] / ln_r[T0] - 1) / (t1 - T0)


def in_kelvin(drift_error, t1=T1):
    """A drift error as an error of T_A1 at t1, to first order."""
    return drift_error * (t1 + KELVIN) * (t1 - T0)


# FIT
def fit(rows, names, pair):
    """Least squares of drift on the named features. rows are (features, drift) pairs."""
    if len(rows) <= len(names) + 1:
        raise RuleError(f"{len(rows)} dies cannot fit {len(names)} features and an intercept")
    x = np.array([[1.0] + [f[n] for n in names] for f, _ in rows])
    y = np.array([d for _, d in rows])
    solution, *_ = np.linalg.lstsq(x, y, rcond=None)
    low = tuple(float(min(f[n] for f, _ in rows)) for n in names)
    high = tuple(float(max(f[n] for f, _ in rows)) for n in names)
    return Rule(tuple(pair), ring_data.feature_codes(pair), tuple(names), float(solution[0]),
                tuple(float(w) for w in solution[1:]), low, high)


def leave_one_out(rows, names, pair):
    """The drift error at each die of a rule fitted on all the others, without the range check."""
    errors = []
    for k, (values, target) in enumerate(rows):
        rule = fit(rows[:k] + rows[k + 1:], names, pair)
        predicted = rule.intercept + sum(w * values[n] for w, n in zip(rule.weights, rule.names))
        errors.append(predicted - target)
    return errors


def select(rows, pair):
    """Every subset of the features with its worst leave-one-out error in K, the chosen one first.
    Ties go to fewer features, then to the order of NAMES."""
    found = []
    for size in range(1, MOST_FEATURES + 1):
        for names in itertools.combinations(NAMES, size):
            worst = max(abs(in_kelvin(e)) for e in leave_one_out(rows, names, pair))
            found.append((worst, size, names))
    found.sort()
    return [(names, worst) for worst, _, names in found]


def training_rows(dies, pair):
    return [(die_features(die, pair), drift(die, pair)) for die in dies]


def fit_rule(dies, pair):
    """The rule on the subset of least worst leave-one-out error, that error in K, and the rule's
    drift at each training die."""
    rows = training_rows(dies, pair)
    names, worst = select(rows, pair)[0]
    rule = fit(rows, names, pair)
    return rule, worst, {die.name: rule.drift(values) for die, (values, _) in zip(dies, rows)}


# JUDGING
def readings(die, pair, scale=None):
    """The corrected ratio's readings of a die: the ratio's interleaved pairs and, at T0, one count at
    each feature code. scale, if given, multiplies each count in turn."""
    counts = iter(scale) if scale is not None else None

    def count(value):
        return value * next(counts) if counts else value

    temps = (T0, T1, T2)
    aux, sequence = {}, {}
    for step, temp in enumerate(temps):
        low, high = die.a(step, temp, pair[0]), die.a(step, temp, pair[1])
        aux[step] = {pair[0]: [count(low), count(low)], pair[1]: [count(high), count(high)]}
        sequence[step] = [pair[0], pair[1], pair[1], pair[0]]
    for code in ring_data.feature_codes(pair):
        aux[0][code] = [count(die.a(0, T0, code))]
        sequence[0].append(code)
    main = tuple(count(die.m(t)) for t in temps)
    return calibrate.Readings(T0 + KELVIN, main, aux, sequence)


COUNTS = 3 * 4 + len(ring_data.FEATURE_OFFSETS) + 3


def judge(die, rule, main_code="period", scale=None):
    """The worst reading error over the die's main-ring temperatures, with T_A1 - T1, or the failure."""
    try:
        result = calibrate.ENGINES["corrected"].calibrate(readings(die, rule.pair, scale), main_code,
                                                         min_t1=0.0, min_t2=0.0, rule=rule)
    except CalibrationError as error:
        return die_tables.Outcome(die.name, "corrected", main_code, "60/80", math.nan, math.nan, math.nan, None,
                                  str(error))
    value, temp = die_tables.worst(die_tables.reading_errors(result, die))
    return die_tables.Outcome(die.name, "corrected", main_code, "60/80", result.t_a1 - (T1 + KELVIN), value, temp,
                              result.trim)


def noise_growth(dies, rule, levels=NOISE, draws=DRAWS, seed=NOISE_SEED):
    """For each relative error on every calibration count, the largest |worst error| over dies and
    draws, and how many draws the engine refused."""
    generator = np.random.default_rng(seed)
    result = {}
    for level in levels:
        largest, refused = 0.0, 0
        for die in dies:
            for _ in range(draws):
                outcome = judge(die, rule, scale=1 + level * generator.standard_normal(COUNTS))
                if outcome.failure:
                    refused += 1
                else:
                    largest = max(largest, abs(outcome.worst))
        result[level] = (largest, refused)
    return result


LEVELS_MHZ = (5.0, 7.0, 10.0)
CURRENT_RATIOS = (2, 4)


def code_at(die, temp, mhz):
    """The code at which the auxiliary ring runs at mhz, or None where its runs do not reach it."""
    codes = die.aux.codes(temp)

    def gap(code):
        return math.log(die.aux.mhz(temp, code) / mhz)

    if gap(codes[0]) > 0 or gap(codes[-1]) < 0:
        return None
    return brentq(gap, codes[0], codes[-1], xtol=1e-9)


def constant_current(die, mhz, ratio, t1=T1):
    """T_A1 - T1 when the codes at f and ratio f are found again at each temperature and their
    difference taken as proportional to T, or None where the runs do not reach both."""
    spans = []
    for temp in (T0, t1):
        low, high = code_at(die, temp, mhz), code_at(die, temp, ratio * mhz)
        if low is None or high is None:
            return None
        spans.append(high - low)
    return (T0 + KELVIN) * spans[1] / spans[0] - (t1 + KELVIN)


def main_only(die, main_code="period"):
    """The worst reading error over the die's temperatures with T_A1 exact, the main code's own share."""
    codes = {t: calibrate.transform(die.m(t), main_code) for t in ring_data.TEMPS}
    errors = {t: T0 + (codes[t] - codes[T0]) / (codes[T1] - codes[T0]) * (T1 - T0) - t for t in ring_data.TEMPS}
    return die_tables.worst(errors)


# STARVER SPLIT
def corner_leave_one_out(corners, pair):
    """The single feature of least worst leave-one-out error over the corners alone, with that error in K."""
    rows = training_rows(corners, pair)
    found = [(max(abs(in_kelvin(e)) for e in leave_one_out(rows, (name,), pair)), name) for name in NAMES]
    worst, name = min(found)
    return name, worst


def line_figures(corners):
    """The searched pair of a starver line, its plain ratio's worst |T_A1 - T1| over the corners, and
    the corners-only leave-one-out figure of a one-feature rule there."""
    pair = die_tables.searched_pair(corners)
    plain = max(abs(v) for v in die_tables.pair_search(corners)[pair[0]].values())
    return pair, plain, corner_leave_one_out(corners, pair)


# BOUNDS
BOUND_TEMP = 80
VREG_OFFSET = 1e-3
ALLOWANCE = {"counts": 0.15, "bias": 0.2, "vreg": 0.2, "noise": 0.2}


def reading_at(die, rule, temp=BOUND_TEMP, factor=1.0):
    """The reading at temp, with the main count there multiplied by factor after the calibration."""
    result = calibrate.ENGINES["corrected"].calibrate(readings(die, rule.pair), "period", min_t1=0.0, min_t2=0.0,
                                                      rule=rule)
    return result.temperature(die.m(temp) * factor)


def bounds(die, rule, nominal):
    """At BOUND_TEMP: the count line per count of T_CAL and the T_cal it allows, the reading's rms
    gain for one relative error on every count, and its change per mV of bias at each step. The
    bias terms take the slope of ln f in code from the nominal table, because the die's own runs
    stop at the pair."""
    data = readings(die, rule.pair)
    index = ring_data.TEMPS.index(BOUND_TEMP)
    sens = calibrate.sensitivities(calibrate.ENGINES["corrected"], data, die.m, ring_data.TEMPS, "period",
                                   min_t1=0.0, min_t2=0.0, rule=rule)
    per_count = 0.0
    for name, values in sens.items():
        if name[0] == "M":
            counts = data.main[int(name[1])]
        else:
            step, code = (int(part) for part in name[1:].split("@"))
            counts = float(np.mean(data.aux[step][code]))
        per_count += abs(values[index]) / counts
    figures = {"per count": per_count, "T_cal": per_count * die_tables.T_CAL / ALLOWANCE["counts"],
               "rms": math.sqrt(sum(values[index] ** 2 for values in sens.values()))}
    for step, temp in enumerate((T0, T1, T2)):
        total = 0.0
        for code in data.aux[step]:
            slope = (math.log(nominal.mhz(temp, code + die_tables.DAC_TENTH))
                     - math.log(nominal.mhz(temp, code - die_tables.DAC_TENTH))) / (2 * die_tables.DAC_TENTH)
            total += sens[f"A{step}@{code}"][index] * slope
        figures[f"bias {step}"] = total / (ring_data.CODE_STEP * 1e3)
    return figures


def vreg_bounds(die, rule, gains):
    """At BOUND_TEMP: the reading's change per ppm of VREG off nominal throughout, per ppm of VREG
    moved after the calibration, per ppm/K of VREG slope and per ppm/K^2 of curvature."""
    figures = {}
    base = reading_at(die, rule)
    for name, offset, slope, curvature in (("VREG offset", VREG_OFFSET, 0.0, 0.0),
                                           ("VREG slope", 0.0, die_tables.VREG_SLOPE, 0.0),
                                           ("VREG curvature", 0.0, 0.0, die_tables.VREG_CURVATURE)):
        die.supply = {"offset": offset, "slope": slope, "curvature": curvature,
                      "gain": die_tables.gain_function(gains, die.name)}
        try:
            moved = reading_at(die, rule)
        finally:
            die.supply = None
        figures[name] = (moved - base) / ((offset or slope or curvature) * 1e6)
    gain = die_tables.gain_function(gains, die.name)("main", BOUND_TEMP, None)
    moved = reading_at(die, rule, factor=math.exp(gain * VREG_OFFSET))
    figures["VREG step"] = (moved - base) / (VREG_OFFSET * 1e6)
    return figures


# ATTEMPTS
def attempts(folder):
    """The design pair and the searched pair, each with its training and unseen dies."""
    folder = Path(folder)
    records = ring_data.read_records(folder / "rings.csv")
    unseen = ring_data.read_records(folder / "unseen.csv")
    searched = ring_data.read_records(folder / "searched.csv")
    design = ring_data.read_codes(folder / "codes.toml")["design"]
    train = training_dies(records)
    pair = die_tables.searched_pair(train[:len(ring_data.CORNERS)])
    if not all(code in {r.code for r in searched} for code in pair):
        raise RuleError(f"the searched runs do not hold the searched pair {pair}")
    return {
        "design pair": ((design, design + ring_data.PAIR_STEP), train, unseen_dies(unseen)),
        "searched pair": (pair, die_tables.dies_of(TRAINING, records, searched, "searched runs"),
                          die_tables.dies_of(ring_data.unseen_variants(), unseen, searched, "searched runs")),
    }


def choose(found):
    """The attempt whose rule has the least worst leave-one-out error on its training dies."""
    fitted = {name: fit_rule(train, pair) for name, (pair, train, _) in found.items()}
    name = min(fitted, key=lambda n: (fitted[n][1], n))
    return name, fitted


# REPORT
def bound_lines(folder, corners, rule):
    records = ring_data.read_records(Path(folder) / "rings.csv")
    rows = []
    for die in corners:
        figures = bounds(die, rule, ring_data.Table(records, "aux", die.name))
        rows.append((die.name, f"{figures['per count'] * 1e3:.3g}", f"{figures['T_cal'] * 1e3:.3g}",
                     f"{figures['rms']:.0f}", f"{ALLOWANCE['noise'] / 3 / figures['rms']:.2g}",
                     *(f"{figures[f'bias {step}']:+.3f}" for step in range(2)),
                     f"{ALLOWANCE['bias'] / max(abs(figures['bias 0']), abs(figures['bias 1'])):.3g}"))
    out = ["", f"### Sensitivities and bounds, reading at {BOUND_TEMP} C", "",
           markdown(["die", "one count in every reading, mK", f"T_cal for {ALLOWANCE['counts']:g} C, ms",
                     "rms gain, C per unit", f"rms count error for {ALLOWANCE['noise']:g} C at 3 sigma",
                     "bias of step 0, C/mV", "bias of step 1, C/mV",
                     f"bias between steps for {ALLOWANCE['bias']:g} C, mV"], rows)]
    tt = corners[0]
    gains = die_tables.supply_gain(records, ring_data.read_records(Path(folder) / "supply.csv"))
    figures = vreg_bounds(tt, rule, gains)
    rows = []
    for name, unit in (("VREG offset", "ppm"), ("VREG step", "ppm"), ("VREG slope", "ppm/K"),
                       ("VREG curvature", "ppm/K^2")):
        value = figures[name]
        rows.append((name, f"{value:+.3e} C per {unit}", f"{ALLOWANCE['vreg'] / abs(value):.3g} {unit} for "
                                                         f"{ALLOWANCE['vreg']:g} C"))
    out += ["", f"VREG at {tt.name}, where the supply runs reach the pair's codes.", "",
            markdown(["input", "moves the reading by", "bound"], rows)]
    return out


def starver_lines(folder, corners):
    records = ring_data.read_records(Path(folder) / "rings.csv")
    lines = {"both": corners}
    for line in ring_data.SPLIT_LINES:
        split = ring_data.read_records(Path(folder) / f"starver_{line}.csv")
        lines[line] = die_tables.dies_of(ring_data.CORNERS, records, split, f"{line} starver runs")
    rows = []
    for line, dies in lines.items():
        pair, plain, (name, worst) = line_figures(dies)
        rows.append((line, f"{pair[0]} and {pair[1]}", f"{plain:.2f}", name, f"{worst:.2f}"))
    return ["", "## Starvers on the DAC line, the five corners", "",
            markdown(["starvers on the line", "searched pair", "plain ratio, worst K", "best single feature",
                      "its worst leave-one-out over the corners, K"], rows)]


SLIPS = ("pmos_short", "nmos_tenth", "nmos_tenfold")


def slip_lines(folder, rule, tt):
    """The corrected ratio on the slipped rings of the planted starver fault, at tt."""
    rows = []
    for name in SLIPS:
        data = ring_data.read_records(Path(folder) / f"slipped_{name}.csv")
        die = die_tables.Die(f"tt, {name}", tt.main, ring_data.Table(data, "aux", "tt"))
        guarded, free = judge(die, rule), judge(die, dataclasses.replace(rule, margin=math.inf))
        rows.append((name, guarded.failure or "calibrates", free.failure or f"{free.t_a1_error:+.2f}",
                     "" if free.failure else f"{free.worst:+.2f} at {free.worst_at:g} C"))
    return ["", "## Starver slips through the chosen rule, tt", "",
            markdown(["slip", "the engine", "T_A1 - T1 without the range check, K",
                      "worst error without it, C"], rows)]


def report(folder, rule):
    found = attempts(folder)
    chosen, fitted = choose(found)
    if not fitted[chosen][0].matches(rule):
        raise RuleError("the committed rule is not the one the training dies give, run embers fit-rule")
    corners = found["design pair"][1][:len(ring_data.CORNERS)]
    out = ["## Plain ratio by pair on the sized ring, T_A1 - T1 in K", ""]
    out.append(markdown(["pair"] + [d.name for d in corners] + ["worst"], [
        (f"{c} and {c + ring_data.PAIR_STEP}", *(f"{errors[d.name]:+.2f}" for d in corners),
         f"{max(abs(v) for v in errors.values()):.2f}") for c, errors in die_tables.pair_search(corners).items()]))
    out += ["", "## Constant-current pair on the sized ring, T_A1 - T1 in K", ""]
    rows = []
    for ratio in CURRENT_RATIOS:
        for mhz in LEVELS_MHZ:
            values = [constant_current(d, mhz, ratio) for d in corners]
            rows.append((f"{mhz:g} and {ratio * mhz:g} MHz", *("out of range" if v is None else f"{v:+.2f}"
                                                               for v in values)))
    out.append(markdown(["frequencies"] + [d.name for d in corners], rows))
    out += starver_lines(folder, corners)
    everyone = found["design pair"][1] + found["design pair"][2]
    out += ["", "## The main code alone, T_A1 exact", ""]
    rows = []
    for main_code in die_tables.MAIN_CODES:
        worst = max(((main_only(d, main_code), d.name) for d in everyone), key=lambda x: (abs(x[0][0]), x[1]))
        rows.append((main_code, f"{worst[0][0]:+.3f} C at {worst[0][1]:g} C on {worst[1]}"))
    out.append(markdown(["main code", "worst error over the training and unseen dies"], rows))
    for name, (pair, train, unseen) in found.items():
        attempt, worst, _ = fitted[name]
        out += ["", f"## Corrected ratio at the {name}, codes {pair[0]} and {pair[1]}"
                    + (", the chosen rule" if name == chosen else ""), "",
                f"T0/T1/T2 {T0}/{T1}/{T2} C, main code as period, feature codes "
                f"{attempt.feature_codes[0]} and {attempt.feature_codes[1]} at T0.", "",
                "### Feature subsets by worst leave-one-out error on the training dies", ""]
        out.append(markdown(["features", "worst T_A1 error, K"],
                            [(", ".join(n), f"{w:.2f}") for n, w in select(training_rows(train, pair), pair)]))
        out += ["", "### The rule", "", markdown(
            ["feature", "weight, per K", "fitted from", "to"],
            [("intercept", f"{attempt.intercept:+.4e}", "", "")]
            + [(n, f"{w:+.4e}", f"{lo:.5f}", f"{hi:.5f}")
               for n, w, lo, hi in zip(attempt.names, attempt.weights, attempt.low, attempt.high)])]
        for title, dies in (("training", train), ("unseen", unseen)):
            judged = [judge(die, attempt) for die in dies]
            out += ["", f"### Whole calibration on the {title} dies", ""]
            out.append(markdown(["die", "T_A1 - T1, K", "worst error, C", "at, C"], [
                (o.die, "fails" if o.failure else f"{o.t_a1_error:+.3f}",
                 o.failure or f"{o.worst:+.3f}", "" if o.failure else f"{o.worst_at:g}") for o in judged]))
            case, failed = die_tables.worst_case(judged)
            if case is not None:
                out += ["", f"Worst case {case.worst:+.3f} C at {case.worst_at:g} C on {case.die}, "
                            f"{failed} dies failed."]
        if name == chosen:
            out += bound_lines(folder, train[:len(ring_data.CORNERS)], attempt)
            out += slip_lines(folder, attempt, train[0])
        growth = noise_growth(unseen, attempt)
        out += ["", f"### Reading error on every calibration count, unseen dies, {DRAWS} draws a die", ""]
        out.append(markdown(["relative error of each count", "largest worst error, C", "draws refused"],
                            [(f"{level:g}", f"{value:.3f}", refused)
                             for level, (value, refused) in growth.items()]))
    return "\n".join(out) + "\n"
