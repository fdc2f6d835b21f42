import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from embers import aux_search, calibrate, ring_data
from embers.devices import CORNERS
from embers.ring_data import Point
from embers.studies import die_tables
from embers.studies.die_tables import (CALIBRATION_TEMPS, DAC_TENTH, FEATURES, MOST_FEATURES, SETTINGS, T0, T1S,
                                        T2, by_corner, corner_of, die_features, fit, fit_rule, fitted_errors, judge,
                                        lowest_t1, markdown, ptat_figure, ptat_spread, readings, spread, t0_codes,
                                        worst_corner)

# DRAWS
# Each corner has seeds of its own, so that no draw repeats at another corner. Seeds 1 to 12 are
# attempt 1's and 101 to 124 chose the matched ring.
TRAINING_SEEDS = {corner: tuple(range(201 + 10 * k, 209 + 10 * k)) for k, corner in enumerate(CORNERS)}
UNSEEN_SEEDS = {corner: tuple(range(301 + 20 * k, 321 + 20 * k)) for k, corner in enumerate(CORNERS)}
FEW_UNSEEN = 8


class DrawError(Exception):
    pass


def training_variants():
    return [v for corner in CORNERS for v in aux_search.variants(corner, TRAINING_SEEDS[corner])]


def unseen_variants(worst=None):
    """Twenty draws at tt and at the worst corner, FEW_UNSEEN at each other corner."""
    found = []
    for corner in CORNERS:
        seeds = UNSEEN_SEEDS[corner]
        found += aux_search.variants(corner, seeds if corner in ("tt", worst) else seeds[:FEW_UNSEEN])
    return found


def die_points(variant, pair, biases):
    aux = [Point("aux", variant, t, c, *ring_data.code_biases(c, *biases)) for t in CALIBRATION_TEMPS for c in pair]
    aux += [Point("aux", variant, T0, c, *ring_data.code_biases(c, *biases)) for c in t0_codes(pair)]
    main = [Point("main", variant, t, None, *biases) for t in ring_data.TEMPS]
    return {"aux": aux, "main": main}


def die_runs(netlists, biases, period, variants, pair, folder, threads=None, vreg=ring_data.VREG):
    """Every die's auxiliary runs at the pair over the calibration temperatures and at the T0 codes,
    and its main ring at every temperature, one session a die and ring. netlists maps a ring to
    {variant: netlist}, and period gives a point's period at nominal VREG."""
    points = {ring: [] for ring in ring_data.RINGS}
    for variant in variants:
        for ring, found in die_points(variant, pair, biases).items():
            points[ring] += found
    scale = vreg / ring_data.VREG
    records = []
    for ring, chosen in points.items():
        chosen = [Point(p.ring, p.variant, p.temp, p.code, round(p.vbp * scale, 6), round(p.vbn * scale, 6))
                  for p in chosen]
        periods = {p: period(p) for p in chosen}
        steps = die_tables.MATCHED_STEPS if ring == "aux" else None
        measured = ring_data.run_points(ring, netlists[ring], chosen, periods, Path(folder) / ring, threads,
                                        vreg=vreg, steps=steps, by_variant=True)
        records += ring_data.measured_records(measured)
    return records


def halved_runs(netlists, biases, period, variant, pair, folder, threads=None, temp=50):
    """The pair and the main ring of one die at temp, at half the time step."""
    points = {"aux": [Point("aux", variant, temp, c, *ring_data.code_biases(c, *biases)) for c in pair],
              "main": [Point("main", variant, temp, None, *biases)]}
    records = []
    for ring, chosen in points.items():
        steps = die_tables.MATCHED_STEPS if ring == "aux" else None
        measured = ring_data.run_points(ring, netlists[ring], chosen, {p: period(p) for p in chosen},
                                        Path(folder) / ring, threads, halve=True, steps=steps)
        records += ring_data.measured_records(measured)
    return records


def nominal_records(calibration_folder, matching_folder):
    """The corner runs that give every run its period: the main ring from attempt 1's data set, whose
    main ring is unchanged, and the matched auxiliary ring from its corner runs."""
    main = [r for r in ring_data.read_records(Path(calibration_folder) / "rings.csv") if r.ring == "main"]
    return main + ring_data.read_records(Path(matching_folder) / "matched_corners.csv")


