import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from embers import auxiliary, calibrate, spice
from embers.devices import CORNERS, KELVIN

RINGS = ("main", "aux")
CELLS = {"main": "ember_ring_main", "aux": "ember_ring_aux"}
PREFIXES = {"main": "m", "aux": "a"}
VREG = auxiliary.VREG
TEMPS = tuple(range(20, 85, 5))
SEEDS = tuple(range(1, 9))

# BIAS CODES
# The study's DAC line runs through the sized biases at SIZED_CODE, 2.5 mV a code on both
# taps, and spans 317.5 mV of V_BIASP from code 0 to code 127.
CODES = 128
CODE_STEP = 2.5e-3
SIZED_CODE = 80
COARSE_CODES = (0, 16, 32, 48, 64, 80, 96, 112, 127)
COARSE_TEMPS = (20, 25, 40, 50, 60, 80)
SAMPLE_TEMPS = (20, 25, 40, 50, 60, 70, 80)
NEAR_FLAT = (-8, 0, 8)
# Without a flat point, ln f bends near the least |ratio| code at fs, and codes 8 apart
# left the spline 0.14 of a code out there.
NEAR_FLATTEST = (-8, -4, 0, 4, 8)
SAMPLE_OFFSETS = (-16, -8, 0, 8)
PAIR_STEP = 20

# TIME STEP
# The transient takes a fixed step, a fraction of the ring's estimated period, with
# tight Newton tolerances. At the kit's default reltol the Newton error grows as the
# step shrinks, and the frequency never settles to parts in a million.
STEPS_PER_PERIOD = {"main": 6000, "aux": 8000}
# At sf the auxiliary ring moved by 3.8e-6 when its step was halved from 8000 a period.
FINER = {("aux", "sf"): 12000}
TOLERANCES = ".options reltol=1e-6 vntol=1e-9 abstol=1e-15"
RUN_PERIODS = 3.15
LONGER = 2
ESTIMATE_STOP = {"main": 40e-9, "aux": 4e-6}
ESTIMATE_STEPS = 400

# START
# On some resized rings ngspice gives up at the first time point after a gmin-stepped operating
# point. A retry therefore starts from a dead ring, VREG ramped from 0 V over RAMP, which leaves
# the operating point trivial. EN then rises at EN_LATE, once the starved nodes have charged, and
# only edges after it count.
RAMP = 500e-12
EN_RISE = 1e-9
EN_LATE = 20e-9


class DataError(Exception):
    pass


def code_biases(code, vbp_sized, vbn_sized):
    """V_BIASP and V_BIASN at a code: a higher code lowers V_BIASP and raises V_BIASN."""
    if not 0 <= code < CODES:
        raise DataError(f"code {code} lies outside 0 to {CODES - 1}")
    offset = (code - SIZED_CODE) * CODE_STEP
    return round(vbp_sized - offset, 6), round(vbn_sized + offset, 6)


def library(variant):
    """The model section and mismatch seed of a variant: a corner, a seed of tt_mm (seed3), a seed of
    another corner's mismatch section (ss_seed9), or the extracted view at tt (extracted) or at a
    corner (extracted_fs)."""
    if variant in CORNERS:
        return variant, None
    if variant == "extracted":
        return "tt", None
    if variant.startswith("extracted_") and variant.removeprefix("extracted_") in CORNERS:
        return variant.removeprefix("extracted_"), None
    corner, _, seed = variant.rpartition("seed")
    if seed.isdigit() and corner in ("", *(f"{c}_" for c in CORNERS)):
        return f"{corner or 'tt_'}mm", int(seed)
    raise DataError(f"no variant {variant!r}")


# SESSIONS
@dataclass(frozen=True)
class Point:
    ring: str
    variant: str
    temp: float
    code: int | None
    vbp: float
    vbn: float


