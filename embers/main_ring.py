import functools
import math
import statistics
import time
from dataclasses import dataclass
from pathlib import Path

from embers import energy, optimise, ring, tdc

# LIMITS
# The budget gives 0.2 C to VREG moving between calibration and use, and the calibration study bounds that
# move at 0.61 mV, so the ring may read at most 0.2 / 0.61 C per mV of VREG.
SUPPLY_ALLOWED = 0.2 / 0.61
CURRENT_LIMIT = 20.0
CURVATURE_LIMIT = 0.3

# MISMATCH
# Over the 104 draws of attempt 2 the provisional ring's bend spread by at most 0.003 C rms within a corner
# (ff and fs), at an NMOS gate of 0.42 by 0.35 um. The allowance scales that as one over the root of the gate
# area.
MISMATCH_SIGMA = 0.003
MISMATCH_AREA = 0.42 * 0.35

# SEARCH SETTINGS
SEARCH_SEED = 11
RESTARTS = 20
ITERATIONS = 60
WINDOW_RANGE = (0.2, 50.0)
DRAWN_GRID = 0.01
WINDOW_GRID = 0.01
BENCHMARK_POINTS = 12


class SearchError(Exception):
    pass


# SEARCH PROBLEM
@dataclass(frozen=True)
class Evaluated:
    ring: ring.Ring
    window_us: float
    figures: ring.Figures
    conversion: energy.Conversion
    lsb: float
    current_ua: float
    bend: float
    allowance: float


class Search:
    """The main ring search, the least energy per conversion from 3.3 V at tt over flavour, cell, W, L, N and
    T_w, within the design LSB, the ring current, the bend bound and the supply sensitivity. extraction adds
    to the bend constraint an allowance for what extraction adds to the bend."""

    def __init__(self, model, surrogate, corner_factors, load=energy.NODE_LOAD_FF, extraction=0.0):
        self.model, self.surrogate, self.corner_factors, self.load = model, surrogate, corner_factors, load
        self.extraction = extraction
        self.seen = {}
        lengths = [length for flavour in ring.FLAVOURS for length in ring.drive_lengths(flavour)]
        self.space = optimise.Space(
            choices={"flavour": tuple(ring.FLAVOURS), "cell": ring.CELLS},
            ranges={"width": (ring.NARROWEST, 2 * ring.NARROWEST, "log"),
                    "length": (min(lengths), max(lengths), "log"),
                    "window_us": (*WINDOW_RANGE, "log")},
            odd={"stages": (9, 21)})

    def ring_of(self, point):
        """The point's ring, its length raised to the flavour's shortest where it lies below."""
        length = max(point["length"], ring.SHORTEST[point["flavour"]])
        return ring.Ring(point["flavour"], point["cell"], point["width"], length, int(point["stages"]))

    def evaluate(self, point):
        key = tuple(sorted(point.items()))
        if key not in self.seen:
            self.seen[key] = self._evaluate(point)
        return self.seen[key]

    def _evaluate(self, point):
        candidate = self.ring_of(point)
        figures = self.model.figures(candidate, load=self.load)
        low = min(self.model.mhz(candidate, t, load=self.load) for t in (20, 80))
        worst_ua = max(self.model.supply_ua(candidate, t, load=self.load) for t in (20, 80))
        window = point["window_us"] * 1e-6
        conversion = model_conversion(figures, candidate.stages, window)
        lsb = tdc.lsb(candidate.stages, low * 1e6 * window, figures.tc)
        allowance = 3 * MISMATCH_SIGMA * math.sqrt(MISMATCH_AREA / (candidate.width * candidate.length))
        return Evaluated(candidate, point["window_us"], figures, conversion, lsb,
                         worst_ua * self.corner_factors[(candidate.flavour, candidate.cell)],
                         self.surrogate.worst(candidate), allowance)

    def objective(self, point):
        return self.evaluate(point).conversion.nj

    def constraints(self, point):
        found = self.evaluate(point)
        return {"resolution": 1 - found.lsb / tdc.DESIGN_LSB,
                "current": 1 - found.current_ua / CURRENT_LIMIT,
                "bend": 1 - (found.bend + found.allowance + self.extraction) / CURVATURE_LIMIT,
                "supply": 1 - found.figures.c_per_mv / SUPPLY_ALLOWED,
                "length": point["length"] / ring.SHORTEST[point["flavour"]] - 1}

    def problem(self):
        return optimise.Problem(self.space, self.objective, self.constraints)


