import copy
import itertools
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from embers import auxiliary, calibrate, ring_data, spice, starver_choice
from embers.devices import KELVIN
from embers.ring_data import Point

# DEVICE GROUPS
# The kit draws each device's threshold offset as AGAUSS / sqrt(l w mult), and mult enters nothing
# else in the model. A group held nominal therefore takes a mult so large that its offsets vanish,
# while every instance still makes its draw, so the other groups see the same numbers as in a
# run with all groups drawn.
GROUPS = ("starver_p", "starver_n", "inverters", "main")
AUX_GROUPS = GROUPS[:3]
FROZEN_MULT = 1e12

T0, T1 = 25, 60


class MatchingError(Exception):
    pass


def _instances(text):
    """Logical lines of a netlist, with continuation lines joined to their instance."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def role(ring, line):
    """The device group of one kit device instance line of a ring netlist."""
    if ring == "main":
        return "main"
    gate = line.split()[2].upper()
    return {"VBP": "starver_p", "VBN": "starver_n"}.get(gate, "inverters")


def group_netlist(text, ring, drawn):
    """The netlist with every kit device outside the drawn groups held at its nominal threshold."""
    unknown = set(drawn) - set(GROUPS)
    if unknown:
        raise MatchingError(f"no device group {sorted(unknown)[0]!r}")
    out, devices = [], 0
    for line in _instances(text):
        if line[:1].upper() == "X" and "sky130_fd_pr__" in line:
            devices += 1
            if " mult=1 " not in f"{line} ":
                raise MatchingError(f"a device line holds no mult=1: {line[:60]}")
            if role(ring, line) not in drawn:
                line = re.sub(r"\bmult=1(?=\s|$)", f"mult={FROZEN_MULT:g}", line)
        out.append(line)
    if not devices:
        raise MatchingError(f"the {ring} netlist holds no kit device")
    return "\n".join(out) + "\n"


# DRAW RUNS
def codes(pair):
    """The codes counted at T0: the pair, the feature codes and the far code below the pair."""
    return tuple(sorted({*pair, *calibrate.feature_codes(pair, calibrate.FEATURE_OFFSETS)}))


def draw_points(variants, pair, sizes):
    """Auxiliary points of each draw at its T0 codes and at the pair at T1, and the main ring at T0."""
    aux, main = [], []
    for variant in variants:
        aux += [Point("aux", variant, T0, c, *ring_data.code_biases(c, *sizes)) for c in codes(pair)]
        aux += [Point("aux", variant, T1, c, *ring_data.code_biases(c, *sizes)) for c in pair]
        main.append(Point("main", variant, T0, None, *sizes))
    return aux, main


def nominal_period(records):
    """A period for each point from the nominal runs of its corner."""
    tables = {}

    def period(point):
        key = (point.ring, ring_data.library(point.variant)[0].removesuffix("_mm"))
        if key not in tables:
            tables[key] = ring_data.Table(records, *key)
        table = tables[key]
        mhz = table.mhz(point.temp) if point.code is None else ring_data.estimated_mhz(table, point.temp, point.code)
        return 1e-6 / mhz
    return period


def variants(corner, seeds):
    return [f"seed{s}" if corner == "tt" else f"{corner}_seed{s}" for s in seeds]


# QUANTITIES OF A DRAW
def quantities(records, pair):
    """ln A0 at each T0 code, the features and the drift of T ln R between T0 and T1, by variant.

    Main-ring quantities are left out of variants that hold no main run.
    """
    aux, main = {}, {}
    for r in records:
        target = aux if r.ring == "aux" else main
        key = (r.temp, r.code)
        if key in target.setdefault(r.variant, {}):
            raise MatchingError(f"{r.variant} holds two {r.ring} runs at {r.temp:g} C, code {r.code}")
        target[r.variant][key] = r.mhz
    found = {}
    for variant, runs in aux.items():
        wanted = [(T0, c) for c in codes(pair)] + [(T1, c) for c in pair]
        missing = [k for k in wanted if k not in runs]
        if missing:
            raise MatchingError(f"{variant} has no auxiliary run at {missing[0][0]:g} C, code {missing[0][1]}")
        low, high = pair
        a0 = {c: runs[(T0, c)] for c in codes(pair)}
        t_ln_r = {t: math.log(runs[(t, high)] / runs[(t, low)]) * (t + KELVIN) for t in (T0, T1)}
        values = {f"lnA0@{c}": math.log(a) for c, a in a0.items()}
        if variant in main and (T0, None) not in main[variant]:
            raise MatchingError(f"{variant} has no main run at {T0} C")
        # Group draws hold no main run, and their main feature is dropped after the engine's features.
        m0 = main[variant][(T0, None)] if variant in main else a0[low]
        values.update(calibrate.features(a0, m0, pair))
        values["drift"] = (t_ln_r[T1] / t_ln_r[T0] - 1) / (T1 - T0)
        if variant in main:
            values["lnM0"] = math.log(m0)
        else:
            del values["main"]
        found[variant] = values
    for variant, runs in main.items():
        if variant not in found:
            found[variant] = {"lnM0": math.log(runs[(T0, None)])}
    return found


def spread(values, name):
    """Standard deviation over draws, with one degree of freedom taken by the mean."""
    numbers = [v[name] for v in values.values() if name in v]
    if len(numbers) < 3:
        raise MatchingError(f"{len(numbers)} draws of {name} cannot give a spread")
    return float(np.std(numbers, ddof=1))


# INTERNAL NODE
# The node between a starver and its inverter charge-shares with the stage output, so its
# capacitance is held to about a quarter of the stage load.
NODE_SHARE = 0.25


# RUNS
def group_netlists(netlists, drawn, folder):
    """netlists maps a ring to its netlist path; returns the paths of the group netlists."""
    found = {}
    for ring, path in netlists.items():
        target = Path(folder) / f"{ring}_{'_'.join(sorted(drawn))}.spice"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(group_netlist(Path(path).read_text(), ring, drawn))
        found[ring] = target
    return found


def draw_runs(netlists, sizes, period, variants, pair, folder, threads=None, rings=ring_data.RINGS):
    """Runs of each draw at its T0 codes, the pair at T1 and the main ring at T0. period gives a
    point's estimated period."""
    aux, main = draw_points(variants, pair, sizes)
    found = []
    for ring, points in (("aux", aux), ("main", main)):
        if ring not in rings:
            continue
        measured = ring_data.run_points(ring, {v: netlists[ring] for v in variants}, points,
                                        {p: period(p) for p in points}, Path(folder) / ring, threads)
        found += ring_data.measured_records(measured)
    return found


