import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from embers import bias, calibrate, devices, ring_data
from embers.calibrate import KELVIN, CalibrationError

T0 = 25
CALIBRATIONS = {"60/80": (25, 60, 80), "40/80": (25, 40, 80)}
MAIN_CODES = ("counts", "period")
STUDIED = ("printed", "ratio")
# Counts are kept as exact products f T_cal. T_CAL only scales the per-count figures.
T_CAL = 1e-3
BIAS_STEP = 0.2
VREG_SLOPE = 10e-6
VREG_CURVATURE = 0.1e-6
DAC_TENTH = 0.1
NEAR = 8


class StudyError(Exception):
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
        """The factor a drift of VREG over temperature puts on a count, from the supply runs."""
        if not self.supply:
            return 1.0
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


# READINGS
def trial_codes(die, temps):
    """Every DAC code that the auxiliary runs of a die cover at all calibration temperatures."""
    spans = [die.aux.codes(t) for t in temps]
    if any(len(s) < 2 for s in spans):
        raise StudyError(f"{die.name} has too few auxiliary codes at {temps}")
    return list(range(max(s[0] for s in spans), min(s[-1] for s in spans) + 1))


def printed_readings(die, temps, codes=None):
    codes = codes or trial_codes(die, temps)
    aux = {s: {c: [die.a(s, t, c)] for c in codes} for s, t in enumerate(temps)}
    return calibrate.Readings(temps[0] + KELVIN, tuple(die.m(t) for t in temps), aux,
                              {s: list(codes) for s in range(3)})


def ratio_readings(die, temps, pair):
    low, high = pair
    aux = {}
    for s, t in enumerate(temps):
        a_low, a_high = die.a(s, t, low), die.a(s, t, high)
        aux[s] = {low: [a_low, a_low], high: [a_high, a_high]}
    return calibrate.Readings(temps[0] + KELVIN, tuple(die.m(t) for t in temps), aux,
                              {s: [low, high, high, low] for s in range(3)})


def readings(engine, die, temps, pair, codes=None):
    if engine == "ratio":
        return ratio_readings(die, temps, pair)
    return printed_readings(die, temps, codes)


# ERRORS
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
        raise StudyError("no reading errors to judge")
    temp = max(sorted(errors), key=lambda t: abs(errors[t]))
    return errors[temp], temp


def run(engine, data, main_code):
    """A calibration held only to T0 < T_A1 < T_M2. The study measures errors where the engine's
    own minimum separations would refuse the die, and reports the refusal beside the figure."""
    return calibrate.ENGINES[engine].calibrate(data, main_code, min_t1=0.0, min_t2=0.0)


def guard(engine, data, main_code):
    try:
        calibrate.ENGINES[engine].calibrate(data, main_code)
    except CalibrationError as error:
        return str(error)
    return None


def evaluate(die, engine, main_code, name, pair):
    temps = CALIBRATIONS[name]
    data = readings(engine, die, temps, pair)
    try:
        result = run(engine, data, main_code)
    except CalibrationError as error:
        return Outcome(die.name, engine, main_code, name, math.nan, math.nan, math.nan, None, str(error))
    value, temp = worst(reading_errors(result, die))
    return Outcome(die.name, engine, main_code, name, result.t_a1 - (temps[1] + KELVIN), value, temp, result.trim,
                   guard=guard(engine, data, main_code))


def worst_case(found):
    """The outcome of largest |error| among the dies an engine calibrated, and how many it could not."""
    calibrated = [o for o in found if o.failure is None]
    failed = len(found) - len(calibrated)
    if not calibrated:
        return None, failed
    return max(calibrated, key=lambda o: (abs(o.worst), o.die)), failed


def best_case(found):
    """Of the settings that calibrate every die, the one whose worst case is least."""
    settings = {}
    for o in found:
        settings.setdefault((o.engine, o.main_code, o.calibration), []).append(o)
    cases = [worst_case(group)[0] for group in settings.values() if worst_case(group)[1] == 0]
    if not cases:
        raise StudyError("no engine and setting calibrates every die")
    return min(cases, key=lambda o: (abs(o.worst), o.engine, o.main_code, o.calibration))


def outcomes(all_dies, pair):
    return [evaluate(die, engine, code, name, pair)
            for die in all_dies for engine in STUDIED for code in MAIN_CODES for name in CALIBRATIONS]


# SENSITIVITIES
def fixed_code_readings(engine, die, temps, pair, main_code):
    """Readings that hold the printed check at the code it picks, so that a derivative does not jump codes."""
    if engine == "ratio":
        return ratio_readings(die, temps, pair)
    picked = run("printed", printed_readings(die, temps), main_code).trim
    return printed_readings(die, temps, [picked])