def read_draws(path, variants=None):
    """Records of a draws file, failing where a named die lacks a run."""
    records = ring_data.read_records(path)
    if variants is not None:
        present = {r.variant for r in records}
        missing = [v for v in variants if v not in present]
        if missing:
            raise DrawError(f"{path} lacks {len(missing)} dies, the first {missing[0]}")
    return records


# DIES
def dies_of(records, names):
    return die_tables.dies_of(names, records, records, "draws")


def nominal_dies(records):
    return dies_of(records, list(CORNERS))


# PROCESS AGAINST MISMATCH
def spread_within(values_by_corner):
    """The pooled standard deviation within the corners."""
    squares, freedom = 0.0, 0
    for values in values_by_corner.values():
        if len(values) < 2:
            raise DrawError("a corner needs two draws for a spread")
        mean = sum(values) / len(values)
        squares += sum((v - mean) ** 2 for v in values)
        freedom += len(values) - 1
    return math.sqrt(squares / freedom)


def process_to_mismatch(nominal, draws, pair):
    """Each feature's span over the nominal corners over its pooled spread within the corners' draws."""
    corners = {d.name: die_features(d, pair) for d in nominal}
    groups = {c: [die_features(d, pair) for d in group] for c, group in by_corner(draws).items()}
    found = {}
    for name in FEATURES:
        span = max(f[name] for f in corners.values()) - min(f[name] for f in corners.values())
        sigma = spread_within({c: [f[name] for f in group] for c, group in groups.items()})
        found[name] = (span, sigma, span / sigma)
    return found


# BOUNDS
# Each bound takes a share of its line of the error budget, in C at T2. The line for bias noise,
# VIN movement and temperature drift during a reading is split evenly between its five items.
SHARES = {"counts": 0.15, "noise": 0.04, "hold": 0.04, "dac step": 0.04, "vreg band": 0.04,
          "temperature band": 0.04, "vreg slope": 0.1, "vreg curvature": 0.1, "vreg step": 0.2}
VREG_MOVE = 1e-3
MARGIN_BITS = 1


def step_temps(t1):
    return {0: T0, 1: t1, 2: T2}


def count_sensitivities(die, rule, t1):
    """d(reading at T2)/d(ln count) in K for each calibration count, with the readings."""
    data = readings(die, rule, t1, T2)
    found = calibrate.sensitivities(calibrate.ENGINES["corrected"], data, die.m, [T2], "period",
                                    min_t1=0.0, min_t2=0.0, rule=rule)
    return data, {name: values[0] for name, values in found.items()}


def count_of(name):
    """The step and code of a count named M<step> or A<step>@<code>; the main ring's code is None."""
    if name[0] == "M":
        return int(name[1:]), None
    step, code = name[1:].split("@")
    return int(step), int(code)


def code_slope(die, temp, code, pair):
    """d ln f / d code of the auxiliary ring. Where the runs at temp hold only the pair, the pair's mean
    slope is scaled by the local slope's share of it at the temperatures with a full grid, taken
    linearly in temperature and held beyond them."""
    table = die.aux

    def local(t):
        return (math.log(table.mhz(t, code + DAC_TENTH)) - math.log(table.mhz(t, code - DAC_TENTH))) / (2 * DAC_TENTH)

    def mean(t):
        return (math.log(table.mhz(t, pair[1])) - math.log(table.mhz(t, pair[0]))) / (pair[1] - pair[0])

    if len(table.codes(temp)) > len(pair):
        return local(temp)
    grid = [t for t in table.temps if len(table.codes(t)) > len(pair)]
    if not grid:
        raise DrawError(f"{die.name} has no grid of codes to take a slope from")
    return mean(temp) * float(np.interp(temp, grid, [local(t) / mean(t) for t in grid]))