# DATA SETS
# Seeds of the mismatch sections kept for attempt 2's choices, apart from the seeds of attempt 1.
CHOOSING_SEEDS = tuple(range(101, 125))
GROUP_SEEDS = CHOOSING_SEEDS[:12]
STUDY_CORNERS = ("tt", "fs")


def characterise(netlists, sizes, records, pair, folder, threads=None, groups=True):
    """Every choosing draw at tt and fs with all devices drawn, and with groups set, the first twelve
    with one auxiliary group drawn at a time. Returns {name: records}, name "all" or a group."""
    folder = Path(folder)
    found = {}
    drawn = [v for corner in STUDY_CORNERS for v in variants(corner, CHOOSING_SEEDS)]
    period = nominal_period(records)
    found["all"] = draw_runs(netlists, sizes, period, drawn, pair, folder / "all", threads)
    if groups:
        few = [v for corner in STUDY_CORNERS for v in variants(corner, GROUP_SEEDS)]
        for group in AUX_GROUPS:
            frozen = group_netlists({"aux": netlists["aux"]}, (group,), folder / group / "netlists")
            found[group] = draw_runs(frozen, sizes, period, few, pair, folder / group, threads, rings=("aux",))
    return found


# SPREADS BY DEVICE GROUP
QUANTITIES = ("pair", "below", "between", "far", "main", "drift")


def read_draws(folder, label, name):
    return ring_data.read_records(Path(folder) / f"{label}_{name}.csv")


def corner_values(values, corner):
    """The draws of one corner's mismatch section."""
    picked = {v: q for v, q in values.items() if ring_data.library(v)[0] == f"{corner}_mm"}
    if not picked:
        raise MatchingError(f"no draws at {corner}")
    return picked


def _row_names(pair):
    return [f"lnA0@{c}" for c in codes(pair)] + ["lnM0", *QUANTITIES]