def session(ring, netlist, variant, temp, runs, precise=True, kit="sky130A", vreg=VREG, ramp=False):
    """One ngspice session of a ring: a transient for each (vbp, vbn, step, stop), at temp, or for each
    (vbp, vbn, step, stop, temp) at its own temperature. With ramp, VREG rises from 0 V at the start of
    each transient."""
    section, seed = library(variant)
    count = stages(netlist)
    saved = f"v({PREFIXES[ring]}{count - 1}) i(vreg)" + (" v(en)" if ramp else "")
    nodes = " ".join(f"{PREFIXES[ring]}{k}" for k in range(count - 1, -1, -1))
    ports = f"en vbp vbn {nodes}" if ring == "aux" else f"en {nodes}"
    lines = [
        f"{CELLS[ring]} {variant} at {temp} C",
        spice.models(kit, section),
        f".include {Path(netlist).resolve()}",
        f".temp {temp}",
        f"vreg vreg 0 pwl(0 0 {RAMP * 1e12:g}p {vreg})" if ramp else f"vreg vreg 0 {vreg}",
        f"vbp vbp 0 {runs[0][0]}",
        f"vbn vbn 0 {runs[0][1]}",
        f"ven en 0 pulse(0 {vreg} {(EN_LATE if ramp else EN_RISE) * 1e9:g}n 100p 100p 1 2)",
        f"x{ring} {ports} vreg 0 {CELLS[ring]}",
        f".save {saved}",
    ]
    if seed is not None:
        lines.append(f".options seed={seed}")
    if precise:
        lines.append(TOLERANCES)
    lines.append(".control")
    now = temp
    for k, (vbp, vbn, step, stop, *own) in enumerate(runs):
        # A temperature set between transients gives the same frequency to the last digit as a
        # session of its own, and saves loading the models again.
        if own and own[0] != now:
            now = own[0]
            lines.append(f"option temp={now:g}")
        lines += [f"alter vbp dc={vbp}", f"alter vbn dc={vbn}"]
        lines.append(f"tran {step:.4e} {stop:.4e} 0 {step:.4e}" if step else f"tran {stop / 4000:.4e} {stop:.4e}")
        lines.append(f"write run{k}.raw {saved}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure(raw, node):
    """Frequency in MHz and supply current in uA over the second period after EN rises. Where the
    run saved EN, edges before it rises are not counted."""
    time = np.abs(np.asarray(raw.get_trace("time").get_wave(), dtype=float))
    wave = np.asarray(raw.get_trace(f"v({node})").get_wave(), dtype=float)
    supply = np.asarray(raw.get_trace("i(vreg)").get_wave(), dtype=float)
    edges = auxiliary.rising(time, wave)
    if "v(en)" in raw.get_trace_names():
        enable = auxiliary.rising(time, np.asarray(raw.get_trace("v(en)").get_wave(), dtype=float))
        edges = edges[edges > enable[0]] if enable.size else edges[:0]
    if edges.size < 3:
        raise auxiliary.TooFewEdges(f"the ring gave {edges.size} rising edges, fewer than 3")
    start, stop = edges[1], edges[2]
    window = (time >= start) & (time <= stop)
    current = -np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0])
    return 1e-6 / (stop - start), current * 1e6


def stages(netlist):
    """Stage count of a ring netlist, from the taps T[k] on its .subckt line."""
    lines = Path(netlist).read_text().splitlines()
    start = next((k for k, line in enumerate(lines) if line.lower().startswith(".subckt ember_ring_")), None)
    if start is None:
        raise DataError(f"{netlist} holds no ember_ring subcircuit")
    header = lines[start].split()
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        header += line[1:].split()
    count = sum(1 for port in header if re.fullmatch(r"T\[?\d+\]?", port))
    if count < 3:
        raise DataError(f"{netlist} gives its ring {count} taps")
    return count


def last_node(raw):
    """The ring node a session saved, whatever its stage count."""
    return next(name for name in raw.get_trace_names() if name.startswith("v(") and name != "v(en)")[2:-1]


def _printed(seconds):
    """A time as the deck prints it, so that a run's end can be held to it."""
    return float(f"{seconds:.4e}")


def _measured(raw, node):
    """(mhz, ua) or None for a ring with too few edges, with the time the run reached."""
    end = float(abs(raw.get_trace("time").get_wave()[-1]))
    try:
        return measure(raw, node), end
    except auxiliary.TooFewEdges:
        return None, end