def temperature_slope(table, temp, code):
    """d ln f / dT from the nearest runs of the same code on each side of temp, or on one side."""
    temps = [t for t in table.temps if (t, code) in table.points]
    below = [t for t in temps if t < temp]
    above = [t for t in temps if t > temp]
    low = below[-1] if below else temp
    high = above[0] if above else temp
    if low == high:
        raise DrawError(f"{table.variant} has no second run of code {code} beside {temp:g} C")
    return (math.log(table.mhz(high, code)) - math.log(table.mhz(low, code))) / (high - low)


def reading_at(die, rule, t1, factor=1.0):
    result = calibrate.ENGINES["corrected"].calibrate(readings(die, rule, t1, T2), "period", min_t1=0.0,
                                                      min_t2=0.0, rule=rule)
    return result.temperature(die.m(T2) * factor)


def vreg_figures(die, rule, t1, gain):
    """The reading's change at T2 per ppm of VREG off nominal throughout, per ppm/K of slope, per
    ppm/K^2 of curvature, and per ppm of VREG moved after the calibration."""
    figures = {}
    base = reading_at(die, rule, t1)
    for name, offset, slope, curvature in (("vreg offset", VREG_MOVE, 0.0, 0.0),
                                           ("vreg slope", 0.0, die_tables.VREG_SLOPE, 0.0),
                                           ("vreg curvature", 0.0, 0.0, die_tables.VREG_CURVATURE)):
        die.supply = {"offset": offset, "slope": slope, "curvature": curvature, "gain": gain}
        try:
            moved = reading_at(die, rule, t1)
        finally:
            die.supply = None
        figures[name] = (moved - base) / ((offset or slope or curvature) * 1e6)
    moved = reading_at(die, rule, t1, factor=math.exp(gain("main", T2, None) * VREG_MOVE))
    figures["vreg step"] = (moved - base) / (VREG_MOVE * 1e6)
    return figures


# A step counts the pair as low, high, high, low and then the main ring, one window each. A
# linear drift then leaves the pair's ratio alone to first order, and the main count sits half
# the step's drift away from the pair's centre.
MAIN_OFFSET = 0.5


def bounds(die, rule, t1, gain):
    """The sensitivities of a die's reading at T2 and the bound each gives at its share. A band lets
    each count of a step lie anywhere within it, a ramp drifts linearly over the step."""
    data, sens = count_sensitivities(die, rule, t1)
    temps = step_temps(t1)
    per_count = rms = vreg_band = temperature_band = dac_step = vreg_ramp = temperature_ramp = 0.0
    bias = {s: 0.0 for s in temps}
    for name, value in sens.items():
        step, code = count_of(name)
        count = data.main[step] if code is None else float(np.mean(data.aux[step][code]))
        table = die.main if code is None else die.aux
        per_count += abs(value) / count
        rms += value ** 2
        supply = abs(value * gain("main" if code is None else "aux", temps[step], code))
        heat = abs(value * temperature_slope(table, temps[step], code))
        vreg_band += supply
        temperature_band += heat
        if code is None:
            vreg_ramp += supply * MAIN_OFFSET
            temperature_ramp += heat * MAIN_OFFSET
        else:
            slope = code_slope(die, temps[step], code, rule.pair)
            bias[step] += value * slope / (ring_data.CODE_STEP * 1e3)
            dac_step += value * slope * (code - rule.pair[0])
    figures = {"per count": per_count, "rms": math.sqrt(rms), "bias": bias, "dac step": dac_step,
               "vreg band": vreg_band, "temperature band": temperature_band, "vreg ramp": vreg_ramp,
               "temperature ramp": temperature_ramp, **vreg_figures(die, rule, t1, gain)}
    figures["allowed"] = {
        "T_cal": per_count * die_tables.T_CAL / SHARES["counts"],
        "noise": SHARES["noise"] / 3 / figures["rms"],
        "hold": SHARES["hold"] / max(abs(b) for b in bias.values()),
        "dac step": SHARES["dac step"] / abs(dac_step),
        "vreg band": 2 * SHARES["vreg band"] / vreg_band,
        "temperature band": 2 * SHARES["temperature band"] / temperature_band,
        "vreg ramp": SHARES["vreg band"] / vreg_ramp,
        "temperature ramp": SHARES["temperature band"] / temperature_ramp,
        "vreg slope": SHARES["vreg slope"] / abs(figures["vreg slope"]),
        "vreg curvature": SHARES["vreg curvature"] / abs(figures["vreg curvature"]),
        "vreg step": SHARES["vreg step"] / abs(figures["vreg step"]),
    }
    return figures


