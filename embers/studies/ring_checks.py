import statistics
import time
from pathlib import Path

from embers import energy, optimise, ring_model, ring_search, tdc
from embers.studies.die_tables import markdown

BENCHMARK_POINTS = 12


# REPORT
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
    problem, result, seconds = ring_search.searched(str(Path(folder).resolve()))
    model, surrogate, factors = problem.model, problem.surrogate, problem.corner_factors
    chosen = ring_search.drawn(problem, result.point)
    out = [f"Main ring search, seed {ring_search.SEARCH_SEED}: {result.restarts} restarts of at most "
           f"{ring_search.ITERATIONS} steps, "
           f"{result.evaluations} model evaluations in {seconds:.1f} s of processor time.", ""]
    out += ["## Capacitance fit", "",
            markdown(["flavour", "cell", "delay, fF/um2", "delay, fF/um", "delay TC, ppm/K", "charge, fF/um2", "charge, fF/um"],
                     [[flavour, cell, f"{fit.delay_gate:.2f}", f"{fit.delay_drain:.2f}", f"{fit.delay_tc * 1e6:+.0f}",
                       f"{fit.charge_gate:.2f}", f"{fit.charge_drain:.2f}"]
                      for (flavour, cell), fit in model.capacitances.items()]), ""]
    out += ["## Optimum and drawn ring", "",
            markdown(FIGURE_HEADER, figure_rows(problem, [("optimum", result.point), ("drawn", chosen)])), ""]
    found = problem.evaluate(chosen)
    parts = found.conversion
    periods = found.figures.mhz * found.window_us
    truncation = tdc.truncations(found.ring.stages, periods, found.figures.tc)
    out += ["## Energy of the drawn ring at tt, 3.3 V", "",
            markdown(["part", "nJ"], [["ring over t_s and T_w", f"{parts.ring_nj:.3f}"],
                                      ["LDO quiescent", f"{parts.ldo_nj:.3f}"],
                                      ["short circuit, counter and latches", f"{parts.core_nj:.3f}"],
                                      ["total", f"{parts.nj:.3f}"]]), "",
            f"Its window holds {periods:.0f} periods at 50 C, {tdc.codes(found.ring.stages, periods):.0f} codes, a "
            f"{tdc.counter_bits(periods)}-bit count with one bit of margin, and the two truncations leave "
            f"{truncation['rms']:.3f} C rms. Over T_cal it counts {found.figures.mhz * 1e6 * tdc.T_CAL:.0f} periods, "
            f"{tdc.counter_bits(found.figures.mhz * 1e6 * tdc.T_CAL)} bits.", ""]
    kappas = surrogate.kappas(found.ring)
    out += ["## Predicted bend of the drawn ring", "",
            markdown(["corner", "kappa, 1/K", "worst error, C"],
                     [[corner, f"{kappas[corner]:+.2e}", f"{ring_model.worst(errors):+.3f}"]
                      for corner, errors in surrogate.errors(found.ring).items()]), ""]
    out += ["## Local minima", "",
            markdown(FIGURE_HEADER, figure_rows(problem, [(f"restart {k + 1}", point)
                                                          for k, (point, _) in enumerate(result.minima)]))]
    if benchmark:
        grid_problem = ring_search.Search(model, surrogate, factors)
        started = time.process_time()
        plain = optimise.grid_search(grid_problem.problem(), BENCHMARK_POINTS)
        spent = time.process_time() - started
        out += ["", "## Plain grid search", "",
                f"{BENCHMARK_POINTS} points on each range and every odd stage count: {plain.evaluations} model "
                f"evaluations in {spent:.1f} s of processor time.", "",
                markdown(FIGURE_HEADER, figure_rows(grid_problem, [("grid optimum", plain.point)]))]
    return "\n".join(out) + "\n"


# CHECK RUNS
# Seeds 501 to 540 draw the chosen ring's mismatch. No earlier run of the project used them, and nothing
# is chosen on them.
TYPICAL_SEEDS = tuple(range(501, 521))
WORST_SEEDS = tuple(range(521, 541))
SUPPLY_TEMPS = (20, 50, 80)
SUPPLY_STEP = 0.01


def check_runs(candidate, netlist, folder, threads=None, draws=True):
    """The chosen ring at the five corners, then, with draws, its mismatch draws at tt and at the corner of the
    largest bend, and its supply gain at the corners."""
    folder = Path(folder)
    netlists = {candidate: netlist}
    corners = ring_model.run([candidate], ring_model.CORNERS, folder / "corners", threads=threads, netlists=netlists)
    drawn = []
    if draws:
        corner = worst_corner(corner_bends(corners, candidate))
        variants = [f"tt_seed{s}" for s in TYPICAL_SEEDS] + [f"{corner}_seed{s}" for s in WORST_SEEDS]
        drawn = ring_model.run([candidate], variants, folder / "draws", threads=threads, netlists=netlists)
    supply = ring_model.run([candidate], ring_model.CORNERS, folder / "supply", temps=SUPPLY_TEMPS,
                            vregs=(ring_model.VREG - SUPPLY_STEP, ring_model.VREG + SUPPLY_STEP), threads=threads,
                            netlists=netlists)
    return corners + drawn + supply