def model_conversion(figures, stages, window):
    """Energy per conversion at tt from 3.3 V on the model's figures, its short-circuit charge apart from the
    ring current."""
    period = 1 / (figures.mhz * 1e6)
    return energy.conversion(stages, figures.mhz, figures.tc,
                             (figures.dynamic_fj + figures.leakage_fj) * 1e-15 / ring.VREG / period,
                             figures.short_fj * 1e-15 / ring.VREG, window=window, vin=energy.VIN)


def corner_factors(runs):
    """The most any corner's supply current exceeds tt's at the same temperature, over the grid's rings of
    each flavour and cell."""
    table = {}
    for r in runs:
        if r.vreg == ring.VREG:
            table[(r.ring, r.variant, r.temp)] = r.ua
    factors = {}
    for (candidate, variant, temp), ua in table.items():
        typical = table.get((candidate, "tt", temp))
        if typical is None:
            raise SearchError(f"no tt run of {candidate.name} at {temp:g} C")
        key = (candidate.flavour, candidate.cell)
        factors[key] = max(factors.get(key, 1.0), ua / typical)
    return factors


@functools.cache
def searched(folder):
    """The search on a folder's committed runs, once a process, since embers size and its check repeat it."""
    return search(*load(folder)[:3])


def search(model, surrogate, factors, seed=SEARCH_SEED, restarts=RESTARTS, iterations=ITERATIONS, extraction=0.0):
    problem = Search(model, surrogate, factors, extraction=extraction)
    started = time.process_time()
    result = optimise.optimise(problem.problem(), seed, restarts=restarts, iterations=iterations)
    return problem, result, time.process_time() - started


def drawn(problem, point):
    """The optimum on the drawing grid, W and L rounded up, and T_w lengthened to hold the design LSB and rounded up
    to WINDOW_GRID."""
    snapped = dict(point)
    for name in ("width", "length"):
        snapped[name] = math.ceil(point[name] / DRAWN_GRID - 1e-9) * DRAWN_GRID
        snapped[name] = round(snapped[name], 2)
    snapped["length"] = max(snapped["length"], ring.SHORTEST[point["flavour"]])
    candidate = problem.ring_of(snapped)
    figures = problem.model.figures(candidate, load=problem.load)
    low = min(problem.model.mhz(candidate, t, load=problem.load) for t in (20, 80))
    snapped["window_us"] = math.ceil(tdc.periods_for(candidate.stages, figures.tc) / low / WINDOW_GRID) * WINDOW_GRID
    return snapped


def sizes_of(candidate):
    """[main] of the sizing file for a ring. The enable NAND is shared with the auxiliary ring, whose calibration
    data were taken with it, so [enable] keeps its sizes."""
    nmos, pmos = candidate.models
    width, length = candidate.width, candidate.length
    if candidate.cell != "starved":
        raise SearchError("the drawn ring's schematic holds the starved cell only")
    return {"main": {"stages": candidate.stages,
                     "inverter_n": {"model": nmos, "w": width, "l": length, "nf": 1},
                     "inverter_p": {"model": pmos, "w": ring.P_TO_N * width, "l": length, "nf": 1},
                     "starver_n": {"model": nmos, "w": width, "l": length, "nf": 1},
                     "starver_p": {"model": pmos, "w": ring.P_TO_N * width, "l": length, "nf": 1}}}