def reading_sensitivities(engine, die, temps, pair, main_code):
    """d(reading)/d(ln x) in K for each calibration reading x, at every temperature of the data."""
    data = fixed_code_readings(engine, die, temps, pair, main_code)
    return calibrate.sensitivities(calibrate.ENGINES[engine], data, die.m, ring_data.TEMPS, main_code,
                                   min_t1=0.0, min_t2=0.0)


def _reading_at(engine, die, temps, pair, main_code, codes):
    result = run(engine, readings(engine, die, temps, pair, codes), main_code)
    return {t: result.temperature(die.m(t)) for t in ring_data.TEMPS}


def bias_sensitivities(engine, die, temps, pair, main_code, step=BIAS_STEP):
    """d(reading)/d(bias) in K per mV when the bias of one calibration step alone moves along the DAC line."""
    codes = None if engine == "ratio" else fixed_code_readings(engine, die, temps, pair, main_code).sequence[0]
    result = {}
    for s in range(3):
        moved = []
        for sign in (1, -1):
            die.shift = {s: sign * step}
            moved.append(_reading_at(engine, die, temps, pair, main_code, codes))
        die.shift = None
        millivolts = 2 * step * ring_data.CODE_STEP * 1e3
        result[f"V{s}"] = {t: (moved[0][t] - moved[1][t]) / millivolts for t in ring_data.TEMPS}
    return result


def supply_gain(records, supply_records, step=ring_data.SUPPLY_STEP):
    """d ln f / d ln VREG for each supply run, from the runs at VREG (1 + step)."""
    nominal = {(r.ring, r.variant, r.temp, r.code): r.mhz for r in records}
    gains = {}
    for r in supply_records:
        key = (r.ring, r.variant, r.temp, r.code)
        if key not in nominal:
            raise StudyError(f"no nominal run beside the supply run {key}")
        gains[key] = math.log(r.mhz / nominal[key]) / math.log(1 + step)
    return gains


def gain_function(gains, variant):
    def gain(ring, temp, code):
        if ring == "main":
            key = ("main", variant, temp, None)
            if key not in gains:
                raise StudyError(f"no supply run of the main ring of {variant} at {temp:g} C")
            return gains[key]
        found = {c: g for (r, v, t, c), g in gains.items() if r == "aux" and v == variant and t == temp}
        if code in found:
            return found[code]
        codes = sorted(found)
        if len(codes) < 2 or not codes[0] <= code <= codes[-1]:
            raise StudyError(f"no supply runs of {variant} around code {code} at {temp:g} C")
        return float(np.interp(code, codes, [found[c] for c in codes]))
    return gain


def vreg_sensitivities(engine, die, temps, pair, main_code, gains):
    """Reading change in K per ppm/K of VREG slope and per ppm/K^2 of curvature, T0 taken as the reference."""
    codes = None if engine == "ratio" else fixed_code_readings(engine, die, temps, pair, main_code).sequence[0]
    base = _reading_at(engine, die, temps, pair, main_code, codes)
    result = {}
    for name, slope, curvature in (("slope", VREG_SLOPE, 0.0), ("curvature", 0.0, VREG_CURVATURE)):
        die.supply = {"slope": slope, "curvature": curvature, "gain": gain_function(gains, die.name)}
        moved = _reading_at(engine, die, temps, pair, main_code, codes)
        die.supply = None
        result[name] = {t: (moved[t] - base[t]) / ((slope or curvature) * 1e6) for t in ring_data.TEMPS}
    return result


def count_figures(engine, die, temps, pair, main_code, temp=80):
    """K at temp per count of T_CAL in each calibration reading, and the T_cal at which their sum is 0.15 C."""
    sens = reading_sensitivities(engine, die, temps, pair, main_code)
    data = fixed_code_readings(engine, die, temps, pair, main_code)
    index = ring_data.TEMPS.index(temp)
    per_count = {}
    for name, values in sens.items():
        if name[0] == "M":
            counts = data.main[int(name[1])]
        else:
            step, code = (int(part) for part in name[1:].split("@"))
            counts = sum(data.aux[step][code]) / len(data.aux[step][code])
        per_count[name] = abs(values[index]) / counts
    total = sum(per_count.values())
    return per_count, total * T_CAL / 0.15


# R18 TO R20 ON RING DATA
def ratio_t_a1_error(die, pair, t1=60):
    """T_A1 - T1 in K of the two-code ratio at a pair of codes, the main code left out."""
    logs = [math.log(die.a(0, t, pair[1]) / die.a(0, t, pair[0])) for t in (T0, t1)]
    return (T0 + KELVIN) * logs[0] / logs[1] - (t1 + KELVIN)