def counter_bits(t_cal, mhz):
    """K: the bits that hold the largest count in t_cal, and one more."""
    return math.ceil(math.log2(mhz * 1e6 * t_cal + 1)) + MARGIN_BITS


# DATA SETS
FILES = {"training": "training.csv", "unseen": "unseen.csv", "extracted": "extracted.csv", "supply": "supply.csv"}


@dataclass
class Data:
    nominal: list
    training: list
    unseen: list
    extracted: list
    supply: list
    slipped: dict


def load(folder, calibration_folder, matching_folder):
    folder = Path(folder)
    nominal = nominal_records(calibration_folder, matching_folder)
    found = {name: read_draws(folder / file) for name, file in FILES.items()}
    slipped = {path.stem.removeprefix("slipped_"): ring_data.read_records(path)
               for path in sorted(folder.glob("slipped_*.csv"))}
    return Data(nominal, found["training"], found["unseen"], found["extracted"], found["supply"], slipped)


def training_dies(data):
    return dies_of(data.training, training_variants())


def read_training(folder):
    """The training dies from the training draws alone."""
    return dies_of(read_draws(Path(folder) / FILES["training"]), training_variants())


def unseen_dies(data, worst):
    return dies_of(data.unseen, unseen_variants(worst))


def extracted_variants(worst):
    return ["extracted"] + ([f"extracted_{worst}"] if worst != "tt" else [])


def slipped_die(data, name):
    """The slipped auxiliary ring at tt with the drawn main ring."""
    if name not in data.slipped:
        raise DrawError(f"no slipped runs of {name}")
    return die_tables.Die(f"tt, {name}", ring_data.Table(data.nominal, "main", "tt"),
                          ring_data.Table(data.slipped[name], "aux", "tt"))


def supply_gain(data, corner):
    gains = die_tables.supply_gain(data.nominal, data.supply)
    return die_tables.gain_function(gains, corner)


# SLIP
def slip_label(entry):
    """A starver as drawn: W by L in um and its fingers."""
    fingers = entry.get("nf", 1)
    return f"{entry['w']:g} by {entry['l']:g} um in {'one finger' if fingers == 1 else f'{fingers} fingers'}"


def slip_name(entry, device):
    """The file name of a slip as drawn, such as nmos_0.42x2_nf1."""
    return f"{device}_{entry['w']:g}x{entry['l']:g}_nf{entry.get('nf', 1)}"


def slip_title(name):
    """A slip's file name read back as drawn: nmos_0.42x2_nf1 is the NMOS starver 0.42 by 2 um in one finger."""
    device, size, fingers = name.split("_")
    width, length = size.split("x")
    return f"{device.upper()} starver {slip_label({'w': float(width), 'l': float(length), 'nf': int(fingers[2:])})}"


def _signed(value, digits=2):
    return f"{value:+.{digits}f}"


def _setting(t1, t2):
    return f"{t1}/{t2}"


def selection_lines(table, ratios, most=12):
    rows = [(", ".join(names) or "none", bend, f"{worst:.2f}", f"{line:.2f} at {t1}")
            for names, bend, worst, (line, t1) in table[:most]]
    least = min(table, key=lambda row: row[3])
    out = ["## Choosing the features", "",
           f"Every set of at most {MOST_FEATURES} features, with g constant or linear in the same features, by the "
           f"worst reading error at {T2} C that T_A1 leaves on the draws of a corner left out, over T1 of "
           f"{', '.join(str(t) for t in T1S)} C. The {most} least of {len(table)}, the chosen first.", "",
           markdown(["features", "g", "worst left-out error at 80 C, C", "least PTAT line, C at T1"], rows), "",
           f"Of all {len(table)}, the least PTAT line is {least[3][0]:.2f} C, from "
           f"{', '.join(least[0]) or 'no feature'} with g {least[1]} at T1 {least[3][1]} C.", "",
           "Each feature's span over the five nominal corners against its spread within the corners' training "
           "draws.", "",
           markdown(["feature", "span over the corners", "sigma within the corners", "process to mismatch"],
                    [(n, f"{span:.5f}", f"{sigma:.5f}", f"{ratio:.1f}") for n, (span, sigma, ratio) in ratios.items()])]
    return out


