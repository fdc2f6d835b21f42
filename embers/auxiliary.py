import math
import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from embers import sizing, spice
from embers.devices import KELVIN

ROOT = Path(__file__).resolve().parents[1]
VREG = 1.8
SKIP, PERIODS = 5, 20
STOP = 3.0e-6
STEP = 50e-12
LONGER = 2
COARSE = (0.05, 0.0, -0.05, -0.1, -0.15)
WIDER = (0.1, 0.15, -0.2, -0.25, -0.3)
REFINE = 8


class RingError(Exception):
    pass


class TooFewEdges(RingError):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    temp: float
    mhz: float
    ua: float


# NETLIST
def netlist(sizes, folder, cell="ember_ring_aux"):
    """A ring netlisted by xschem with the given sizes, in its own folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sizing.tcl").write_text(sizing.tcl(sizes))
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    command = [
        "xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
        "--tcl", f"set undo_type memory; set top_is_subckt 1; source {folder / 'sizing.tcl'}; set netlist_dir {folder}",
        str(ROOT / "xschem" / f"{cell}.sch"),
    ]
    result = subprocess.run(command, env={**os.environ, "HOME": str(home)}, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    path = folder / f"{cell}.spice"
    if result.returncode != 0 or not path.exists() or f".subckt {cell}" not in path.read_text():
        raise RingError(f"xschem did not netlist {cell} in {folder}\n{result.stderr[-800:]}")
    return path


# TRANSIENT
def circuit(title, path, corner, temp, vbp, vbn, enable, kit="sky130A"):
    """The lines of a deck that hold the auxiliary ring at fixed biases, with enable as EN's source."""
    nodes = " ".join(f"a{k}" for k in range(14, -1, -1))
    return [
        title,
        spice.models(kit, corner),
        f".include {Path(path).resolve()}",
        f".temp {temp}",
        f"vreg vreg 0 {VREG}",
        f"vbp vbp 0 {vbp}",
        f"vbn vbn 0 {vbn}",
        f"ven en 0 {enable}",
        f"xaux en vbp vbn {nodes} vreg 0 ember_ring_aux",
    ]


def deck(path, corner, temp, vbp, vbn, stop=STOP, kit="sky130A"):
    title = f"ember_ring_aux at {corner}, {temp} C, VBP {vbp:.4f} V, VBN {vbn:.4f} V"
    return "\n".join(circuit(title, path, corner, temp, vbp, vbn, f"pulse(0 {VREG} 1n 100p 100p 1 2)", kit)
                     + [".save v(a14) i(vreg)", f".tran {STEP} {stop}", ".end", ""])


def rising(time, wave, level=VREG / 2, rearm=VREG / 4):
    """Times where the wave rises through level, each after the wave has fallen below rearm.

    A starved stage's slow edge can dip by a millivolt as the next stage switches, and where the dip
    falls on level it would count twice and put a measured period out by the dip's width.
    """
    above = wave >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    kept, armed_from = [], 0
    for k in index:
        if not kept or np.any(wave[armed_from:k + 1] < rearm):
            kept.append(k)
            armed_from = k + 1
    index = np.array(kept, dtype=int)
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def measure(raw):
    time = np.abs(np.asarray(raw.get_trace("time").get_wave(), dtype=float))
    wave = np.asarray(raw.get_trace("v(a14)").get_wave(), dtype=float)
    supply = np.asarray(raw.get_trace("i(vreg)").get_wave(), dtype=float)
    edges = rising(time, wave)
    if edges.size < SKIP + PERIODS + 1:
        raise TooFewEdges(f"the ring gave {edges.size} rising edges, fewer than {SKIP + PERIODS + 1}")
    start, stop = edges[SKIP], edges[SKIP + PERIODS]
    window = (time >= start) & (time <= stop)
    current = -np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0])
    return PERIODS / (stop - start) / 1e6, current * 1e6


def simulate(runs, folder, threads=None, allow_slow=False):
    """Frequency in MHz and current in uA for each named (netlist, corner, temp, vbp, vbn).

    A ring too slow for the first window is run again with a window four times longer,
    at most LONGER times. A ring still too slow then fails the call, or with allow_slow
    comes back as None.
    """
    folder = Path(folder)
    results, stop, waiting = {}, STOP, dict(runs)
    for attempt in range(LONGER + 1):
        jobs = {name: deck(*run, stop=stop) for name, run in waiting.items()}
        raws = spice.run_all(jobs, folder / f"window{attempt}", threads)
        slow = {}
        for name, raw in raws.items():
            try:
                results[name] = measure(raw)
            except TooFewEdges:
                slow[name] = waiting[name]
        if not slow:
            return results
        waiting, stop = slow, stop * 4
    if allow_slow:
        return {**results, **{name: None for name in waiting}}
    raise RingError(f"{len(waiting)} runs gave too few edges even in a {stop / 4 * 1e6:g} us window")


