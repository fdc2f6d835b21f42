import functools
import math
import time
from dataclasses import dataclass
from pathlib import Path

from embers import energy, optimise, ring_model, tdc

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


class SearchError(Exception):
    pass


# SEARCH PROBLEM
@dataclass(frozen=True)
class Evaluated:
    ring: ring_model.Ring
    window_us: float
    figures: ring_model.Figures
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
        lengths = [length for flavour in ring_model.FLAVOURS for length in ring_model.drive_lengths(flavour)]
        self.space = optimise.Space(
            choices={"flavour": tuple(ring_model.FLAVOURS), "cell": ring_model.CELLS},
            ranges={"width": (ring_model.NARROWEST, 2 * ring_model.NARROWEST, "log"),
                    "length": (min(lengths), max(lengths), "log"),
                    "window_us": (*WINDOW_RANGE, "log")},
            odd={"stages": (9, 21)})

    def ring_of(self, point):
        """The point's ring, its length raised to the flavour's shortest where it lies below."""
        length = max(point["length"], ring_model.SHORTEST[point["flavour"]])
        return ring_model.Ring(point["flavour"], point["cell"], point["width"], length, int(point["stages"]))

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
                "length": point["length"] / ring_model.SHORTEST[point["flavour"]] - 1}

    def problem(self):
        return optimise.Problem(self.space, self.objective, self.constraints)


def model_conversion(figures, stages, window):
    """Energy per conversion at tt from 3.3 V on the model's figures, its short-circuit charge apart from the
    ring current."""
    period = 1 / (figures.mhz * 1e6)
    return energy.conversion(stages, figures.mhz, figures.tc,
                             (figures.dynamic_fj + figures.leakage_fj) * 1e-15 / ring_model.VREG / period,
                             figures.short_fj * 1e-15 / ring_model.VREG, window=window, vin=energy.VIN)


def corner_factors(runs):
    """The most any corner's supply current exceeds tt's at the same temperature, over the grid's rings of
    each flavour and cell."""
    table = {}
    for r in runs:
        if r.vreg == ring_model.VREG:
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
    """The search on a folder's committed runs, once a process, since embers size, its check and the search's
    report each need it."""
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
    snapped["length"] = max(snapped["length"], ring_model.SHORTEST[point["flavour"]])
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
                     "inverter_p": {"model": pmos, "w": ring_model.P_TO_N * width, "l": length, "nf": 1},
                     "starver_n": {"model": nmos, "w": width, "l": length, "nf": 1},
                     "starver_p": {"model": pmos, "w": ring_model.P_TO_N * width, "l": length, "nf": 1}}}


def load(folder, devices_folder="design/devices"):
    """The model with its capacitances, the surrogate and the corner factors from the committed runs."""
    folder = Path(folder)
    runs = ring_model.read_runs(folder / "grid.csv")
    model = ring_model.Model(ring_model.read_drive(folder / "drive.csv"), ring_model.thresholds(devices_folder))
    model.capacitances = {(flavour, cell): ring_model.fit_capacitance(model, runs, flavour, cell)
                          for flavour in ring_model.FLAVOURS for cell in ring_model.CELLS}
    return model, ring_model.Surrogate(runs), corner_factors(runs), runs


def chosen_ring(sizes):
    """The Ring that a sizing file's [main] holds, which must be the starved cell at one length and a PMOS twice
    the NMOS width."""
    main = sizes.get("main", {})
    if any(key not in main for key in ("stages", "inverter_n", "inverter_p", "starver_n", "starver_p")):
        raise SearchError("the sizing file's [main] lacks the stage count or a device")
    nmos, pmos = main["inverter_n"], main["inverter_p"]
    flavour = next((f for f, models in ring_model.FLAVOURS.items() if models == (nmos["model"], pmos["model"])), None)
    if flavour is None:
        raise SearchError(f"[main] pairs {nmos['model']} with {pmos['model']}, which the ring model does not hold")
    expected = sizes_of(ring_model.Ring(flavour, "starved", nmos["w"], nmos["l"], main["stages"]))
    if any(main[key] != expected["main"][key] for key in expected["main"] if key != "stages"):
        raise SearchError("[main] is not a starved ring of one length with the PMOS twice the NMOS width")
    return ring_model.Ring(flavour, "starved", nmos["w"], nmos["l"], main["stages"])