def run_points(ring, netlists, points, periods, folder, threads=None, precise=True, halve=False, vreg=VREG,
               allow_stopped=False, steps=None, by_variant=False):
    """Measure each point, grouped into one session a variant and temperature, or with by_variant one
    session a variant.

    periods maps a point to its estimated period in seconds, or None for an estimate run.
    A point with too few edges is run again with a longer window, at most LONGER times, and every
    retry starts from a dead ring.
    A ring still without edges then fails the call, or with allow_stopped is left out.
    """
    folder = Path(folder)
    results, waiting = {}, list(points)
    for attempt in range(LONGER + 1):
        groups = {}
        late = EN_LATE - EN_RISE if attempt else 0.0
        for point in waiting:
            groups.setdefault((point.variant, None if by_variant else point.temp), []).append(point)
        jobs, plans = {}, {}
        for (variant, temp), group in groups.items():
            if by_variant:
                group.sort(key=lambda p: (p.temp, -1 if p.code is None else p.code))
            runs = []
            for point in group:
                period = periods.get(point) if periods else None
                if period is None:
                    runs.append((point.vbp, point.vbn, None, _printed(ESTIMATE_STOP[ring] * 4 ** attempt + late)))
                    continue
                # ngspice at times gives up at the EN edge with "timestep too small". The
                # retry moves the step by a few percent, which leaves the frequency alone.
                share = steps or FINER.get((ring, variant), STEPS_PER_PERIOD[ring])
                step = period / share / (2 if halve else 1) * 0.97 ** attempt
                runs.append((point.vbp, point.vbn, _printed(step), _printed((RUN_PERIODS * period + 1e-9) * 1.5 ** attempt + late)))
            if by_variant:
                runs = [(*run, point.temp) for run, point in zip(runs, group)]
                temp = group[0].temp
            name = f"{ring}_{variant}" if by_variant else f"{ring}_{variant}_{temp:g}"
            jobs[name] = session(ring, netlists[variant], variant, temp, runs, precise, vreg=vreg, ramp=attempt > 0)
            plans[name] = list(zip(group, runs))
        outputs = spice.run_sessions(jobs, folder / f"window{attempt}", {n: len(p) for n, p in plans.items()},
                                     lambda raw: _measured(raw, last_node(raw)), threads)
        again, aborted = [], []
        for name, plan in plans.items():
            for (point, run), (measured, end) in zip(plan, outputs[name]):
                if end < run[3] * (1 - 1e-6):
                    aborted.append(point)
                elif measured is None:
                    again.append(point)
                else:
                    results[point] = (*measured, run[2])
        again += aborted
        if not again:
            return results
        waiting = again
    if allow_stopped and not aborted:
        return results
    if aborted:
        raise DataError(f"ngspice gave up on {len(aborted)} {ring} runs, the first {aborted[0]}")
    raise DataError(f"{len(waiting)} {ring} runs gave too few edges, the first {waiting[0]}")


# RECORDS
COLUMNS = ["ring", "variant", "temp_c", "code", "vbp_v", "vbn_v", "step_ps", "mhz", "ua"]


@dataclass(frozen=True)
class Record(Point):
    step_ps: float
    mhz: float
    ua: float


def measured_records(measured):
    """Records of run_points' results."""
    return [Record(p.ring, p.variant, p.temp, p.code, p.vbp, p.vbn, step * 1e12, mhz, ua)
            for p, (mhz, ua, step) in measured.items()]


def write_records(path, records, generator):
    rows = []
    for r in sorted(records, key=lambda r: (r.ring, r.variant, r.temp, -1 if r.code is None else r.code)):
        code = "" if r.code is None else str(r.code)
        rows.append(f"{r.ring},{r.variant},{r.temp:g},{code},{r.vbp:.4f},{r.vbn:.4f},{r.step_ps:.4f},"
                    f"{r.mhz:.9f},{r.ua:.5f}")
    auxiliary.write_generated(path, COLUMNS, rows, generator)