def group_spreads(draws, pair, corner):
    """{quantity: {group: sigma}} at one corner. draws maps "all" and each auxiliary group to its
    records; the main ring's group is the main ring of the "all" draws."""
    values = {name: corner_values(quantities(records, pair), corner) for name, records in draws.items()}
    found = {}
    for quantity in _row_names(pair):
        row = {}
        for group in AUX_GROUPS:
            if quantity == "lnM0":
                row[group] = 0.0
            elif quantity == "main":
                row[group] = spread(values[group], f"lnA0@{pair[0]}")
            else:
                row[group] = spread(values[group], quantity)
        main_part = quantity in ("lnM0", "main")
        row["main"] = spread(values["all"], "lnM0") if main_part else 0.0
        row["all"] = spread(values["all"], quantity)
        found[quantity] = row
    return found


# MATCHED RING SEARCH
# Starvers grow mostly in length, over the lengths the device sweeps hold. Each inverter keeps
# its PMOS twice as wide as its NMOS.
STARVER_P = ((0.51, 2.0), (0.77, 2.0), (1.02, 2.0), (0.51, 4.0), (0.77, 4.0), (1.02, 4.0))
STARVER_N = ((1.44, 2.0), (2.16, 2.0), (1.44, 4.0), (2.16, 4.0))
INVERTERS = ((0.42, 0.35), (0.84, 0.35), (0.42, 0.7), (0.84, 0.7))
SHORTLIST = 6
SEARCH_SEEDS = CHOOSING_SEEDS[:8]
OBJECTIVE = ("lnA0", "pair", "below", "far", "drift")


def candidate_name(starver_p, starver_n, inverter):
    """A candidate's name from the (W, L) of its PMOS starver, NMOS starver and inverter NMOS."""
    (pw, pl), (nw, nl), (iw, il) = starver_p, starver_n, inverter
    return f"p{pw:g}x{pl:g}_n{nw:g}x{nl:g}_i{iw:g}x{il:g}"


def devices_of(sizes, starver_p, starver_n, inverter):
    """The four auxiliary devices of a candidate, with the models of the sizes."""
    aux = sizes["aux"]
    (pw, pl), (nw, nl), (iw, il) = starver_p, starver_n, inverter
    return {
        "starver_p": {**aux["starver_p"], "w": pw, "l": pl, "nf": 1},
        "starver_n": {**aux["starver_n"], "w": nw, "l": nl, "nf": 2},
        "inverter_n": {**aux["inverter_n"], "w": iw, "l": il, "nf": 1},
        "inverter_p": {**aux["inverter_p"], "w": round(2 * iw, 2), "l": il, "nf": 1},
    }


def candidates(sizes):
    """Every candidate's auxiliary devices, by name."""
    return {candidate_name(*grid): devices_of(sizes, *grid)
            for grid in itertools.product(STARVER_P, STARVER_N, INVERTERS)}


def sized(sizes, devices_):
    variant = copy.deepcopy(sizes)
    variant["aux"].update(copy.deepcopy(devices_))
    return variant


def gate_area(devices_, keys):
    return sum(devices_[k]["w"] * devices_[k]["l"] for k in keys)


GROUP_DEVICES = {"starver_p": ("starver_p",), "starver_n": ("starver_n",), "inverters": ("inverter_n", "inverter_p")}


def predicted(landed_spreads, landed, candidate):
    """Each quantity's spread on a candidate: every group's landed spread scaled by the square root of
    its gate area ratio, as the kit's threshold offsets scale."""
    found = {}
    for quantity, row in landed_spreads.items():
        total = 0.0
        for group, keys in GROUP_DEVICES.items():
            total += row[group] ** 2 * gate_area(landed, keys) / gate_area(candidate, keys)
        found[quantity] = math.sqrt(total)
    return found


def objective(spreads, landed, pair):
    """The mean over the objective's quantities of a ring's variance against the landed ring's, both
    given as {quantity: sigma}. lnA0 is taken at the pair's lower code."""
    names = [f"lnA0@{pair[0]}" if q == "lnA0" else q for q in OBJECTIVE]
    if any(landed[q] <= 0 for q in names):
        raise MatchingError("the landed ring has a spread that is not positive")
    return float(np.mean([(spreads[q] / landed[q]) ** 2 for q in names]))