def worst_corner(bends):
    """The corner of the largest bend, the first in CORNERS on a tie."""
    if not bends:
        raise ring_search.SearchError("no corner to take the worst of")
    return max(sorted(bends, key=ring_model.CORNERS.index), key=lambda corner: abs(ring_model.worst(bends[corner])))


def reference_runs(folder, threads=None):
    """The baseline and the prototype rings at tt, their supply gain included; their bend comes from the grid."""
    return ring_model.run(list(REFERENCES.values()), ("tt",), Path(folder) / "references", temps=SUPPLY_TEMPS,
                          vregs=(ring_model.VREG - SUPPLY_STEP, ring_model.VREG, ring_model.VREG + SUPPLY_STEP),
                          threads=threads)


SIGNOFF_CORNERS = {"tt": ("tt", 25), "ss_cold": ("ss", 20), "ff_hot": ("ff", 80)}
BASELINE = ring_model.Ring("svt", "inverter", 0.42, 0.15, 15)
REFERENCES = {"baseline": BASELINE,
              "provisional, starved low-Vt": ring_model.Ring("lvt", "starved", 0.42, 0.35, 15),
              "low-Vt inverters": ring_model.Ring("lvt", "inverter", 0.42, 0.35, 15)}


# STUDY
def _by(runs):
    return {(r.ring, r.variant, r.temp, r.vreg): r for r in runs}


def run_at(table, candidate, variant, temp, vreg=ring_model.VREG):
    found = table.get((candidate, variant, temp, vreg))
    if found is None:
        raise ring_search.SearchError(f"no run of {candidate.name} at {variant}, {temp:g} C, {vreg:g} V")
    return found


def measured(runs, candidate, variant="tt"):
    """ngspice figures of a ring at a variant: frequency and current at 20, 50 and 80 C, the chord's TC and
    kHz/C, the supply gain at 50 C and its C per mV."""
    table = _by(runs)

    def at(temp, vreg=ring_model.VREG):
        return run_at(table, candidate, variant, temp, vreg)

    khz = (at(80).mhz - at(20).mhz) / 60 * 1e3
    tc = khz / 1e3 / at(50).mhz
    up, down = at(50, ring_model.VREG + SUPPLY_STEP), at(50, ring_model.VREG - SUPPLY_STEP)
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
    table = ring_model.bends([r for r in runs if r.ring == candidate and r.variant in variants])
    errors = [table[(candidate, v)] for v in variants if (candidate, v) in table]
    if len(errors) < 2:
        raise ring_search.SearchError(f"{len(errors)} draws of {candidate.name} give no spread")
    if any(set(e) != set(errors[0]) for e in errors):
        raise ring_search.SearchError(f"the draws of {candidate.name} were not run at the same temperatures")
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
        raise ring_search.SearchError("the schematic and extracted runs hold different corners")
    return max(abs(ring_model.worst(extracted[c])) - abs(ring_model.worst(schematic[c])) for c in schematic)


def corner_bends(runs, candidate):
    """{corner: errors} of a ring's runs at the five corners."""
    table = ring_model.bends([r for r in runs if r.ring == candidate and r.variant in ring_model.CORNERS])
    missing = [c for c in ring_model.CORNERS if (candidate, c) not in table]
    if missing:
        raise ring_search.SearchError(f"no runs of {candidate.name} at {missing[0]}")
    return {corner: table[(candidate, corner)] for corner in ring_model.CORNERS}