def read_records(path):
    records = []
    for number, fields in auxiliary.generated_rows(path, COLUMNS, DataError, "calibration data file"):
        ring, variant, temp, code, *values = fields
        if ring not in RINGS:
            raise DataError(f"{path} line {number} names no ring of ours: {ring!r}")
        try:
            library(variant)
            numbers = [float(v) for v in values]
            record = Record(ring, variant, float(temp), int(code) if code else None, *numbers)
        except (ValueError, DataError):
            raise DataError(f"{path} line {number} is garbled") from None
        if not (math.isfinite(record.mhz) and record.mhz > 0) or (ring == "aux") != (record.code is not None):
            raise DataError(f"{path} line {number} holds no usable frequency or code")
        records.append(record)
    return records


# TABLES
class Table:
    """Ring frequencies of one variant, by temperature and code, with a cubic spline in code of ln f."""

    def __init__(self, records, ring, variant):
        self.ring, self.variant = ring, variant
        self.points = {}
        for r in records:
            if r.ring == ring and r.variant == variant:
                if (r.temp, r.code) in self.points:
                    raise DataError(f"{ring} {variant} holds two runs at {r.temp:g} C, code {r.code}")
                self.points[(r.temp, r.code)] = r.mhz
        if not self.points:
            raise DataError(f"no {ring} runs of {variant}")
        self.temps = sorted({t for t, _ in self.points})
        self.splines = {}

    def codes(self, temp):
        return sorted(c for t, c in self.points if t == temp and c is not None)

    def mhz(self, temp, code=None):
        """The frequency at a temperature and code; codes between runs come from the spline."""
        if (temp, code) in self.points:
            return self.points[(temp, code)]
        if code is None:
            raise DataError(f"no {self.ring} run of {self.variant} at {temp:g} C")
        codes = self.codes(temp)
        if len(codes) < 2 or not codes[0] <= code <= codes[-1]:
            raise DataError(f"code {code} lies outside the {self.variant} runs at {temp:g} C")
        if temp not in self.splines:
            self.splines[temp] = CubicSpline(codes, [math.log(self.points[(temp, c)]) for c in codes])
        return float(math.exp(self.splines[temp](code)))

    def flat_code(self, low=20, high=80):
        """The code where A/T at high equals A/T at low, on the codes run at both.

        Only a crossing where the ratio falls as the code rises counts. At ff the ring also
        crosses the other way near code 0, where leakage carries the stage.
        """
        codes = sorted(set(self.codes(low)) & set(self.codes(high)))
        ratios = [(self.mhz(high, c) / (high + KELVIN)) / (self.mhz(low, c) / (low + KELVIN)) - 1 for c in codes]
        for k in range(len(codes) - 1):
            if ratios[k] > 0 >= ratios[k + 1]:
                return codes[k] + ratios[k] * (codes[k + 1] - codes[k]) / (ratios[k] - ratios[k + 1])
        raise DataError(f"the A/T ratio of {self.variant} does not fall through zero over codes {codes}")


# DATA SETS
def variants(extracted=True):
    return list(CORNERS) + [f"seed{s}" for s in SEEDS] + (["extracted"] if extracted else [])


def _estimates(ring, netlists, sizes, folder, threads):
    vbp, vbn = sizes
    points = []
    for variant in netlists:
        for temp in (20, 80):
            if ring == "main":
                points.append(Point(ring, variant, temp, None, vbp, vbn))
            else:
                points += [Point(ring, variant, temp, c, *code_biases(c, vbp, vbn)) for c in COARSE_CODES]
    # At fs and 80 C the ring stops at the lowest codes, so the estimates leave such codes out.
    return two_passes(ring, netlists, points, folder, threads)


def two_passes(ring, netlists, points, folder, threads=None):
    """Estimates of the points where the ring runs. A first pass over a long window finds each
    period roughly, and a second pass at a fixed step of a 400th of it finds it to a few parts
    in a thousand."""
    rough = run_points(ring, netlists, points, None, Path(folder) / "rough", threads, precise=False,
                       allow_stopped=True)
    periods = {p: 1e-6 / mhz for p, (mhz, _, _) in rough.items()}
    return run_points(ring, netlists, list(rough), periods, Path(folder) / "fine", threads, precise=False,
                      allow_stopped=True, steps=ESTIMATE_STEPS)