def spread_lines(training, rule, t1):
    """Sigma of the reading error at T2 within each corner's training draws, for rules on no feature,
    on each of the chosen features alone, and on the chosen ones, all with g constant."""
    sets = [()] + [(n,) for n in rule.names] + ([tuple(rule.names)] if len(rule.names) > 1 else [])
    rows = []
    for names in sets:
        found = fitted_errors(training, fit(training, rule.pair, names), t1s=(t1,))
        rows.append([", ".join(names) or "none"] + [f"{np.std(found[c][t1], ddof=1):.3f}" for c in CORNERS])
    return [f"Sigma of the reading error at {T2} C within each corner's training draws at T1 {t1} C, g constant.",
            "", markdown(["features"] + list(CORNERS), rows)]


def judged_lines(dies, rule, worst):
    out = ["## Unseen draws", "",
           "Reading error over 20 to 80 C, at the temperature where the mean plus or minus 3 sigma reaches "
           "furthest, and the worst draw. The PTAT part is T_A1's error carried to 80 C.", ""]
    rows, judged_all = [], {}
    groups = by_corner(dies)
    for corner in CORNERS:
        for t1, t2 in SETTINGS:
            judged = [judge(d, rule, t1, t2) for d in groups[corner]]
            judged_all[(corner, t1, t2)] = judged
            stats = spread(judged)
            mean, sigma = ptat_spread(judged)
            failed = sum(j.errors is None for j in judged)
            refused = sum(j.refused is not None for j in judged if j.errors is not None)
            rows.append((corner, _setting(t1, t2), stats.count, f"{stats.temp:g}", _signed(stats.mean, 3),
                         f"{stats.sigma:.3f}", _signed(stats.low), _signed(stats.high),
                         f"{stats.worst:+.2f} ({stats.worst_die}, {stats.worst_temp:g} C)",
                         f"{mean:+.2f} +- {3 * sigma:.2f}", failed, refused))
    out.append(markdown(["corner", "T1/T2", "draws", "at, C", "mean, C", "sigma, C", "mean - 3 sigma",
                         "mean + 3 sigma", "worst draw", "PTAT part, mean +- 3 sigma", "refused by the range",
                         "refused by the separations"], rows))
    rows = []
    for t1, t2 in SETTINGS:
        found = {c: spread(judged_all[(c, t1, t2)]) for c in CORNERS}
        reach = max(CORNERS, key=lambda c: (found[c].envelope, c))
        far = max(CORNERS, key=lambda c: (abs(found[c].worst), c))
        rows.append((_setting(t1, t2), f"{found[reach].envelope:.2f} ({reach})",
                     f"{found[far].worst:+.2f} ({found[far].worst_die}, {found[far].worst_temp:g} C)"))
    out += ["", "Over the corners:", "",
            markdown(["T1/T2", "furthest mean +- 3 sigma, C", "worst draw, C"], rows)]
    return out, judged_all


def extracted_lines(dies, rule, nominal):
    corners = {d.name: d for d in nominal}
    rows = []
    for die in dies:
        corner = corners[corner_of(die.name)]
        for found in (corner, die):
            values = die_features(found, rule.pair)
            rows.append((found.name, f"{found.a(0, T0, rule.pair[0]) / (die_tables.T_CAL * 1e6):.4f}",
                         *(f"{values[n]:.5f}" for n in rule.names)))
    features = ["", "Features and the lower pair code's frequency at T0 beside the schematic corner.", "",
                markdown(["die", "MHz at the lower code"] + list(rule.names), rows)]
    rows = []
    for die in dies:
        for t1, t2 in SETTINGS:
            j = judge(die, rule, t1, t2)
            if j.errors is None:
                rows.append((die.name, _setting(t1, t2), "fails", j.failure, ""))
                continue
            value, temp = die_tables.worst(j.errors)
            rows.append((die.name, _setting(t1, t2), _signed(j.t_a1_error, 3), f"{value:+.3f} at {temp:g}",
                         _signed(j.ptat, 3)))
    return ["## The extracted rings", "",
            markdown(["die", "T1/T2", "T_A1 - T1, K", "worst error, C", "PTAT part, C"], rows)] + features