def study(folder, sizes):
    folder = Path(folder)
    model, surrogate, factors, grid_runs = ring_search.load(folder)
    candidate = ring_search.chosen_ring(sizes)
    schematic = ring_model.read_runs(folder / "chosen_schematic.csv")
    extracted_path = folder / "chosen_extracted.csv"
    extracted = ring_model.read_runs(extracted_path) if extracted_path.exists() else None
    grid_bends = ring_model.bends(grid_runs)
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
            bend = max(abs(ring_model.worst(e)) for e in corner_bends(runs, candidate).values())
        else:
            bend = max(abs(ring_model.worst(grid_bends[(reference, c)])) for c in ring_model.CORNERS)
        fine, coarse = (conversion_of(figures, reference.stages, r).nj for r in (tdc.DESIGN_LSB, tdc.LIMIT_LSB))
        rows.append([label, view, f"{figures['mhz'][20]:.1f}", f"{figures['mhz'][80]:.1f}", f"{figures['ua'][20]:.1f}",
                     f"{figures['ua'][80]:.1f}", f"{figures['tc'] * 100:+.3f}", f"{figures['khz_per_c']:+.0f}",
                     f"{figures['supply'] * 100:.0f}", f"{figures['c_per_mv']:.3f}", f"{bend:.3f}", f"{fine:.3f}",
                     f"{coarse:.3f}"])
    out += ["## Rings at tt, from 1.8 V", "",
            markdown(["ring", "netlist", "MHz at 20 C", "MHz at 80 C", "uA at 20 C", "uA at 80 C", "TC, %/C", "kHz/C",
                      "supply gain, %/V", "C per mV", "bend over five corners, C", "E at 0.1 C, nJ", "E at 0.5 C, nJ"],
                     rows), ""]

    # chosen ring at the corners
    rows = []
    for view, runs in [("schematic", schematic)] + ([("extracted", extracted)] if extracted else []):
        bends = corner_bends(runs, candidate)
        table = _by(runs)
        for corner in ring_model.CORNERS:
            low, high = (run_at(table, candidate, corner, t) for t in (20, 80))
            errors = bends[corner]
            rows.append([view, corner, f"{low.mhz:.2f}", f"{high.mhz:.2f}", f"{low.ua:.2f}", f"{high.ua:.2f}",
                         f"{(high.mhz - low.mhz) / 60 * 1e3:+.1f}", f"{ring_model.kappa(errors):+.2e}",
                         f"{ring_model.worst(errors):+.3f}"])
    out += ["## The chosen ring at each corner", "",
            markdown(["netlist", "corner", "MHz at 20 C", "MHz at 80 C", "uA at 20 C", "uA at 80 C", "kHz/C", "kappa, 1/K",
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
            f"{ring_model.T1} C, and mean plus or minus 3 sigma against the {ring_search.CURVATURE_LIMIT} C bound.", "",
            markdown(["corner", "draws", "mean, C", "sigma, C", "at, C", "3 sigma reach, C", "largest, C"], rows), ""]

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
            markdown(["netlist", "corner", "VIN, V", "MHz", "uA", "t_s, us", "T_w, us", "E, nJ"], rows), ""]

    # search with the extraction shift
    if extracted:
        shift = extraction_shift(corner_bends(schematic, candidate), corner_bends(extracted, candidate))
        try:
            _, result, _ = ring_search.search(model, surrogate, factors, extraction=shift)
            verdict = f"its optimum is {result.point}, at {result.value:.3f} nJ."
        except optimise.OptimiseError as error:
            verdict = f"{error}."
        out += ["## The search with the extraction shift", "",
                f"Extraction raises the chosen ring's bend by up to {shift:.3f} C over the five corners. Carried as an "
                f"allowance in the bend constraint, with seed {ring_search.SEARCH_SEED}, {verdict}", ""]

    # model against ngspice
    problem = ring_search.Search(model, surrogate, factors, load=0.0)
    predicted = problem.model.figures(candidate)
    figures = measured(schematic, candidate)
    point = {"flavour": candidate.flavour, "cell": candidate.cell, "width": candidate.width, "length": candidate.length,
             "stages": candidate.stages, "window_us": 1.0}
    point["window_us"] = ring_search.drawn(problem, point)["window_us"]
    found = problem.evaluate(point)
    out += ["## Embers against ngspice, tt, schematic, no core load", "",
            markdown(["figure", "Embers", "ngspice"],
                     [["MHz at 50 C", f"{predicted.mhz:.2f}", f"{figures['mhz'][50]:.2f}"],
                      ["uA at 50 C", f"{predicted.ua:.2f}", f"{figures['ua'][50]:.2f}"],
                      ["kHz/C", f"{predicted.khz_per_c:+.1f}", f"{figures['khz_per_c']:+.1f}"],
                      ["supply gain, %/V", f"{predicted.supply * 100:.1f}", f"{figures['supply'] * 100:.1f}"],
                      ["C per mV", f"{predicted.c_per_mv:.3f}", f"{figures['c_per_mv']:.3f}"],
                      ["E at 0.1 C, nJ", f"{found.conversion.nj:.3f}",
                       f"{conversion_of(figures, candidate.stages, tdc.DESIGN_LSB).nj:.3f}"],
                      ["worst bend over corners, C", f"{surrogate.worst(candidate):.3f}",
                       f"{max(abs(ring_model.worst(e)) for e in corner_bends(schematic, candidate).values()):.3f}"]])]
    return "\n".join(out) + "\n"