def estimated_period(estimates, point):
    """Period from the estimate runs: a spline in code of ln f at 20 and 80 C, linear in temperature between."""
    logs = []
    for temp in (20, 80):
        found = {p.code: mhz for p, (mhz, _, _) in estimates.items()
                 if p.ring == point.ring and p.variant == point.variant and p.temp == temp}
        if point.code is None:
            logs.append(math.log(found[None]))
            continue
        codes = sorted(found)
        if not codes[0] <= point.code <= codes[-1]:
            raise DataError(f"code {point.code} of {point.variant} lies outside its running estimate codes")
        logs.append(float(CubicSpline(codes, [math.log(found[c]) for c in codes])(point.code)))
    share = (point.temp - 20) / 60
    return 1e-6 / math.exp(logs[0] + share * (logs[1] - logs[0]))


def estimated_flat(estimates, variant):
    """The code where the estimates place the ring's flat point, or None where A/T never crosses."""
    records = [Record(p.ring, p.variant, p.temp, p.code, p.vbp, p.vbn, 0.0, mhz, ua)
               for p, (mhz, ua, _) in estimates.items() if p.ring == "aux" and p.variant == variant]
    try:
        return round(Table(records, "aux", variant).flat_code())
    except DataError:
        return None


def flattest_code(estimates, variant):
    """The running coarse code of least |A/T ratio|, for a ring with no flat point on the DAC line."""
    table = {(p.temp, p.code): mhz for p, (mhz, _, _) in estimates.items() if p.ring == "aux" and p.variant == variant}
    return min(running_codes(estimates, variant),
               key=lambda c: abs((table[(80, c)] / (80 + KELVIN)) / (table[(20, c)] / (20 + KELVIN)) - 1))


def running_codes(estimates, variant):
    """Coarse codes at which the ring ran in both estimate runs."""
    found = [{p.code for p in estimates if p.ring == "aux" and p.variant == variant and p.temp == t} for t in (20, 80)]
    return found[0] & found[1]


def plan(estimates, sizes, variants):
    """The grid: every main run, and the auxiliary codes of each variant with their temperatures."""
    vbp, vbn = sizes
    design = estimated_flat(estimates, "tt")
    if design is None:
        raise DataError("the ring has no flat point on the DAC line at tt")
    pair = (design, design + PAIR_STEP)
    points = []
    for variant in variants:
        points += [Point("main", variant, t, None, vbp, vbn) for t in TEMPS]
        if variant.startswith("seed"):
            grid = {c: SAMPLE_TEMPS for c in [design + o for o in SAMPLE_OFFSETS] + list(pair)}
        else:
            flat, offsets = estimated_flat(estimates, variant), NEAR_FLAT
            if flat is None:
                flat, offsets = flattest_code(estimates, variant), NEAR_FLATTEST
            flat = min(max(flat, -offsets[0]), CODES - 1 - offsets[-1])
            running = running_codes(estimates, variant)
            grid = {} if variant == "extracted" else {c: COARSE_TEMPS for c in COARSE_CODES if c in running}
            grid.update({c: TEMPS for c in [flat + o for o in offsets] + list(pair)})
        for code, temps in grid.items():
            points += [Point("aux", variant, t, code, *code_biases(code, vbp, vbn)) for t in temps]
    return points, design


def characterise(netlists, sizes, folder, threads=None):
    """The calibration data set and its convergence runs.

    netlists maps each ring to {variant: netlist}. Returns the records, the convergence records,
    the codes (the design code and each corner's flat code, as the estimate runs place them) and
    the grid points where the ring stopped.
    """
    folder = Path(folder)
    estimates = {}
    for ring in RINGS:
        estimates.update(_estimates(ring, netlists[ring], sizes, folder / "estimate" / ring, threads))
    points, design = plan(estimates, sizes, list(netlists["aux"]))

    data, checks = [], []
    for ring in RINGS:
        chosen = [p for p in points if p.ring == ring]
        periods = {p: estimated_period(estimates, p) for p in chosen}
        data += measured_records(run_points(ring, netlists[ring], chosen, periods, folder / "grid" / ring, threads,
                                   allow_stopped=True))
        halved = [p for p in chosen if p.variant in CORNERS and p.temp == 50 and p.code in (None, design)]
        checks += measured_records(run_points(ring, netlists[ring], halved, periods, folder / "halved" / ring, threads,
                                     halve=True))
    measured = {(r.ring, r.variant, r.temp, r.code) for r in data}
    stopped = [p for p in points if (p.ring, p.variant, p.temp, p.code) not in measured]
    codes = {"design": design}
    for variant in netlists["aux"]:
        flat = estimated_flat(estimates, variant)
        if flat is not None and not variant.startswith("seed"):
            codes[variant] = flat
    return data, checks, codes, stopped