def load(folder, devices_folder="design/devices"):
    """The model with its capacitances, the surrogate and the corner factors from the committed runs."""
    folder = Path(folder)
    runs = ring.read_runs(folder / "grid.csv")
    model = ring.Model(ring.read_drive(folder / "drive.csv"), ring.thresholds(devices_folder))
    model.capacitances = {(flavour, cell): ring.fit_capacitance(model, runs, flavour, cell)
                          for flavour in ring.FLAVOURS for cell in ring.CELLS}
    return model, ring.Surrogate(runs), corner_factors(runs), runs


# REPORT
def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def _ring_cells(found):
    candidate = found.ring
    return [candidate.flavour, candidate.cell, f"{candidate.width:g}", f"{candidate.length:g}", str(candidate.stages)]


def figure_rows(problem, points):
    rows = []
    for label, point in points:
        found = problem.evaluate(point)
        figures = found.figures
        rows.append([label] + _ring_cells(found) + [
            f"{figures.mhz:.1f}", f"{found.current_ua:.1f}", f"{figures.tc * 100:+.3f}", f"{figures.khz_per_c:+.0f}",
            f"{figures.c_per_mv:.3f}", f"{found.bend + found.allowance:.3f}", f"{found.window_us:.2f}", f"{found.lsb:.3f}",
            f"{found.conversion.nj:.3f}"])
    return rows


FIGURE_HEADER = ["point", "flavour", "cell", "W, um", "L, um", "N", "MHz at 50 C", "worst uA", "TC, %/C", "kHz/C",
                 "C per mV", "bend and allowance, C", "T_w, us", "LSB, C", "E at 3.3 V, nJ"]


def report(folder, benchmark=False):
    model, surrogate, factors, _ = load(folder)
    problem, result, seconds = search(model, surrogate, factors)
    chosen = drawn(problem, result.point)
    out = [f"Main ring search, seed {SEARCH_SEED}: {result.restarts} restarts of at most {ITERATIONS} steps, "
           f"{result.evaluations} model evaluations in {seconds:.1f} s of processor time.", ""]
    out += ["## Capacitance fit", "",
            _table(["flavour", "cell", "delay, fF/um2", "delay, fF/um", "delay TC, ppm/K", "charge, fF/um2", "charge, fF/um"],
                   [[flavour, cell, f"{fit.delay_gate:.2f}", f"{fit.delay_drain:.2f}", f"{fit.delay_tc * 1e6:+.0f}",
                     f"{fit.charge_gate:.2f}", f"{fit.charge_drain:.2f}"]
                    for (flavour, cell), fit in model.capacitances.items()]), ""]
    out += ["## Optimum and drawn ring", "",
            _table(FIGURE_HEADER, figure_rows(problem, [("optimum", result.point), ("drawn", chosen)])), ""]
    found = problem.evaluate(chosen)
    parts = found.conversion
    periods = found.figures.mhz * found.window_us
    truncation = tdc.truncations(found.ring.stages, periods, found.figures.tc)
    out += ["## Energy of the drawn ring at tt, 3.3 V", "",
            _table(["part", "nJ"], [["ring over t_s and T_w", f"{parts.ring_nj:.3f}"], ["LDO quiescent", f"{parts.ldo_nj:.3f}"],
                                     ["short circuit, counter and latches", f"{parts.core_nj:.3f}"],
                                     ["total", f"{parts.nj:.3f}"]]), "",
            f"Its window holds {periods:.0f} periods at 50 C, {tdc.codes(found.ring.stages, periods):.0f} codes, a "
            f"{tdc.counter_bits(periods)}-bit count with one bit of margin, and the two truncations leave "
            f"{truncation['rms']:.3f} C rms. Over T_cal it counts {found.figures.mhz * 1e6 * tdc.T_CAL:.0f} periods, "
            f"{tdc.counter_bits(found.figures.mhz * 1e6 * tdc.T_CAL)} bits.", ""]
    kappas = surrogate.kappas(found.ring)
    out += ["## Predicted bend of the drawn ring", "",
            _table(["corner", "kappa, 1/K", "worst error, C"],
                   [[corner, f"{kappas[corner]:+.2e}", f"{ring.worst(errors):+.3f}"]
                    for corner, errors in surrogate.errors(found.ring).items()]), ""]
    out += ["## Local minima", "",
            _table(FIGURE_HEADER, figure_rows(problem, [(f"restart {k + 1}", point)
                                                        for k, (point, _) in enumerate(result.minima)]))]
    if benchmark:
        grid_problem = Search(model, surrogate, factors)
        started = time.process_time()
        plain = optimise.grid_search(grid_problem.problem(), BENCHMARK_POINTS)
        spent = time.process_time() - started
        out += ["", "## Plain grid search", "",
                f"{BENCHMARK_POINTS} points on each range and every odd stage count: {plain.evaluations} model "
                f"evaluations in {spent:.1f} s of processor time.", "",
                _table(FIGURE_HEADER, figure_rows(grid_problem, [("grid optimum", plain.point)]))]
    return "\n".join(out) + "\n"


