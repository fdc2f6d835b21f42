import math
import tomllib
from pathlib import Path

import numpy as np

from embers import aux_search, auxiliary, ring_data, spice
from embers.aux_search import T0, T1
from embers.devices import CORNERS, KELVIN
from embers.ring_data import Point
from embers.studies import die_tables
from embers.studies.die_tables import markdown


# CONTRIBUTIONS
def shares(spreads):
    """Each group's share of the summed variance; spreads maps a group to its standard deviation."""
    if not spreads:
        raise aux_search.MatchingError("no group spreads to share")
    if any(not math.isfinite(s) or s < 0 for s in spreads.values()):
        raise aux_search.MatchingError("a group spread is not a finite positive number")
    total = sum(s * s for s in spreads.values())
    if total == 0:
        raise aux_search.MatchingError("every group spread is zero")
    return {group: s * s / total for group, s in spreads.items()}


def dominant(spreads):
    """The group with the largest share, and that share."""
    found = shares(spreads)
    group = max(found, key=found.get)
    return group, found[group]


def process_to_mismatch(by_corner, draws):
    """A feature's span over the nominal corners against its standard deviation over draws."""
    missing = [c for c in CORNERS if c not in by_corner]
    if missing:
        raise aux_search.MatchingError(f"the feature has no value at {missing[0]}")
    span = max(by_corner.values()) - min(by_corner.values())
    if len(draws) < 3:
        raise aux_search.MatchingError(f"{len(draws)} draws cannot give a spread")
    sigma = float(np.std(draws, ddof=1))
    if sigma == 0:
        raise aux_search.MatchingError("the feature does not move over the draws")
    return span / sigma


RATIOS = ("pair", "below", "between", "far")


def nominal(records, pair):
    """The quantities of each nominal corner, from the runs that hold its T0 codes, the pair at T1
    and the main ring at T0. Where two files hold the same run the first is taken."""
    wanted = {(T0, c) for c in aux_search.codes(pair)} | {(T1, c) for c in pair} | {(T0, None)}
    chosen = {}
    for r in records:
        if r.variant in CORNERS and (r.temp, r.code) in wanted:
            chosen.setdefault((r.ring, r.variant, r.temp, r.code), r)
    found = aux_search.quantities(list(chosen.values()), pair)
    missing = [c for c in CORNERS if c not in found or "main" not in found[c]]
    if missing:
        raise aux_search.MatchingError(f"the nominal runs lack {missing[0]}")
    return found


def in_kelvin(drift):
    """A drift of T ln R per kelvin as the error of T_A1 it makes at T1."""
    return drift * (T1 + KELVIN) * (T1 - T0)


def _scaled(name, sigma):
    """A spread as printed: kelvin of T_A1 at T1 for the drift, percent for every logarithm."""
    return f"{in_kelvin(sigma):.3f} K" if name == "drift" else f"{100 * sigma:.3f} %"


def report(folder, label, records, pair):
    """The contribution tables at tt and fs and each feature's process-to-mismatch ratio."""
    draws = {name: aux_search.read_draws(folder, label, name) for name in ("all", *aux_search.AUX_GROUPS)}
    every = aux_search.quantities(draws["all"], pair)
    by_corner_draws = {corner: aux_search.corner_values(every, corner) for corner in aux_search.STUDY_CORNERS}
    out = []
    for corner in aux_search.STUDY_CORNERS:
        spreads = aux_search.group_spreads(draws, pair, corner)
        count = len(by_corner_draws[corner])
        out += [f"## Spread by device group at {corner}, {label} ring, pair {pair[0]} and {pair[1]}", ""]
        header = ["quantity", *aux_search.GROUPS, "groups together", f"all drawn, {count} draws", "largest share"]
        rows = []
        for quantity, row in spreads.items():
            parts = {g: row[g] for g in aux_search.GROUPS if row[g] > 0}
            group, share = dominant(parts)
            together = math.sqrt(sum(s * s for s in parts.values()))
            rows.append([quantity, *(_scaled(quantity, row[g]) for g in aux_search.GROUPS), _scaled(quantity, together),
                         _scaled(quantity, row["all"]), f"{group}, {share:.2f}"])
        out += [markdown(header, rows), ""]
    corners = nominal(records, pair)
    out += [f"## Process against mismatch, {label} ring", ""]
    header = ["feature", "span over the corners", *(f"sigma at {c}" for c in aux_search.STUDY_CORNERS),
              *(f"ratio at {c}" for c in aux_search.STUDY_CORNERS)]
    rows = []
    for feature in (*RATIOS, "main", "drift"):
        by_corner = {c: corners[c][feature] for c in CORNERS}
        span = max(by_corner.values()) - min(by_corner.values())
        sigmas, ratios = [], []
        for corner in aux_search.STUDY_CORNERS:
            found = [q[feature] for q in by_corner_draws[corner].values()]
            sigmas.append(_scaled(feature, float(np.std(found, ddof=1))))
            ratios.append(f"{process_to_mismatch(by_corner, found):.1f}")
        rows.append([feature, _scaled(feature, span), *sigmas, *ratios])
    out += [markdown(header, rows), ""]
    return "\n".join(out)