def ratio_band(die, limit=0.5, t1=60, t2=80):
    """Codes whose pair (code, code + PAIR_STEP) keeps the ideal-line reading at t2 within limit."""
    codes = trial_codes(die, (T0, t1))
    inside = []
    for code in codes:
        if code + ring_data.PAIR_STEP > codes[-1]:
            break
        error = ratio_t_a1_error(die, (code, code + ring_data.PAIR_STEP), t1) * (t2 - T0) / (t1 - T0)
        if abs(error) <= limit:
            inside.append(code)
    return inside


def device_ratio_t_a1_error(sweeps, corner, vbp_low, step, t1=60, length=2.0):
    """The same ratio figure from the PMOS starver's sweep alone at the pair's V_SG."""
    sweep = bias.Sweep(sweeps[(corner, length)])
    v_low = ring_data.VREG - vbp_low
    logs = [math.log(sweep.current(v_low + step, t) / sweep.current(v_low, t)) for t in (T0, t1)]
    return (T0 + KELVIN) * logs[0] / logs[1] - (t1 + KELVIN)


# R15 ON RING DATA
def printed_walk(die, temps, main_code, code):
    """The printed check around a code: its residual's change a code, the reading's change a code
    at 80 C, and the code it picks with that pick's T_A1 error."""
    engine = calibrate.ENGINES["printed"]
    data = printed_readings(die, temps)
    residuals = engine.residuals(data, main_code)
    at = {}
    for c in (code - 1, code + 1):
        result = run("printed", printed_readings(die, temps, [c]), main_code)
        at[c] = result.temperature(die.m(80)) - 80
    try:
        picked = run("printed", data, main_code)
        pick = (picked.trim, picked.t_a1 - (temps[1] + KELVIN))
    except CalibrationError as error:
        pick = (str(error), math.nan)
    return (residuals[code + 1] - residuals[code - 1]) / 2, (at[code + 1] - at[code - 1]) / 2, pick


# INTERPOLATION
def interpolation_errors(die):
    """For each run off the coarse codes, the ln f error of a spline through the coarse codes alone,
    in DAC codes, and the T_A1 error (T0 25, T1 60) in tenths of a code's move of T_A1."""
    rows = []
    for temp in die.aux.temps:
        codes = die.aux.codes(temp)
        coarse = [c for c in codes if c in ring_data.COARSE_CODES]
        if len(coarse) < 4:
            continue
        spline = CubicSpline(coarse, [math.log(die.aux.mhz(temp, c)) for c in coarse])
        for code in codes:
            if code in coarse or not coarse[0] < code < coarse[-1]:
                continue
            error = float(spline(code)) - math.log(die.aux.mhz(temp, code))
            slope = float(spline(code, 1))
            rows.append((temp, code, error, error / slope))
    return rows


def midpoint_errors(die, runs):
    """For each run halfway between table codes, the table's ln f error and that error in DAC codes."""
    rows = []
    for r in runs:
        if r.ring != "aux" or r.variant != die.name:
            continue
        if r.code in die.aux.codes(r.temp):
            raise StudyError(f"the midpoint run of {die.name} at {r.temp:g} C, code {r.code} is already in the table")
        error = math.log(die.aux.mhz(r.temp, r.code)) - math.log(r.mhz)
        slope = (math.log(die.aux.mhz(r.temp, r.code + DAC_TENTH)) - math.log(die.aux.mhz(r.temp, r.code - DAC_TENTH))) \
            / (2 * DAC_TENTH)
        rows.append((r.temp, r.code, error, error / slope))
    return rows


def centre_code(die, codes):
    """The corner's flat code, or for a corner without one the code run at 20 and 80 C whose A/T
    changes least between them."""
    if die.name in codes:
        return codes[die.name]
    shared = sorted(set(die.aux.codes(20)) & set(die.aux.codes(80)))
    if not shared:
        raise StudyError(f"{die.name} has no auxiliary code run at both 20 and 80 C")
    return min(shared, key=lambda c: (abs(die.aux.mhz(80, c) / die.aux.mhz(20, c) * (20 + KELVIN) / (80 + KELVIN) - 1), c))


# CONVERGENCE
def convergence(records, checks):
    nominal = {(r.ring, r.variant, r.temp, r.code): r for r in records}
    rows = []
    for c in checks:
        base = nominal.get((c.ring, c.variant, c.temp, c.code))
        if base is None:
            raise StudyError(f"no grid run beside the half-step run {c.ring} {c.variant} {c.temp:g} C")
        rows.append((c.ring, c.variant, c.temp, c.code, base.step_ps, c.step_ps, c.mhz / base.mhz - 1))
    return rows