# CHECK RUNS
# Seeds 501 to 540 draw the chosen ring's mismatch. No earlier run of the project used them, and nothing
# is chosen on them.
TYPICAL_SEEDS = tuple(range(501, 521))
WORST_SEEDS = tuple(range(521, 541))
SUPPLY_TEMPS = (20, 50, 80)
SUPPLY_STEP = 0.01


def chosen_ring(sizes):
    """The Ring that a sizing file's [main] holds, which must be the starved cell at one length and a PMOS twice
    the NMOS width."""
    main = sizes.get("main", {})
    if any(key not in main for key in ("stages", "inverter_n", "inverter_p", "starver_n", "starver_p")):
        raise SearchError("the sizing file's [main] lacks the stage count or a device")
    nmos, pmos = main["inverter_n"], main["inverter_p"]
    flavour = next((f for f, models in ring.FLAVOURS.items() if models == (nmos["model"], pmos["model"])), None)
    if flavour is None:
        raise SearchError(f"[main] pairs {nmos['model']} with {pmos['model']}, which the ring model does not hold")
    expected = sizes_of(ring.Ring(flavour, "starved", nmos["w"], nmos["l"], main["stages"]))
    if any(main[key] != expected["main"][key] for key in expected["main"] if key != "stages"):
        raise SearchError("[main] is not a starved ring of one length with the PMOS twice the NMOS width")
    return ring.Ring(flavour, "starved", nmos["w"], nmos["l"], main["stages"])


def check_runs(candidate, netlist, folder, threads=None, draws=True):
    """The chosen ring at the five corners, then, with draws, its mismatch draws at tt and at the corner of the
    largest bend, and its supply gain at the corners."""
    folder = Path(folder)
    netlists = {candidate: netlist}
    corners = ring.run([candidate], ring.CORNERS, folder / "corners", threads=threads, netlists=netlists)
    drawn = []
    if draws:
        corner = worst_corner(corner_bends(corners, candidate))
        variants = [f"tt_seed{s}" for s in TYPICAL_SEEDS] + [f"{corner}_seed{s}" for s in WORST_SEEDS]
        drawn = ring.run([candidate], variants, folder / "draws", threads=threads, netlists=netlists)
    supply = ring.run([candidate], ring.CORNERS, folder / "supply", temps=SUPPLY_TEMPS,
                      vregs=(ring.VREG - SUPPLY_STEP, ring.VREG + SUPPLY_STEP), threads=threads, netlists=netlists)
    return corners + drawn + supply


def worst_corner(bends):
    """The corner of the largest bend, the first in CORNERS on a tie."""
    if not bends:
        raise SearchError("no corner to take the worst of")
    return max(sorted(bends, key=ring.CORNERS.index), key=lambda corner: abs(ring.worst(bends[corner])))


def reference_runs(folder, threads=None):
    """The baseline and the prototype rings at tt, their supply gain included; their bend comes from the grid."""
    return ring.run(list(REFERENCES.values()), ("tt",), Path(folder) / "references", temps=SUPPLY_TEMPS,
                    vregs=(ring.VREG - SUPPLY_STEP, ring.VREG, ring.VREG + SUPPLY_STEP), threads=threads)