def run(cases, temps, folder, threads=None):
    """Ring runs over temperature; cases maps (case, corner) to (netlist, vbp, vbn). Returns Records."""
    runs = {f"{case}_{corner}_{temp}": (path, corner, temp, vbp, vbn)
            for (case, corner), (path, vbp, vbn) in cases.items() for temp in temps}
    results = simulate(runs, folder, threads)
    return [Record(case, corner, vbp, vbn, temp, *results[f"{case}_{corner}_{temp}"])
            for (case, corner), (path, vbp, vbn) in cases.items() for temp in temps]


# FIGURES
@dataclass(frozen=True)
class Flatness:
    corner: str
    bow: float
    ratio: float
    t_a1_error: float


def flatness(points, t0_c=25, t1_c=60, low=20, mid=50, high=80):
    """A/T figures of one corner's points: bow at mid range, the 80/20 ratio of A/T less one, and T_A1's error."""
    by_temp = {p.temp: p.mhz for p in points}
    missing = {t0_c, t1_c, low, mid, high} - set(by_temp)
    if missing:
        raise RingError(f"no ring run at {sorted(missing)} C")

    def a_over_t(t):
        return by_temp[t] / (t + KELVIN)

    bow = a_over_t(mid) / ((a_over_t(low) + a_over_t(high)) / 2) - 1
    ratio = a_over_t(high) / a_over_t(low) - 1
    t_a1 = (t0_c + KELVIN) * by_temp[t1_c] / by_temp[t0_c]
    return Flatness(points[0].corner, bow, ratio, t_a1 - (t1_c + KELVIN))


# FLAT POINT OF THE RING
def along_code(vbp0, vbn0, offset):
    """Biases a code offset away from a start, as the DAC moves them: V_BIASN up and V_BIASP down."""
    return vbp0 - offset, vbn0 + offset


def ratios_along_code(cases, offsets, folder, temps=(20, 80), threads=None):
    """The 80/20 ratio of A/T less one for each case at each of its offsets.

    cases maps a name to (netlist, corner, vbp0, vbn0); offsets maps a name to its offsets.
    """
    runs = {}
    for name, (path, corner, vbp0, vbn0) in cases.items():
        for k, offset in enumerate(offsets[name]):
            vbp, vbn = along_code(vbp0, vbn0, offset)
            for temp in temps:
                runs[f"{name}_{k}_{temp}"] = (path, corner, temp, vbp, vbn)
    # A bias so low that the ring barely runs gives no ratio, and the search leaves it out.
    results = simulate(runs, folder, threads, allow_slow=True)
    ratios = {}
    for name in cases:
        ratios[name] = []
        for k in range(len(offsets[name])):
            low, high = (results[f"{name}_{k}_{t}"] for t in temps)
            if low is None or high is None:
                ratios[name].append(math.nan)
                continue
            ratios[name].append((high[0] / (temps[1] + KELVIN)) / (low[0] / (temps[0] + KELVIN)) - 1)
    return ratios


def flat_offset(offsets, ratios):
    """The code offset where the 80/20 ratio of A/T crosses zero, by linear interpolation."""
    offsets, ratios = np.asarray(offsets, dtype=float), np.asarray(ratios, dtype=float)
    if offsets.size != ratios.size or offsets.size < 2:
        raise RingError("a flat point needs two or more offsets with their ratios")
    order = np.argsort(offsets)
    offsets, ratios = offsets[order], ratios[order]
    for k in range(len(offsets) - 1):
        if ratios[k] == 0:
            return float(offsets[k])
        if (ratios[k] < 0 <= ratios[k + 1]) or (ratios[k] > 0 >= ratios[k + 1]):
            return float(offsets[k] - ratios[k] * (offsets[k + 1] - offsets[k]) / (ratios[k + 1] - ratios[k]))
    raise RingError("the ring's A/T ratio does not cross zero over the offsets tried")