def load(folder):
    folder = Path(folder)
    records = ring_data.read_records(folder / "rings.csv")
    checks = ring_data.read_records(folder / "convergence.csv")
    codes = ring_data.read_codes(folder / "codes.toml")
    supply = ring_data.read_records(folder / "supply.csv")
    middle = ring_data.read_records(folder / "midpoints.csv")
    return records, checks, codes, supply, middle


def device_sweeps(folder):
    return devices.read(devices.sweep_path(folder, "pfet_01v8_lvt"))


# REPORT
def _figure(value, digits=2):
    return "n/a" if value is None or (isinstance(value, float) and math.isnan(value)) else f"{value:+.{digits}f}"


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def report(folder, devices_folder):
    records, checks, codes, supply, middle = load(folder)
    all_dies = dies(records)
    by_name = {die.name: die for die in all_dies}
    design = codes["design"]
    pair = (design, design + ring_data.PAIR_STEP)
    out = [f"Calibration data in {folder}: {len(records)} runs, design pair of codes {pair[0]} and {pair[1]}.", ""]

    out += ["## Convergence", ""]
    out.append(_table(["ring", "variant", "C", "code", "step ps", "half step ps", "f moves by"],
                      [(r, v, f"{t:g}", "" if c is None else c, f"{a:.4f}", f"{b:.4f}", f"{d:+.2e}")
                       for r, v, t, c, a, b, d in convergence(records, checks)]))

    out += ["", "## Interpolation between codes", ""]
    rows = []
    for name in ring_data.CORNERS:
        centre = centre_code(by_name[name], codes)
        middle_rows = midpoint_errors(by_name[name], middle)
        near = [e for e in middle_rows if abs(e[1] - centre) <= NEAR]
        cells = [name, centre]
        for found in (near, middle_rows, interpolation_errors(by_name[name])):
            temp, code, error, in_codes = max(found, key=lambda e: abs(e[3]))
            cells += [len(found), f"{abs(in_codes):.3f} at {temp:g} C, code {code}"]
        rows.append(cells)
    out.append(_table(["corner", "centre code", f"midpoint runs within {NEAR} codes of it", "worst, in codes",
                       "all midpoint runs", "worst, in codes", "runs off the coarse codes",
                       "worst from the coarse codes alone, in codes"], rows))

    found = outcomes(all_dies, pair)
    by_setting = {(o.die, o.engine, o.main_code, o.calibration): o for o in found}
    for name in CALIBRATIONS:
        out += ["", f"## Worst reading error over 20 to 80 C, T0 25 and T1/T2 {name} C", ""]
        rows = []
        for die in all_dies:
            cells = [die.name]
            for engine in STUDIED:
                for main_code in MAIN_CODES:
                    o = by_setting[(die.name, engine, main_code, name)]
                    cells.append(f"fails: {o.failure}" if o.failure else
                                 f"{o.worst:+.2f} at {o.worst_at:g} (T_A1 {o.t_a1_error:+.2f} K, code {_code(o.code)}"
                                 + (", refused)" if o.guard else ")"))
            rows.append(cells)
        out.append(_table(["die"] + [f"{e} {m}" for e in STUDIED for m in MAIN_CODES], rows))
        out += ["", f"A figure marked refused is one the engine's own guard rejects, because T_A1 or T_M2 falls "
                    f"closer than {calibrate.MIN_T1_SEPARATION:g} K or {calibrate.MIN_T2_SEPARATION:g} K "
                    f"to the temperature before it."]

    out += ["", "## Worst case over every die", ""]
    rows = []
    for name in CALIBRATIONS:
        for engine in STUDIED:
            for main_code in MAIN_CODES:
                case, failed = worst_case([o for o in found if (o.engine, o.main_code, o.calibration)
                                           == (engine, main_code, name)])
                rows.append((engine, main_code, name, failed,
                             "none" if case is None else f"{case.worst:+.2f} C at {case.worst_at:g} C on {case.die}"))
    out.append(_table(["engine", "main code", "T1/T2", "dies it fails", "worst error"], rows))
    try:
        best = best_case(found)
        out += ["", f"The least worst case of a setting that calibrates every die is {best.worst:+.2f} C at "
                    f"{best.worst_at:g} C on {best.die}, from the {best.engine} engine with the main code as "
                    f"{best.main_code} and T1/T2 {best.calibration} C."]
    except StudyError as error:
        out += ["", f"{error}."]

    tt = by_name["tt"]
    gains = supply_gain(records, supply)
    temps = CALIBRATIONS["60/80"]
    for engine in STUDIED:
        out += ["", f"## Sensitivities of the {engine} engine at tt, main code as period, T1/T2 60/80 C", ""]
        rows = []
        for item, values in reading_sensitivities(engine, tt, temps, pair, "period").items():
            rows.append((f"ln {item}", "K", *(f"{values[ring_data.TEMPS.index(t)]:+.1f}" for t in (20, 50, 80))))
        for item, values in bias_sensitivities(engine, tt, temps, pair, "period").items():
            rows.append((f"bias of step {item[1]}", "K/mV", *(f"{values[t]:+.3f}" for t in (20, 50, 80))))
        for item, values in vreg_sensitivities(engine, tt, temps, pair, "period", gains).items():
            unit = "K per ppm/K" if item == "slope" else "K per ppm/K^2"
            rows.append((f"VREG {item}", unit, *(f"{values[t]:+.4f}" for t in (20, 50, 80))))
        per_count, t_cal = count_figures(engine, tt, temps, pair, "period")
        out.append(_table(["reading", "unit", "20 C", "50 C", "80 C"], rows))
        out += ["", f"One count in every calibration reading moves the reading at 80 C by at most "
                    f"{sum(per_count.values()) * 1e3:.3g} mK for a {T_CAL * 1e3:g} ms window. "
                    f"Their sum stays within 0.15 C for T_cal of {t_cal * 1e3:.3g} ms or more."]

    out += ["", "## The printed check around the flat code", ""]
    rows = []
    for corner in ring_data.CORNERS:
        flat = codes.get(corner)
        if flat is None:
            rows.append((corner, "no flat", "", "", "", ""))
            continue
        for name, temps in CALIBRATIONS.items():
            slope, move, (pick, error) = printed_walk(by_name[corner], temps, "period", flat)
            rows.append((corner, flat, name, f"{slope:+.2e}", f"{move:+.3f}", f"{pick}, T_A1 {_figure(error)} K"))
    out.append(_table(["corner", "flat code", "T1/T2", "residual a code", "reading at 80 C a code, K",
                       "code picked"], rows))

    out += ["", "## The two-code ratio on ring data", ""]
    sweeps = device_sweeps(devices_folder)
    rows = []
    for corner in ring_data.CORNERS:
        die = by_name[corner]
        flat = codes.get(corner)
        own = (flat, flat + ring_data.PAIR_STEP) if flat is not None else None
        vbp = ring_data.code_biases(design, *_sized(records))[0]
        band = ratio_band(die)
        rows.append((corner, _figure(ratio_t_a1_error(die, pair)),
                     _figure(ratio_t_a1_error(die, own)) if own else "no flat",
                     _figure(device_ratio_t_a1_error(sweeps, corner, vbp, ring_data.PAIR_STEP * ring_data.CODE_STEP)),
                     _spans(band) if band else "none",
                     _figure(_lnln_gain(gains, die, pair), 3)))
    out.append(_table(["corner", "T_A1 - T1 at the design pair, K", "at the corner's own flat pair, K",
                       "PMOS starver sweep at the design pair, K", "codes within 0.5 C at 80 C",
                       "d ln ln R / d ln VREG at 25 C"], rows))
    return "\n".join(out) + "\n"


def _spans(codes):
    spans, start = [], codes[0]
    for low, high in zip(codes, codes[1:] + [None]):
        if high != low + 1:
            spans.append(f"{start} to {low}" if low != start else f"{start}")
            start = high
    return ", ".join(spans)


def _code(code):
    return "/".join(str(c) for c in code) if isinstance(code, tuple) else str(code)


def _sized(records):
    """The sized biases, read back from the run at SIZED_CODE."""
    for r in records:
        if r.ring == "aux" and r.code is not None:
            offset = (r.code - ring_data.SIZED_CODE) * ring_data.CODE_STEP
            return round(r.vbp + offset, 4), round(r.vbn - offset, 4)
    raise StudyError("no auxiliary run to read the sized biases from")


def _lnln_gain(gains, die, pair, temp=25):
    """d ln ln R / d ln VREG: ln R moves by the difference of the two codes' supply gains."""
    high, low = (("aux", die.name, temp, c) for c in (pair[1], pair[0]))
    if high not in gains or low not in gains:
        raise StudyError(f"no supply runs of the pair {pair} of {die.name} at {temp} C")
    return (gains[high] - gains[low]) / math.log(die.aux.mhz(temp, pair[1]) / die.aux.mhz(temp, pair[0]))