# STAGE CAPACITANCES
# Node capacitances come from ngspice's operating point of the kit models. The internal node
# takes the junction and overlap capacitance of the starver's drain and the inverter's source, as
# the architecture counts it, and the load takes those of the two drains on the output and the
# gate capacitance of the next stage. The models hold no wiring, which node_shares adds. Each
# figure is the mean of the input held low and held high.
def capacitance_deck(netlist, devices_, biases, kit="sky130A", corner="tt"):
    def name(stage, device, key):
        return f"@m.{stage}.{device}.msky130_fd_pr__{devices_[key]['model']}"

    def fixed(stage, device, key, terminal):
        device_name = name(stage, device, key)
        return f"{device_name}[capb{terminal}] + {device_name}[cg{terminal}o]"

    up = f"{fixed('x1', 'xm1', 'starver_p', 'd')} + {fixed('x1', 'xm2', 'inverter_p', 's')}"
    down = f"{fixed('x1', 'xm4', 'starver_n', 'd')} + {fixed('x1', 'xm3', 'inverter_n', 's')}"
    load = (f"{fixed('x1', 'xm2', 'inverter_p', 'd')} + {fixed('x1', 'xm3', 'inverter_n', 'd')}"
            f" + {name('x2', 'xm2', 'inverter_p')}[cgg] + {name('x2', 'xm3', 'inverter_n')}[cgg]")
    lines = [
        "stage capacitances",
        spice.models(kit, corner),
        f".include {Path(netlist).resolve()}",
        f"vreg vreg 0 {ring_data.VREG}",
        f"vbp vbp 0 {biases[0]}",
        f"vbn vbn 0 {biases[1]}",
        "vin a 0 0",
        "x1 a y vbp vbn vreg 0 ember_stage_aux",
        "x2 y z vbp vbn vreg 0 ember_stage_aux",
        ".control",
    ]
    for k, level in enumerate((0.0, ring_data.VREG)):
        lines += [f"alter vin dc={level}", "op", f"let up = {up}", f"let down = {down}", f"let load = {load}",
                  f"write run{k}.raw up down load"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def capacitances(netlist, devices_, folder, biases):
    """Mean capacitances in fF of the node under the PMOS starver, the node over the NMOS starver and the load."""
    raws = spice.session(capacitance_deck(netlist, devices_, biases), folder, 2)
    found = {}
    for key in ("up", "down", "load"):
        values = [float(np.real(raw.get_trace(key).get_wave()[0])) for raw in raws]
        if not all(math.isfinite(v) and v > 0 for v in values):
            raise MatchingError(f"the operating point gave no positive {key} capacitance in {folder}")
        found[key] = 1e15 * float(np.mean(values))
    return found


# Wiring on the stage output and on the internal node, the means over the stages of the extracted
# landed ring. A resized stage keeps them, which leaves out the longer wires of larger devices.
LOAD_WIRING = 1.11
NODE_WIRING = 0.18


def node_shares(found):
    """Each internal node's capacitance over the stage load, both with the wiring of the landed ring."""
    load = found["load"] + LOAD_WIRING
    return {node: (found[node] + NODE_WIRING) / load for node in ("up", "down")}


# CANDIDATE RUNS
# The unstarved share is the part of the period left when the starvers no longer starve, the
# period with both starver gates fully on (V_BIASP at 0 V, V_BIASN at VREG) over the period at the
# code. It is an upper bound, because a starver fully on still adds its on-resistance.
def unstarved(mhz, full_on_mhz):
    if mhz <= 0 or full_on_mhz <= 0:
        raise MatchingError("a frequency is not positive")
    if full_on_mhz < mhz:
        raise MatchingError("the ring runs slower with its starvers fully on")
    return mhz / full_on_mhz


def candidate_biases(sizes, devices_, folder):
    """The sized biases of a candidate: the tt flat points of its starvers from the device sweeps."""
    biases = starver_choice.solved_biases(sized(sizes, devices_), folder, corners=("tt",))["tt"]
    return round(biases[0], 3), round(biases[1], 3)


def measure_points(netlist, points, folder):
    """Precise runs of points on one netlist, their periods from two rough passes first."""
    netlists = {p.variant: netlist for p in points}
    estimates = ring_data.two_passes("aux", netlists, points, Path(folder) / "estimate", threads=1)
    missing = [p for p in points if p not in estimates]
    if missing:
        raise MatchingError(f"the ring stopped at {missing[0]}")
    periods = {p: 1e-6 / estimates[p][0] for p in points}
    return ring_data.run_points("aux", netlists, points, periods, Path(folder) / "precise", threads=1)


def evaluate(sizes, devices_, device_folder, pair, folder):
    """A candidate's biases, capacitances, frequency, current and unstarved share at the pair's lower
    code at tt and T0."""
    folder = Path(folder)
    biases = candidate_biases(sizes, devices_, device_folder)
    netlist = auxiliary.netlist(sized(sizes, devices_), folder / "netlist")
    caps = capacitances(netlist, devices_, folder / "caps", biases)
    point = Point("aux", "tt", T0, pair[0], *ring_data.code_biases(pair[0], *biases))
    full_on = Point("aux", "tt", T0, pair[0], 0.0, ring_data.VREG)
    found = measure_points(netlist, [point, full_on], folder / "runs")
    mhz, ua, _ = found[point]
    share = unstarved(mhz, found[full_on][0])
    return {"biases": biases, "caps": caps, "shares": node_shares(caps), "mhz": mhz, "ua": ua, "unstarved": share}


# SEARCH
# A candidate must keep each internal node within NODE_SHARE of the load, leave no more of the
# period unstarved than the landed ring, stay within the 20 uA current target and run at least a
# third as fast as the landed ring. T_cal then at most triples and K grows by at most two bits.
MOST_UA = 20.0
SLOWEST = 1 / 3
CANDIDATE_COLUMNS = ["name", "starver_p_w", "starver_p_l", "starver_n_w", "starver_n_l", "inverter_n_w",
                     "inverter_l", "vbp_v", "vbn_v", "up_ff", "down_ff", "load_ff", "up_share", "down_share",
                     "mhz", "ua", "unstarved", "area_um2", "predicted"]


def stage_area(devices_):
    return gate_area(devices_, ("starver_p", "starver_n", "inverter_n", "inverter_p"))


def screen(sizes, device_folder, landed_spreads, pair, folder, threads=None):
    """Every candidate's figures at tt, with its predicted objective. Returns {name: row}."""
    landed = {k: sizes["aux"][k] for k in ("starver_p", "starver_n", "inverter_n", "inverter_p")}
    reference = {q: row["all"] for q, row in landed_spreads.items()}
    found = candidates(sizes)

    def work(name):
        figures = evaluate(sizes, found[name], device_folder, pair, Path(folder) / name)
        figures["predicted"] = objective(predicted(landed_spreads, landed, found[name]), reference, pair)
        figures["area"] = stage_area(found[name])
        return figures

    with ThreadPoolExecutor(max_workers=threads or spice.workers()) as pool:
        results = dict(zip(found, pool.map(work, found)))
    return {name: {"devices": found[name], **results[name]} for name in found}


def passes(row, landed):
    flat = {**row, "up_share": row["shares"]["up"], "down_share": row["shares"]["down"]}
    return not failures(flat, landed)


def shortlist(rows, landed_name, count=SHORTLIST):
    """The candidates that pass, least predicted objective first."""
    landed = rows[landed_name]
    chosen = [n for n, row in rows.items() if n != landed_name and passes(row, landed)]
    return sorted(chosen, key=lambda n: rows[n]["predicted"])[:count]


def landed_name(sizes):
    aux = sizes["aux"]
    return candidate_name(*((aux[k]["w"], aux[k]["l"]) for k in ("starver_p", "starver_n", "inverter_n")))


def write_candidates(path, rows, generator):
    lines = []
    for name, row in rows.items():
        d = row["devices"]
        lines.append(",".join([
            name, f"{d['starver_p']['w']:g}", f"{d['starver_p']['l']:g}", f"{d['starver_n']['w']:g}",
            f"{d['starver_n']['l']:g}", f"{d['inverter_n']['w']:g}", f"{d['inverter_n']['l']:g}",
            f"{row['biases'][0]:.3f}", f"{row['biases'][1]:.3f}", f"{row['caps']['up']:.4f}",
            f"{row['caps']['down']:.4f}", f"{row['caps']['load']:.4f}", f"{row['shares']['up']:.4f}",
            f"{row['shares']['down']:.4f}", f"{row['mhz']:.6f}", f"{row['ua']:.4f}", f"{row['unstarved']:.5f}",
            f"{row['area']:.4f}", f"{row['predicted']:.5f}"]))
    auxiliary.write_generated(path, CANDIDATE_COLUMNS, lines, generator)


def draw_search(rows, names, sizes, pair, folder, threads=None):
    """The nominal runs and SEARCH_SEEDS draws at tt of each named candidate. Returns {name: records}."""
    workers = threads or spice.workers()
    inner = max(1, workers // max(1, len(names)))

    def work(name):
        devices_ = rows[name]["devices"]
        biases = rows[name]["biases"]
        netlist = auxiliary.netlist(sized(sizes, devices_), Path(folder) / name / "netlist")
        nominal_points, _ = draw_points(["tt"], pair, biases)
        measured = measure_points(netlist, nominal_points, Path(folder) / name / "nominal")
        records = ring_data.measured_records(measured)
        by_code = {(p.temp, p.code): 1e-6 / mhz for p, (mhz, _, _) in measured.items()}
        records += draw_runs({"aux": netlist}, biases, lambda p: by_code[(p.temp, p.code)],
                             variants("tt", SEARCH_SEEDS), pair, Path(folder) / name / "draws", inner, rings=("aux",))
        return records

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(zip(names, pool.map(work, names)))


# CHOICE
def read_candidates(path):
    """The screened candidates as written, by name: their devices and figures."""
    found = {}
    for number, fields in auxiliary.generated_rows(path, CANDIDATE_COLUMNS, MatchingError, "candidate file"):
        try:
            values = [float(v) for v in fields[1:]]
        except ValueError:
            raise MatchingError(f"{path} line {number} is garbled") from None
        if not all(math.isfinite(v) for v in values):
            raise MatchingError(f"{path} line {number} is garbled")
        row = dict(zip(CANDIDATE_COLUMNS[1:], values))
        found[fields[0]] = row
    if not found:
        raise MatchingError(f"{path} holds no candidate")
    return found


def candidate_devices(sizes, row):
    return devices_of(sizes, (row["starver_p_w"], row["starver_p_l"]), (row["starver_n_w"], row["starver_n_l"]),
                      (row["inverter_n_w"], row["inverter_l"]))


def measured_spreads(records, pair, seeds=SEARCH_SEEDS):
    """{quantity: sigma} over the given tt seeds of a draw file."""
    wanted = set(variants("tt", seeds))
    values = quantities([r for r in records if r.variant in wanted], pair)
    missing = wanted - set(values)
    if missing:
        raise MatchingError(f"the draws lack {sorted(missing)[0]}")
    return {name: spread(values, name) for name in next(iter(values.values())) if name not in ("lnM0", "main")}


def searched(folder, pair):
    """{candidate: (objective, spreads)} of every drawn candidate, against the landed ring over the same seeds,
    with the landed ring's own spreads under "landed"."""
    folder = Path(folder)
    landed = measured_spreads(read_draws(folder, "landed", "all"), pair)
    paths = sorted((folder / "search").glob("*.csv"))
    if not paths:
        raise MatchingError(f"no candidate draws in {folder / 'search'}")
    found = {"landed": (1.0, landed)}
    for path in paths:
        spreads = measured_spreads(ring_data.read_records(path), pair)
        found[path.stem] = (objective(spreads, landed, pair), spreads)
    return found


def chosen(folder, pair):
    """The drawn candidate of least measured objective, which must beat the landed ring."""
    found = searched(folder, pair)
    name = min((n for n in found if n != "landed"), key=lambda n: found[n][0])
    if found[name][0] >= 1.0:
        raise MatchingError(f"no candidate spreads less than the landed ring, the best is {name}")
    return name


def failures(row, landed):
    """The bounds a candidate misses against the landed ring, from its figures as the file holds them."""
    reasons = []
    if max(row["up_share"], row["down_share"]) > NODE_SHARE:
        reasons.append("node")
    if row["unstarved"] > landed["unstarved"]:
        reasons.append("unstarved")
    if row["ua"] > MOST_UA:
        reasons.append("current")
    if row["mhz"] < SLOWEST * landed["mhz"]:
        reasons.append("slow")
    return reasons
