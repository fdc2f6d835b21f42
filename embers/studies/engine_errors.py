import math
from pathlib import Path

from scipy.interpolate import CubicSpline

from embers import bias, calibrate, devices, ring_data
from embers.calibrate import CalibrationError, KELVIN
from embers.studies import die_tables
from embers.studies.die_tables import (CALIBRATIONS, DAC_TENTH, MAIN_CODES, T0, T_CAL, VREG_CURVATURE, VREG_SLOPE,
                                       markdown)

STUDIED = ("printed", "ratio")
BIAS_STEP = 0.2
NEAR = 8


class StudyError(Exception):
    pass


def printed_readings(die, temps, codes=None):
    codes = codes or die_tables.trial_codes(die, temps)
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
        return die_tables.Outcome(die.name, engine, main_code, name, math.nan, math.nan, math.nan, None, str(error))
    value, temp = die_tables.worst(die_tables.reading_errors(result, die))
    return die_tables.Outcome(die.name, engine, main_code, name, result.t_a1 - (temps[1] + KELVIN), value, temp,
                              result.trim, guard=guard(engine, data, main_code))


def best_case(found):
    """Of the settings that calibrate every die, the one whose worst case is least."""
    settings = {}
    for o in found:
        settings.setdefault((o.engine, o.main_code, o.calibration), []).append(o)
    cases = [die_tables.worst_case(group)[0] for group in settings.values() if die_tables.worst_case(group)[1] == 0]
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


def vreg_sensitivities(engine, die, temps, pair, main_code, gains):
    """Reading change in K per ppm/K of VREG slope and per ppm/K^2 of curvature, T0 taken as the reference."""
    codes = None if engine == "ratio" else fixed_code_readings(engine, die, temps, pair, main_code).sequence[0]
    base = _reading_at(engine, die, temps, pair, main_code, codes)
    result = {}
    for name, slope, curvature in (("slope", VREG_SLOPE, 0.0), ("curvature", 0.0, VREG_CURVATURE)):
        die.supply = {"slope": slope, "curvature": curvature, "gain": die_tables.gain_function(gains, die.name)}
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


def ratio_band(die, limit=0.5, t1=60, t2=80):
    """Codes whose pair (code, code + PAIR_STEP) keeps the ideal-line reading at t2 within limit."""
    codes = die_tables.trial_codes(die, (T0, t1))
    inside = []
    for code in codes:
        if code + ring_data.PAIR_STEP > codes[-1]:
            break
        error = die_tables.ratio_t_a1_error(die, (code, code + ring_data.PAIR_STEP), t1) * (t2 - T0) / (t1 - T0)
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


def report(folder, devices_folder):
    records, checks, codes, supply, middle = load(folder)
    all_dies = die_tables.dies(records)
    by_name = {die.name: die for die in all_dies}
    design = codes["design"]
    pair = (design, design + ring_data.PAIR_STEP)
    out = [f"Calibration data in {folder}: {len(records)} runs, design pair of codes {pair[0]} and {pair[1]}.", ""]

    out += ["## Convergence", ""]
    out.append(markdown(["ring", "variant", "C", "code", "step ps", "half step ps", "f moves by"],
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
    out.append(markdown(["corner", "centre code", f"midpoint runs within {NEAR} codes of it", "worst, in codes",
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
        out.append(markdown(["die"] + [f"{e} {m}" for e in STUDIED for m in MAIN_CODES], rows))
        out += ["", f"A figure marked refused is one the engine's own guard rejects, because T_A1 or T_M2 falls "
                    f"closer than {calibrate.MIN_T1_SEPARATION:g} K or {calibrate.MIN_T2_SEPARATION:g} K "
                    f"to the temperature before it."]

    out += ["", "## Worst case over every die", ""]
    rows = []
    for name in CALIBRATIONS:
        for engine in STUDIED:
            for main_code in MAIN_CODES:
                case, failed = die_tables.worst_case([o for o in found if (o.engine, o.main_code, o.calibration)
                                                      == (engine, main_code, name)])
                rows.append((engine, main_code, name, failed,
                             "none" if case is None else f"{case.worst:+.2f} C at {case.worst_at:g} C on {case.die}"))
    out.append(markdown(["engine", "main code", "T1/T2", "dies it fails", "worst error"], rows))
    try:
        best = best_case(found)
        out += ["", f"The least worst case of a setting that calibrates every die is {best.worst:+.2f} C at "
                    f"{best.worst_at:g} C on {best.die}, from the {best.engine} engine with the main code as "
                    f"{best.main_code} and T1/T2 {best.calibration} C."]
    except StudyError as error:
        out += ["", f"{error}."]

    tt = by_name["tt"]
    gains = die_tables.supply_gain(records, supply)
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
        out.append(markdown(["reading", "unit", "20 C", "50 C", "80 C"], rows))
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
    out.append(markdown(["corner", "flat code", "T1/T2", "residual a code", "reading at 80 C a code, K",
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
        rows.append((corner, _figure(die_tables.ratio_t_a1_error(die, pair)),
                     _figure(die_tables.ratio_t_a1_error(die, own)) if own else "no flat",
                     _figure(device_ratio_t_a1_error(sweeps, corner, vbp, ring_data.PAIR_STEP * ring_data.CODE_STEP)),
                     _spans(band) if band else "none",
                     _figure(_lnln_gain(gains, die, pair), 3)))
    out.append(markdown(["corner", "T_A1 - T1 at the design pair, K", "at the corner's own flat pair, K",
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