def find_flat(cases, folder, coarse=COARSE, tolerance=2e-4, threads=None, allow_missing=False):
    """Walk the code line of each case from its start to the ring's own flat point.

    Returns {name: offset in volts}. The search brackets the crossing on a coarse grid and
    closes in by false position, at most REFINE steps. With allow_missing, a case whose ratio
    never crosses zero is left out of the result instead of failing the call.
    """
    folder = Path(folder)
    first = ratios_along_code(cases, {name: coarse for name in cases}, folder / "coarse", threads=threads)
    tried = {name: [t for t in zip(coarse, first[name]) if not math.isnan(t[1])] for name in cases}

    # Rings far from the device's flat point get a wider grid, only where the first missed.
    wide = {name: case for name, case in cases.items() if len({r > 0 for _, r in tried[name]}) < 2}
    if wide:
        more = ratios_along_code(wide, {name: WIDER for name in wide}, folder / "wider", threads=threads)
        for name in wide:
            tried[name] += [t for t in zip(WIDER, more[name]) if not math.isnan(t[1])]

    brackets = {}
    for name in list(cases):
        below = [t for t in tried[name] if t[1] < 0]
        above = [t for t in tried[name] if t[1] > 0]
        if not below or not above:
            if allow_missing:
                cases = {n: c for n, c in cases.items() if n != name}
                continue
            raise RingError(f"the ring's A/T ratio does not cross zero over the offsets tried for {name}")
        brackets[name] = [max(below, key=lambda t: t[1]), min(above, key=lambda t: t[1]), None]

    # Illinois false position: an end kept twice in a row has its ratio halved, so
    # that a bent ratio cannot pin the search to one side.
    found = {}
    for step in range(REFINE):
        open_cases = {name: case for name, case in cases.items() if name not in found}
        if not open_cases:
            break
        guesses = {name: [flat_offset(*zip(*brackets[name][:2]))] for name in open_cases}
        ratios = ratios_along_code(open_cases, guesses, folder / f"refine{step}", threads=threads)
        for name in open_cases:
            guess, ratio = guesses[name][0], ratios[name][0]
            if math.isnan(ratio):
                raise RingError(f"the ring of {name} stops at its own flat point guess")
            if abs(ratio) < tolerance:
                found[name] = guess
                continue
            below, above, kept = brackets[name]
            if ratio < 0:
                below = (guess, ratio)
                above = (above[0], above[1] / 2) if kept == "above" else above
                kept = "above"
            else:
                above = (guess, ratio)
                below = (below[0], below[1] / 2) if kept == "below" else below
                kept = "below"
            brackets[name] = [below, above, kept]
    missing = set(cases) - set(found)
    if missing:
        raise RingError(f"the ring's flat point did not settle within {REFINE} steps for {sorted(missing)}")
    return found


# RECORDS
COLUMNS = ["case", "corner", "vbp_v", "vbn_v", "temp_c", "mhz", "ua"]


@dataclass(frozen=True)
class Record:
    case: str
    corner: str
    vbp: float
    vbn: float
    temp: float
    mhz: float
    ua: float


def write_generated(path, columns, rows, generator):
    """A generated CSV file: its generator's line, the columns, then the rows as written."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# Generated by {generator}. Do not edit.", ",".join(columns), *rows]
    path.write_text("\n".join(lines) + "\n")


def write_records(path, records, generator):
    rows = [f"{r.case},{r.corner},{r.vbp:.4f},{r.vbn:.4f},{r.temp:g},{r.mhz:.6f},{r.ua:.4f}" for r in records]
    write_generated(path, COLUMNS, rows, generator)


def generated_rows(path, columns, error, what):
    """(line number, fields) for each row of a generated CSV file with the given columns."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror}") from None
    if len(lines) < 3 or not lines[0].startswith("# Generated by") or lines[1] != ",".join(columns):
        raise error(f"{path} is not a {what}")
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != len(columns):
            raise error(f"{path} line {number} has {len(fields)} fields, expected {len(columns)}")
        yield number, fields


def read_records(path):
    records = []
    for number, fields in generated_rows(path, COLUMNS, RingError, "ring record file"):
        try:
            values = [float(f) for f in fields[2:]]
        except ValueError:
            raise RingError(f"{path} line {number} is not numeric") from None
        if values[4] <= 0:
            raise RingError(f"{path} line {number} holds a frequency that is not positive")
        records.append(Record(fields[0], fields[1], *values))
    return records


def flatness_by_case(records):
    """A/T figures for each case and corner of a record file."""
    groups = {}
    for r in records:
        groups.setdefault((r.case, r.corner), []).append(Point(r.corner, r.temp, r.mhz, r.ua))
    return {key: flatness(points) for key, points in groups.items()}