def bound_lines(nominal, rule, data):
    t1 = lowest_t1(rule)
    rows, found = [], {}
    for die in nominal:
        figures = bounds(die, rule, t1, supply_gain(data, die.name))
        found[die.name] = figures
        bias = figures["bias"]
        rows.append((die.name, f"{figures['per count'] * 1e3:.3g}", f"{figures['rms']:.0f}",
                     *(f"{bias[s]:+.3f}" for s in range(3)), f"{figures['dac step']:+.2f}",
                     f"{figures['vreg band']:.1f}", f"{figures['temperature band']:.2f}",
                     *(f"{figures[k]:+.2e}" for k in ("vreg offset", "vreg step", "vreg slope", "vreg curvature"))))
    out = ["## Sensitivities at 80 C", "",
           f"Each nominal corner calibrated at T1 {t1} C and T2 {T2} C, the reading at {T2} C.", "",
           markdown(["corner", "one count in every reading, mK at 1 ms", "rms gain, C per unit",
                     "bias of step 0, C/mV", "step 1", "step 2", "DAC step, C per unit", "VREG in a step, C per unit",
                     "temperature in a step, C/K", "VREG offset, C/ppm", "VREG step, C/ppm", "VREG slope, C per ppm/K",
                     "VREG curvature, C per ppm/K^2"], rows)]
    worst = {}
    for key in next(iter(found.values()))["allowed"]:
        pick = max if key == "T_cal" else min
        corner = pick(found, key=lambda c: (found[c]["allowed"][key], c))
        worst[key] = (found[corner]["allowed"][key], corner)
    fastest = max((r.mhz, r.variant, r.temp) for r in data.training + data.unseen + data.nominal if r.ring == "main")
    t_cal = worst["T_cal"][0]
    bits = counter_bits(t_cal, fastest[0])
    rows = [
        ("T_cal", f"{t_cal * 1e3:.2f} ms or more", worst["T_cal"][1]),
        ("K", f"{bits} bits", f"main ring at up to {fastest[0]:.0f} MHz ({fastest[1]}, {fastest[2]:g} C)"),
        ("noise on each count", f"{worst['noise'][0]:.2e} rms, relative", worst["noise"][1]),
        ("bias between the steps", f"{worst['hold'][0]:.3f} mV", worst["hold"][1]),
        ("DAC step", f"{worst['dac step'][0] * 100:.3f} %", worst["dac step"][1]),
        ("VREG during one step", f"{worst['vreg band'][0] * 1e6:.0f} ppm band", worst["vreg band"][1]),
        ("VREG ramp over one step", f"{worst['vreg ramp'][0] * 1e6:.0f} ppm", worst["vreg ramp"][1]),
        ("temperature during one step", f"{worst['temperature band'][0] * 1e3:.1f} mK band",
         worst["temperature band"][1]),
        ("temperature ramp over one step", f"{worst['temperature ramp'][0] * 1e3:.0f} mK",
         worst["temperature ramp"][1]),
        ("VREG slope", f"{worst['vreg slope'][0]:.2f} ppm/K", worst["vreg slope"][1]),
        ("VREG curvature", f"{worst['vreg curvature'][0]:.3f} ppm/K^2", worst["vreg curvature"][1]),
        ("VREG between calibration and use", f"{worst['vreg step'][0]:.0f} ppm", worst["vreg step"][1]),
    ]
    out += ["", "## Bounds", "", markdown(["bound", "figure", "worst corner"], rows)]
    return out, found, bits