SIGNOFF_CORNERS = {"tt": ("tt", 25), "ss_cold": ("ss", 20), "ff_hot": ("ff", 80)}
BASELINE = ring.Ring("svt", "inverter", 0.42, 0.15, 15)
REFERENCES = {"baseline": BASELINE,
              "provisional, starved low-Vt": ring.Ring("lvt", "starved", 0.42, 0.35, 15),
              "low-Vt inverters": ring.Ring("lvt", "inverter", 0.42, 0.35, 15)}


# STUDY
def _by(runs):
    return {(r.ring, r.variant, r.temp, r.vreg): r for r in runs}


def run_at(table, candidate, variant, temp, vreg=ring.VREG):
    found = table.get((candidate, variant, temp, vreg))
    if found is None:
        raise SearchError(f"no run of {candidate.name} at {variant}, {temp:g} C, {vreg:g} V")
    return found


def measured(runs, candidate, variant="tt"):
    """ngspice figures of a ring at a variant: frequency and current at 20, 50 and 80 C, the chord's TC and
    kHz/C, the supply gain at 50 C and its C per mV."""
    table = _by(runs)

    def at(temp, vreg=ring.VREG):
        return run_at(table, candidate, variant, temp, vreg)

    khz = (at(80).mhz - at(20).mhz) / 60 * 1e3
    tc = khz / 1e3 / at(50).mhz
    up, down = at(50, ring.VREG + SUPPLY_STEP), at(50, ring.VREG - SUPPLY_STEP)
    supply = (up.mhz - down.mhz) / (2 * SUPPLY_STEP * at(50).mhz)
    return {"mhz": {t: at(t).mhz for t in SUPPLY_TEMPS}, "ua": {t: at(t).ua for t in SUPPLY_TEMPS}, "tc": tc,
            "khz_per_c": khz, "supply": supply, "c_per_mv": supply * 1e-3 / abs(tc)}


def conversion_of(figures, stages, resolution):
    """Energy per conversion at tt from 3.3 V through the energy equation, from measured figures."""
    low = min(figures["mhz"][20], figures["mhz"][80])
    window = tdc.window(stages, figures["tc"], low, resolution)
    return energy.conversion(stages, figures["mhz"][50], figures["tc"], figures["ua"][50] * 1e-6, 0.0, resolution,
                             window=window, vin=energy.VIN)


def draw_spread(runs, candidate, variants):
    """Over the draws, at the temperature where mean plus or minus 3 sigma of the bend reaches furthest: that
    reach, the mean and sigma, and the draw and temperature of the largest error."""
    table = ring.bends([r for r in runs if r.ring == candidate and r.variant in variants])
    errors = [table[(candidate, v)] for v in variants if (candidate, v) in table]
    if len(errors) < 2:
        raise SearchError(f"{len(errors)} draws of {candidate.name} give no spread")
    if any(set(e) != set(errors[0]) for e in errors):
        raise SearchError(f"the draws of {candidate.name} were not run at the same temperatures")
    rows = []
    for temp in sorted(errors[0]):
        values = [e[temp] for e in errors]
        mean, sigma = statistics.fmean(values), statistics.stdev(values)
        rows.append((max(abs(mean - 3 * sigma), abs(mean + 3 * sigma)), temp, mean, sigma))
    reach, temp, mean, sigma = max(rows)
    largest = max((abs(error), variant, temp) for (_, variant), errors in table.items() for temp, error in errors.items())
    return {"reach": reach, "temp": temp, "mean": mean, "sigma": sigma, "count": len(errors),
            "worst_draw": largest[1], "worst_temp": largest[2], "worst": largest[0]}


def extraction_shift(schematic, extracted):
    """The most extraction raises the bend's size at any corner, from {corner: errors} of both views."""
    if set(schematic) != set(extracted) or not schematic:
        raise SearchError("the schematic and extracted runs hold different corners")
    return max(abs(ring.worst(extracted[c])) - abs(ring.worst(schematic[c])) for c in schematic)