# MATCHED RING AT THE CORNERS
GRID_CODES = tuple(range(0, ring_data.CODES, 8)) + (ring_data.CODES - 1,)
GRID_TEMPS = (T0, T1)


def corner_estimates(netlist, biases, folder, threads=None):
    """Two rough passes at the coarse codes, 20 and 80 C and every corner."""
    points = [Point("aux", corner, temp, code, *ring_data.code_biases(code, *biases))
              for corner in CORNERS for temp in (20, 80) for code in ring_data.COARSE_CODES]
    return ring_data.two_passes("aux", {c: netlist for c in CORNERS}, points, folder, threads)


def corner_grid(netlist, biases, estimates, folder, threads=None):
    """Precise runs every eighth code at T0 and T1 at every corner, where the estimates run."""
    points = []
    for corner in CORNERS:
        running = ring_data.running_codes(estimates, corner)
        low, high = min(running), max(running)
        points += [Point("aux", corner, temp, code, *ring_data.code_biases(code, *biases))
                   for temp in GRID_TEMPS for code in GRID_CODES if low <= code <= high]
    periods = {p: ring_data.estimated_period(estimates, p) for p in points}
    found = ring_data.run_points("aux", {c: netlist for c in CORNERS}, points, periods, folder, threads,
                                 allow_stopped=True, steps=die_tables.MATCHED_STEPS)
    return ring_data.measured_records(found)


def grid_dies(records):
    """A die of each corner from the runs every eighth code at T0 and T1, for attempt 1's pair search."""
    grid = [r for r in records if r.temp in GRID_TEMPS and r.code in GRID_CODES]
    return [die_tables.Die(c, None, ring_data.Table(grid, "aux", c)) for c in CORNERS]


def pair_temperature_runs(netlist, biases, estimates, pair, folder, threads=None):
    """The pair at every temperature and corner, and at half the step at 50 C."""
    netlists = {c: netlist for c in CORNERS}
    points = [Point("aux", corner, temp, code, *ring_data.code_biases(code, *biases))
              for corner in CORNERS for temp in ring_data.TEMPS for code in pair]
    periods = {p: ring_data.estimated_period(estimates, p) for p in points}
    runs = ring_data.run_points("aux", netlists, points, periods, Path(folder) / "temps", threads,
                                steps=die_tables.MATCHED_STEPS)
    halved = [p for p in points if p.temp == 50]
    checks = ring_data.run_points("aux", netlists, halved, periods, Path(folder) / "halved", threads, halve=True,
                                  steps=die_tables.MATCHED_STEPS)
    return ring_data.measured_records(runs), ring_data.measured_records(checks)


def leakage_deck(netlist, corner, temp, vbp, vbn, kit="sky130A"):
    title = f"ember_ring_aux stopped at {corner}, {temp} C"
    return "\n".join(auxiliary.circuit(title, netlist, corner, temp, vbp, vbn, "0", kit)
                     + [".control", "op", "let leakage = -i(vreg)", "write run0.raw leakage", ".endc", ".end", ""])


def leakage(netlist, biases, code, folder, temp=80, threads=None):
    """Supply current in nA of the stopped ring (EN low) at each corner, biased at a code."""
    vbp, vbn = ring_data.code_biases(code, *biases)
    jobs = {corner: leakage_deck(netlist, corner, temp, vbp, vbn) for corner in CORNERS}
    found = spice.run_sessions(jobs, folder, {c: 1 for c in CORNERS},
                               lambda raw: 1e9 * float(np.real(raw.get_trace("i(leakage)").get_wave()[0])), threads)
    return {c: found[c][0] for c in CORNERS}