def slip_lines(data, rule):
    rows = []
    for name in data.slipped:
        die = slipped_die(data, name)
        for t1 in T1S:
            guarded = judge(die, rule, t1, T2)
            free = judge(die, dataclasses.replace(rule, margin=math.inf), t1, T2)
            worst = "" if free.errors is None else "{:+.2f} at {:g} C".format(*die_tables.worst(free.errors))
            rows.append((slip_title(name), t1, guarded.failure or "calibrates",
                         free.failure or _signed(free.t_a1_error), worst))
    return ["## Starver slip", "",
            markdown(["slip", "T1, C", "the engine", "T_A1 - T1 without the range check, K",
                      "worst error without it, C"], rows)]


def main_only(die, t1):
    """The worst reading error over the die's temperatures with T_A1 exact, the main code's own share."""
    period = {t: 1 / die.m(t) for t in die.main.temps}
    errors = {t: T0 + (period[t] - period[T0]) / (period[t1] - period[T0]) * (t1 - T0) - t for t in period}
    return die_tables.worst(errors)


# Budget lines this attempt does not compute keep their allocation, as do the lines whose bounds
# the later blocks must meet.
BUDGET = (("main code's curvature, period", 0.3), ("PTAT quantity after the rule", 0.5),
          ("VREG's drift and curvature", 0.2), ("bias noise, VIN movement and temperature drift during a reading", 0.2),
          ("quantisation of the calibration readings", 0.15), ("quantisation of M in a reading", 0.1),
          ("VREG moving between calibration and use", 0.2), ("ring jitter and LDO noise in a normal reading", 0.25),
          ("margin", 0.1))


def budget_figures(dies, left_out, judged, t1):
    """The main code's and the PTAT line's figures in C, each with its text. The other lines keep their allocation."""
    worst_main = max(((main_only(d, t1), d.name) for d in dies), key=lambda x: (abs(x[0][0]), x[1]))
    (main_error, main_temp), main_die = worst_main
    ptat, corner = ptat_figure(left_out, judged, t1)
    return {BUDGET[0][0]: (abs(main_error), f"{main_error:+.2f} at {main_temp:g} C on {main_die}"),
            BUDGET[1][0]: (ptat, f"{ptat:.2f} at {corner}")}


def budget_lines(dies, left_out, judged, t1):
    figures = budget_figures(dies, left_out, judged, t1)
    rows, total = [], 0.0
    for name, allocation in BUDGET:
        value, text = figures.get(name, (allocation, "allocation"))
        total += value
        rows.append((name, f"{allocation:g}", text))
    rows.append(("sum", f"{sum(a for _, a in BUDGET):g}", f"{total:.2f}"))
    return ["## The budget at 80 C", "",
            f"T1 {t1} C. The main code's line is worst over the training and unseen draws with T_A1 exact. The PTAT "
            f"line is the leave-one-corner-out residual plus 3 sigma of the unseen draws' PTAT part, worst over "
            f"the corners.", "",
            markdown(["source", "allocation, C", "this attempt, C"], rows)], total


def report(folder, calibration_folder, matching_folder, rule):
    data = load(folder, calibration_folder, matching_folder)
    training = training_dies(data)
    chosen, table, left_out, line = fit_rule(training, rule.pair)
    if not chosen.matches(rule):
        raise DrawError("the committed rule is not the one the training draws give, run embers fit-matched-rule")
    worst = worst_corner(line, lowest_t1(rule))
    nominal = nominal_dies(data.nominal)
    out = [f"Matched ring, pair {rule.pair[0]} and {rule.pair[1]}: {len(training)} training draws, worst corner "
           f"{worst}.", ""]
    out += selection_lines(table, process_to_mismatch(nominal, training, rule.pair))
    out += [""] + die_tables.rule_lines(rule)
    out += [""] + die_tables.line_lines(left_out, line, rule)
    out += [""] + spread_lines(training, rule, lowest_t1(rule))
    unseen = unseen_dies(data, worst)
    lines, judged = judged_lines(unseen, rule, worst)
    out += [""] + lines
    lines, _ = budget_lines(training + unseen, left_out, judged, lowest_t1(rule))
    out += [""] + lines
    out += [""] + extracted_lines(dies_of(data.extracted, extracted_variants(worst)), rule, nominal)
    lines, _, _ = bound_lines(nominal, rule, data)
    out += [""] + lines
    out += [""] + slip_lines(data, rule)
    return "\n".join(out) + "\n"