def corner_bends(runs, candidate):
    """{corner: errors} of a ring's runs at the five corners."""
    table = ring.bends([r for r in runs if r.ring == candidate and r.variant in ring.CORNERS])
    missing = [c for c in ring.CORNERS if (candidate, c) not in table]
    if missing:
        raise SearchError(f"no runs of {candidate.name} at {missing[0]}")
    return {corner: table[(candidate, corner)] for corner in ring.CORNERS}


def study(folder, sizes):
    folder = Path(folder)
    model, surrogate, factors, grid_runs = load(folder)
    candidate = chosen_ring(sizes)
    schematic = ring.read_runs(folder / "chosen_schematic.csv")
    extracted_path = folder / "chosen_extracted.csv"
    extracted = ring.read_runs(extracted_path) if extracted_path.exists() else None
    grid_bends = ring.bends(grid_runs)
    out = [f"Chosen ring {candidate.name}, schematic runs in chosen_schematic.csv"
           + (", extracted runs in chosen_extracted.csv." if extracted else ", no extracted runs yet."), ""]

    # rings side by side
    rows = []
    views = [("chosen", "schematic", candidate, schematic)]
    if extracted:
        views.append(("chosen", "extracted", candidate, extracted))
    views += [(label, "schematic", reference, schematic) for label, reference in REFERENCES.items()]
    for label, view, reference, runs in views:
        figures = measured(runs, reference)
        if reference == candidate:
            bend = max(abs(ring.worst(e)) for e in corner_bends(runs, candidate).values())
        else:
            bend = max(abs(ring.worst(grid_bends[(reference, c)])) for c in ring.CORNERS)
        fine, coarse = (conversion_of(figures, reference.stages, r).nj for r in (tdc.DESIGN_LSB, tdc.LIMIT_LSB))
        rows.append([label, view, f"{figures['mhz'][20]:.1f}", f"{figures['mhz'][80]:.1f}", f"{figures['ua'][20]:.1f}",
                     f"{figures['ua'][80]:.1f}", f"{figures['tc'] * 100:+.3f}", f"{figures['khz_per_c']:+.0f}",
                     f"{figures['supply'] * 100:.0f}", f"{figures['c_per_mv']:.3f}", f"{bend:.3f}", f"{fine:.3f}",
                     f"{coarse:.3f}"])
    out += ["## Rings at tt, from 1.8 V", "",
            _table(["ring", "netlist", "MHz at 20 C", "MHz at 80 C", "uA at 20 C", "uA at 80 C", "TC, %/C", "kHz/C",
                    "supply gain, %/V", "C per mV", "bend over five corners, C", "E at 0.1 C, nJ", "E at 0.5 C, nJ"],
                   rows), ""]

    # chosen ring at the corners
    rows = []
    for view, runs in [("schematic", schematic)] + ([("extracted", extracted)] if extracted else []):
        bends = corner_bends(runs, candidate)
        table = _by(runs)
        for corner in ring.CORNERS:
            low, high = (run_at(table, candidate, corner, t) for t in (20, 80))
            errors = bends[corner]
            rows.append([view, corner, f"{low.mhz:.2f}", f"{high.mhz:.2f}", f"{low.ua:.2f}", f"{high.ua:.2f}",
                         f"{(high.mhz - low.mhz) / 60 * 1e3:+.1f}", f"{ring.kappa(errors):+.2e}", f"{ring.worst(errors):+.3f}"])
    out += ["## The chosen ring at each corner", "",
            _table(["netlist", "corner", "MHz at 20 C", "MHz at 80 C", "uA at 20 C", "uA at 80 C", "kHz/C", "kappa, 1/K",
                    "bend, C"], rows), ""]

    # draws
    variants = sorted({r.variant for r in schematic if "_seed" in r.variant})
    groups = {}
    for variant in variants:
        groups.setdefault(variant.split("_seed")[0], []).append(variant)
    rows = []
    for corner, members in groups.items():
        spread = draw_spread(schematic, candidate, members)
        rows.append([corner, spread["count"], f"{spread['mean']:+.3f}", f"{spread['sigma']:.4f}", f"{spread['temp']:g}",
                     f"{spread['reach']:.3f}", f"{spread['worst']:.3f} ({spread['worst_draw']}, {spread['worst_temp']:g} C)"])
    out += ["## Bend over mismatch draws", "",
            "At each set's temperature of furthest reach, the mean and sigma of the error with T_A1 exact and T1 "
            f"{ring.T1} C, and mean plus or minus 3 sigma against the {CURVATURE_LIMIT} C bound.", "",
            _table(["corner", "draws", "mean, C", "sigma, C", "at, C", "3 sigma reach, C", "largest, C"], rows), ""]

    # energy at the sign-off corners
    rows = []
    for view, runs in [("schematic", schematic)] + ([("extracted", extracted)] if extracted else []):
        table = _by(runs)
        for corner, (process, temp) in SIGNOFF_CORNERS.items():
            low, high, here = (run_at(table, candidate, process, t) for t in (20, 80, temp))
            tc = (high.mhz - low.mhz) / 60 / here.mhz
            window = tdc.window(candidate.stages, tc, min(low.mhz, high.mhz))
            found = energy.conversion(candidate.stages, here.mhz, tc, here.ua * 1e-6, 0.0, corner=corner, window=window)
            rows.append([view, corner, f"{found.vin:g}", f"{here.mhz:.2f}", f"{here.ua:.2f}", f"{found.settle * 1e6:.2f}",
                         f"{window * 1e6:.2f}", f"{found.nj:.3f}"])
    out += ["## Energy per conversion at the sign-off corners", "",
            "The ring's measured current and frequency at the corner's temperature, its own corner's chord for TC, "
            "T_w for the design LSB, and the LDO's t_s and I_q at that corner.", "",
            _table(["netlist", "corner", "VIN, V", "MHz", "uA", "t_s, us", "T_w, us", "E, nJ"], rows), ""]

    # search with the extraction shift
    if extracted:
        shift = extraction_shift(corner_bends(schematic, candidate), corner_bends(extracted, candidate))
        try:
            _, result, _ = search(model, surrogate, factors, extraction=shift)
            verdict = f"its optimum is {result.point}, at {result.value:.3f} nJ."
        except optimise.OptimiseError as error:
            verdict = f"{error}."
        out += ["## The search with the extraction shift", "",
                f"Extraction raises the chosen ring's bend by up to {shift:.3f} C over the five corners. Carried as an "
                f"allowance in the bend constraint, with seed {SEARCH_SEED}, {verdict}", ""]

    # model against ngspice
    problem = Search(model, surrogate, factors, load=0.0)
    predicted = problem.model.figures(candidate)
    figures = measured(schematic, candidate)
    point = {"flavour": candidate.flavour, "cell": candidate.cell, "width": candidate.width, "length": candidate.length,
             "stages": candidate.stages, "window_us": 1.0}
    point["window_us"] = drawn(problem, point)["window_us"]
    found = problem.evaluate(point)
    out += ["## Embers against ngspice, tt, schematic, no core load", "",
            _table(["figure", "Embers", "ngspice"],
                   [["MHz at 50 C", f"{predicted.mhz:.2f}", f"{figures['mhz'][50]:.2f}"],
                    ["uA at 50 C", f"{predicted.ua:.2f}", f"{figures['ua'][50]:.2f}"],
                    ["kHz/C", f"{predicted.khz_per_c:+.1f}", f"{figures['khz_per_c']:+.1f}"],
                    ["supply gain, %/V", f"{predicted.supply * 100:.1f}", f"{figures['supply'] * 100:.1f}"],
                    ["C per mV", f"{predicted.c_per_mv:.3f}", f"{figures['c_per_mv']:.3f}"],
                    ["E at 0.1 C, nJ", f"{found.conversion.nj:.3f}",
                     f"{conversion_of(figures, candidate.stages, tdc.DESIGN_LSB).nj:.3f}"],
                    ["worst bend over corners, C", f"{surrogate.worst(candidate):.3f}",
                     f"{max(abs(ring.worst(e)) for e in corner_bends(schematic, candidate).values()):.3f}"]])]
    return "\n".join(out) + "\n"