# SEARCH REPORT
def _candidate_row(name, row):
    return [name, f"{row['up_share']:.2f}", f"{row['down_share']:.2f}", f"{row['mhz']:.1f}", f"{row['ua']:.1f}",
            f"{100 * row['unstarved']:.1f} %", f"{row['area_um2']:.2f}", f"{row['predicted']:.2f}"]


def search_report(folder, pair, most=12):
    """The screened and drawn candidates. The first candidate of the file is the landed ring."""
    folder = Path(folder)
    rows = aux_search.read_candidates(folder / "candidates.csv")
    landed_key = next(iter(rows))
    landed = rows[landed_key]
    reasons = {name: aux_search.failures(row, landed) for name, row in rows.items() if name != landed_key}
    passing = sorted((n for n, r in reasons.items() if not r), key=lambda n: rows[n]["predicted"])
    out = [f"## Screened candidates at tt, code {pair[0]}, T0", ""]
    counts = {reason: sum(reason in r for r in reasons.values()) for reason in ("node", "unstarved", "current", "slow")}
    out.append(f"{len(reasons)} candidates besides the landed ring, {len(passing)} pass. Failing the internal node "
               f"bound {counts['node']}, the unstarved share {counts['unstarved']}, the current {counts['current']}, "
               f"the speed {counts['slow']}.")
    out.append("")
    header = ["candidate", "up / load", "down / load", "MHz", "uA", "unstarved", "gate area, um2", "predicted",
              "bounds missed"]
    best = sorted(reasons, key=lambda n: rows[n]["predicted"])[:most]
    out += [markdown(header, [[*_candidate_row(f"{landed_key} (landed)", landed), ""]]
                     + [[*_candidate_row(n, rows[n]), ", ".join(reasons[n]) or "none"] for n in best]), ""]
    drawn = aux_search.searched(folder, pair)
    picked = aux_search.chosen(folder, pair)
    out += [f"## Drawn candidates, {len(aux_search.SEARCH_SEEDS)} draws at tt", ""]
    header = ["candidate", f"lnA0@{pair[0]}", "pair", "below", "far", "drift", "objective"]
    table = []
    for name, (score, spreads) in sorted(drawn.items(), key=lambda item: item[1][0]):
        label = f"{name} (chosen)" if name == picked else name
        table.append([label, *(_scaled(q, spreads[q]) for q in (f"lnA0@{pair[0]}", "pair", "below", "far", "drift")),
                      f"{score:.2f}"])
    out += [markdown(header, table), ""]
    return "\n".join(out)


# MATCHED RING REPORT
# The attempt-1 bounds that the matched ring rescales. T_cal held one count in every calibration
# reading to its share at the slowest pair frequency of the landed ring over the calibration
# temperatures, and the main ring's fastest run sets the counter.
LANDED_T_CAL = 2.3e-3
MAIN_MOST_MHZ = 384.0


def read_matched(path):
    try:
        found = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise aux_search.MatchingError(f"cannot read {path}: {error}") from None
    missing = [k for k in ("pair", *(f"flat_{c}" for c in CORNERS), *(f"leakage_na_{c}" for c in CORNERS))
               if k not in found]
    if missing:
        raise aux_search.MatchingError(f"{path} gives no {missing[0]}")
    return found


def slowest(records, codes_):
    """The least frequency of the given codes over the runs, with where it falls."""
    runs = [r for r in records if r.ring == "aux" and r.code in codes_]
    if not runs:
        raise aux_search.MatchingError(f"no runs at codes {codes_}")
    worst = min(runs, key=lambda r: r.mhz)
    return worst.mhz, worst