def write_codes(path, codes, generator):
    lines = [f"# Generated by {generator}. Do not edit.",
             f"# Codes step V_BIASP down and V_BIASN up by {CODE_STEP * 1e3:g} mV, code {SIZED_CODE} at the sized biases."]
    lines += [f"{name} = {code}" for name, code in codes.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_codes(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None
    codes = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        name, _, value = (part.strip() for part in line.partition("="))
        if not value.isdigit() or not 0 <= int(value) < CODES:
            raise DataError(f"{path} line {number} is not a code")
        codes[name] = int(value)
    if "design" not in codes:
        raise DataError(f"{path} gives no design code")
    return codes


# SUPPLY
# VREG feeds both the rings and the DAC string, so a step in VREG scales the supply and
# both bias taps together.
SUPPLY_STEP = 5e-3
CALIBRATION_TEMPS = (25, 40, 60, 80)


def supply(netlists, records, codes, folder, threads=None, step=SUPPLY_STEP, check=False):
    """Runs at VREG (1 + step): the main ring at every corner and temperature, the design pair
    at every corner and the coarse codes at tt, at the calibration temperatures. With check, only
    the main ring and the design code at tt and 25 C, for a second step."""
    nominal = {(r.ring, r.variant, r.temp, r.code): r for r in records}
    design = codes["design"]
    wanted = {"main": {(corner, t, None) for corner in CORNERS for t in TEMPS}, "aux": set()}
    for corner in CORNERS:
        for t in CALIBRATION_TEMPS:
            wanted["aux"] |= {(corner, t, design), (corner, t, design + PAIR_STEP)}
    wanted["aux"] |= {("tt", t, c) for t in CALIBRATION_TEMPS for c in COARSE_CODES}
    if check:
        wanted = {"main": {("tt", 25, None)}, "aux": {("tt", 25, design)}}
    scale = 1 + step
    results = []
    for ring in RINGS:
        points, periods = [], {}
        for variant, temp, code in sorted(wanted[ring], key=str):
            base = nominal.get((ring, variant, temp, code))
            if base is None:
                raise DataError(f"no nominal {ring} run of {variant} at {temp} C, code {code}")
            point = Point(ring, variant, temp, code, round(base.vbp * scale, 6), round(base.vbn * scale, 6))
            points.append(point)
            periods[point] = 1e-6 / base.mhz
        measured = run_points(ring, netlists[ring], points, periods, Path(folder) / ring, threads, vreg=VREG * scale)
        results += measured_records(measured)
    return results


# MIDPOINTS
def midpoints(netlists, records, folder, threads=None):
    """Auxiliary runs halfway between the codes each corner has at every temperature, where
    the table has no run and fills in from its spline."""
    points, periods = [], {}
    for corner in CORNERS:
        table = Table(records, "aux", corner)
        full = sorted(set.intersection(*(set(table.codes(t)) for t in TEMPS)))
        if len(full) < 2:
            raise DataError(f"{corner} has fewer than two auxiliary codes at every temperature")
        for low, high in zip(full, full[1:]):
            if high - low < 2:
                continue
            code = (low + high) // 2
            sample = next(r for r in records if r.ring == "aux" and r.variant == corner and r.code == low)
            offset = (code - low) * CODE_STEP
            for temp in TEMPS:
                if code in table.codes(temp):
                    continue
                point = Point("aux", corner, temp, code, round(sample.vbp - offset, 6), round(sample.vbn + offset, 6))
                points.append(point)
                periods[point] = 1e-6 / table.mhz(temp, code)
    measured = run_points("aux", netlists, points, periods, Path(folder), threads)
    return measured_records(measured)


# PAIR RUNS
# Seeds of every corner's mismatch section that no rule is fitted on.
UNSEEN_SEEDS = (9, 10, 11, 12)
PAIR_TEMPS = (25, 40, 50, 60, 70, 80)
FEATURE_OFFSETS = (calibrate.FEATURE_OFFSETS["below"], calibrate.FEATURE_OFFSETS["between"])


def unseen_variants():
    return [f"{corner}_seed{seed}" for corner in CORNERS for seed in UNSEEN_SEEDS]


def feature_codes(pair):
    """The codes counted once at T0 besides a pair, one below it and one between its codes."""
    return tuple(pair[0] + offset for offset in FEATURE_OFFSETS)


def estimated_mhz(table, temp, code):
    """The table's frequency, or where its runs at temp do not reach the code, ln f interpolated in
    temperature between the nearest temperatures whose runs do."""
    reach = [t for t in table.temps if table.codes(t) and table.codes(t)[0] <= code <= table.codes(t)[-1]]
    if temp in reach:
        return table.mhz(temp, code)
    below = [t for t in reach if t < temp]
    above = [t for t in reach if t > temp]
    if not below or not above:
        raise DataError(f"no {table.variant} runs reach code {code} on both sides of {temp:g} C")
    low, high = below[-1], above[0]
    share = (temp - low) / (high - low)
    return math.exp((1 - share) * math.log(table.mhz(low, code)) + share * math.log(table.mhz(high, code)))


def pair_runs(netlists, sizes, records, variants, pair, folder, threads=None, main=True):
    """Runs of each variant at a pair of codes over PAIR_TEMPS and at the pair's feature codes at
    T0, with the main ring at every temperature where main is set. Each run's period comes from
    the nominal corner of its variant."""
    points, periods = {ring: [] for ring in RINGS}, {}
    for variant in variants:
        corner = library(variant)[0].removesuffix("_mm")
        if main:
            table = Table(records, "main", corner)
            for temp in TEMPS:
                point = Point("main", variant, temp, None, *sizes)
                points["main"].append(point)
                periods[point] = 1e-6 / table.mhz(temp)
        table = Table(records, "aux", corner)
        wanted = [(t, c) for t in PAIR_TEMPS for c in pair] + [(PAIR_TEMPS[0], c) for c in feature_codes(pair)]
        for temp, code in wanted:
            point = Point("aux", variant, temp, code, *code_biases(code, *sizes))
            points["aux"].append(point)
            periods[point] = 1e-6 / estimated_mhz(table, temp, code)
    found = []
    for ring in RINGS if main else ("aux",):
        measured = run_points(ring, netlists[ring], points[ring], periods, Path(folder) / ring, threads)
        found += measured_records(measured)
    return found


# STARVER SPLIT
# The sized ring with one starver held fully on and the other on the DAC line.
SPLIT_LINES = ("pmos", "nmos")
SPLIT_CODES = tuple(range(0, CODES, 8)) + (CODES - 1,)
SPLIT_TEMPS = (25, 60, 80)


def line_biases(line, code, vbp_sized, vbn_sized, vreg=VREG):
    """The taps of a code when only one starver follows the DAC line."""
    vbp, vbn = code_biases(code, vbp_sized, vbn_sized)
    if line == "pmos":
        return vbp, vreg
    if line == "nmos":
        return 0.0, vbn
    raise DataError(f"no starver line {line!r}")


def split_runs(netlists, sizes, line, folder, threads=None):
    """The auxiliary ring on one starver line at every corner, SPLIT_TEMPS and SPLIT_CODES, with its
    own two estimate passes. Returns the records and the points where the ring stopped."""
    folder = Path(folder)
    points = [Point("aux", corner, temp, code, *line_biases(line, code, *sizes))
              for corner in CORNERS for temp in SPLIT_TEMPS for code in SPLIT_CODES]
    fine = two_passes("aux", netlists, points, folder, threads)
    periods = {p: 1e-6 / mhz for p, (mhz, _, _) in fine.items()}
    found = run_points("aux", netlists, list(fine), periods, folder / "grid", threads, allow_stopped=True)
    return measured_records(found), [p for p in points if p not in found]