def matched_report(folder, landed_records, landed_pair):
    folder = Path(folder)
    figures = read_matched(folder / "matched.toml")
    pair = tuple(figures["pair"])
    corners = ring_data.read_records(folder / "matched_corners.csv")
    halved = ring_data.read_records(folder / "matched_halved.csv")
    out = [f"## Matched ring at the corners, pair {pair[0]} and {pair[1]}", ""]

    search = die_tables.pair_search(grid_dies(corners))
    rows = [[f"{c} and {c + ring_data.PAIR_STEP}", *(f"{search[c][d]:+.1f}" for d in CORNERS),
             f"{max(abs(v) for v in search[c].values()):.1f}"] for c in sorted(search)]
    out += [markdown(["pair", *CORNERS, "worst, K"], rows), ""]

    nominal = {(r.variant, r.temp, r.code): r for r in corners}
    rows = []
    for c in CORNERS:
        runs = [r for r in corners if r.variant == c and r.code in pair and r.temp in ring_data.TEMPS]
        mhz = [r.mhz for r in runs]
        rows.append([c, str(figures[f"flat_{c}"]), f"{min(mhz):.2f} to {max(mhz):.2f}",
                     f"{max(r.ua for r in runs):.2f}", f"{figures[f'leakage_na_{c}']:.1f}"])
    header = ["corner", "flat code", "MHz at the pair, 20 to 80 C", "most uA", "leakage at 80 C, nA"]
    out += [markdown(header, rows), ""]

    moves = [abs(r.mhz / nominal[(r.variant, r.temp, r.code)].mhz - 1) for r in halved]
    out.append(f"Halving the step moves the {len(moves)} frequencies at 50 C by at most {max(moves):.1e}.")

    matched_least, at = slowest([r for r in corners if r.temp in ring_data.PAIR_TEMPS], pair)
    landed_least, landed_at = slowest([r for r in landed_records if r.temp in ring_data.PAIR_TEMPS], landed_pair)
    t_cal = LANDED_T_CAL * landed_least / matched_least
    counts = MAIN_MOST_MHZ * 1e6 * t_cal
    out.append(f"The pair runs at {matched_least:.2f} MHz at least ({at.variant}, {at.temp:g} C, code {at.code}), "
               f"against {landed_least:.2f} MHz for the landed ring ({landed_at.variant}, {landed_at.temp:g} C, "
               f"code {landed_at.code}). T_cal scales to {1e3 * t_cal:.1f} ms, and the main ring then counts up to "
               f"{counts:.3g}, {math.ceil(math.log2(counts))} bits, {math.ceil(math.log2(counts)) + 1} with the "
               f"one-bit margin.")
    out.append("")
    return "\n".join(out)


def side_by_side(folder, rings, pairs):
    """Spreads over every choosing draw of the landed and matched rings at tt and fs, each at its own
    pair, and each feature's process-to-mismatch ratio. rings maps a label to its nominal corner runs."""
    folder = Path(folder)
    values, ratios = {}, {}
    for label, pair in pairs.items():
        found = aux_search.quantities(aux_search.read_draws(folder, label, "all"), pair)
        corners = nominal(rings[label], pair)
        for corner in aux_search.STUDY_CORNERS:
            picked = aux_search.corner_values(found, corner)
            if len(picked) < 20:
                raise aux_search.MatchingError(f"{label} has {len(picked)} draws at {corner}, fewer than 20")
            for quantity in ("lnA0", *aux_search.QUANTITIES):
                name = f"lnA0@{pair[0]}" if quantity == "lnA0" else quantity
                draws = [q[name] for q in picked.values()]
                values[(label, corner, quantity)] = (len(draws), float(np.std(draws, ddof=1)))
                if quantity != "lnA0":
                    ratios[(label, corner, quantity)] = process_to_mismatch({c: corners[c][name] for c in CORNERS},
                                                                           draws)
    labels = list(pairs)
    header = ["quantity", *(f"{label} at {corner}" for corner in aux_search.STUDY_CORNERS for label in labels)]
    rows = []
    for quantity in ("lnA0", *aux_search.QUANTITIES):
        rows.append([quantity if quantity != "lnA0" else "lnA0 at the lower code",
                     *(_scaled(quantity, values[(label, corner, quantity)][1])
                       for corner in aux_search.STUDY_CORNERS for label in labels)])
    counts = ", ".join(f"{label} {values[(label, corner, 'lnA0')][0]} at {corner}"
                       for label in labels for corner in aux_search.STUDY_CORNERS)
    out = [f"## Spread over the choosing draws ({counts})", "", markdown(header, rows), ""]
    out += ["## Process against mismatch, span over the corners against the spread over draws", ""]
    rows = [[quantity, *(f"{ratios[(label, corner, quantity)]:.1f}" for corner in aux_search.STUDY_CORNERS for label in labels)]
            for quantity in aux_search.QUANTITIES]
    out += [markdown(header, rows), ""]
    return "\n".join(out)
