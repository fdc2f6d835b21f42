import dataclasses
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from embers import auxiliary, energy, ldo
from embers.studies.die_tables import T2, DieError, judge, markdown, model_lines

GENERATOR = "embers characterise settling from ngspice runs of ember_ldo"
COLUMNS = ["case", "corner", "process", "passives", "vin_v", "temp_c", "step_ua", "settle_us", "window_us",
           "final_v", "tail_ppm", "later_ppm", "settled_us", "drift_ppm"]

# CORNERS
# MOS corner, VIN, temperature and passive level of each sign-off corner, as the limits file gives them.
SIGNOFF = {"tt": ("tt", 3.3, 27, "nominal"), "ss_cold": ("ss", 3.0, 20, "high"),
           "ff_hot": ("ff", 3.6, 80, "low")}

# CONVERSION
# T_w and supply current of the chosen main ring at each corner, on the schematic.
WINDOW = {"tt": 3.82e-6, "ss_cold": 4.75e-6, "ff_hot": 2.82e-6}
RING_CURRENT = {"tt": 14.74e-6, "ss_cold": 12.15e-6, "ff_hot": 16.72e-6}
LOADS = ("bench", "ring")
SWEEP_TEMPS = (20, 50, 80)
LATER = 1e-6

# TRANSIENT
# The step, its 10 ns edge and the 1.1 ms stop are those of the ldo_step bench, and the settling band
# is its 1 mV. The tolerances are those of the ring runs. At the kit's default reltol the window's mean
# at tt moved by 4 ppm, and halving the step moved it by 0.3 ppm.
STEP_AT = 100e-6
EDGE = 10e-9
STOP = 1.1e-3
MAX_STEP = 10e-9
TOLERANCES = ".options reltol=1e-6 vntol=1e-9 abstol=1e-15"
BAND = 1e-3

# The last 100 us must hold within 1 ppm of the final VREG, or the final value is not final.
DRIFT_SPAN = 100e-6
DRIFT_PPM = 1.0
RUN_SECONDS = 900


class SettlingError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    corner: str
    load: str
    temp: int

    @property
    def name(self):
        suffix = "" if self.temp == SIGNOFF[self.corner][2] else f"_{self.temp}c"
        return f"{self.corner}_{self.load}{suffix}"

    @property
    def process(self):
        return SIGNOFF[self.corner][0]

    @property
    def vin(self):
        return SIGNOFF[self.corner][1]

    @property
    def passives(self):
        return SIGNOFF[self.corner][3]

    @property
    def step(self):
        return ldo.LOAD if self.load == "bench" else RING_CURRENT[self.corner]

    @property
    def settle(self):
        return energy.SETTLE[self.corner]

    @property
    def window(self):
        return WINDOW[self.corner]


@dataclass(frozen=True)
class Row:
    case: Case
    final: float
    tail_ppm: float
    later_ppm: float
    settled: float
    drift_ppm: float


@dataclass(frozen=True)
class Reading:
    case: Case
    tail_ppm: float
    later_ppm: float
    single_c: float
    summed_c: float | None


def cases():
    """Each sign-off corner at its own temperature with the bench's step and with the main ring's current,
    then tt with the ring's current across the temperature sweep."""
    found = [Case(corner, load, SIGNOFF[corner][2]) for corner in SIGNOFF for load in LOADS]
    found += [Case("tt", "ring", temp) for temp in SWEEP_TEMPS]
    return found


# DECKS
def deck(case, netlist):
    """The ldo_step bench's operating point and load step at one case, with the waveform written for the
    window means."""
    lines = [f"ember_ldo settling {case.name}", *model_lines(case.process, case.passives, 0),
             f".include {Path(netlist).resolve()}", f".temp {case.temp}", TOLERANCES,
             f"vin vin 0 {case.vin:g}",
             f"iload vreg 0 pwl(0 0 {STEP_AT:g} 0 {STEP_AT + EDGE:g} {case.step:g})",
             "x1 vin vreg 0 ember_ldo", ".control", "set num_threads=1", "set numdgt=10",
             "optran 0 0 0 1u 1m 0", f"tran {MAX_STEP:g} {STOP:g} 0 {MAX_STEP:g}", "wrdata tail.txt v(vreg)",
             "let final_v = v(vreg)[length(v(vreg)) - 1]", "print final_v", ".endc", ".end", ""]
    return "\n".join(lines)


# WAVEFORMS
def window_mean(times, errors, start, width):
    """Mean of errors over [start, start + width], trapezoidal, with the ends interpolated."""
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    if not (math.isfinite(start) and math.isfinite(width) and width > 0):
        raise SettlingError(f"the window from {start!r} over {width!r} s is not usable")
    if times.size < 2 or times.size != errors.size or np.any(np.diff(times) <= 0):
        raise SettlingError("a waveform needs two or more points at rising times")
    if start < times[0] or start + width > times[-1]:
        raise SettlingError(f"the window from {start:g} s over {width:g} s leaves the waveform's "
                            f"{times[0]:g} to {times[-1]:g} s")
    inside = (times > start) & (times < start + width)
    edges = np.interp([start, start + width], times, errors)
    span = np.concatenate([[start], times[inside], [start + width]])
    values = np.concatenate([[edges[0]], errors[inside], [edges[1]]])
    return float(np.trapezoid(values, span) / width)


def settling_time(times, volts, final):
    """The time after the step at which VREG last leaves the 1 mV band about its final value."""
    outside = times[np.abs(volts - final) > BAND]
    return float(outside.max() - STEP_AT) if outside.size else 0.0


def measured(case, text, place):
    """A row from a run's printed final VREG and its waveform."""
    found = re.findall(r"^final_v\s*=\s*(\S+)\s*$", text, re.M)
    try:
        final = float(found[0])
        data = np.loadtxt(place / "tail.txt", ndmin=2)
    except (IndexError, ValueError, OSError):
        raise SettlingError(f"{place} holds no final VREG or no readable waveform") from None
    if data.shape[1] != 2 or not np.all(np.isfinite(data)) or not 1.0 < final < 2.5:
        raise SettlingError(f"{place} holds a waveform or final VREG it cannot have")
    times, volts = data[:, 0], data[:, 1]
    if abs(volts[-1] - final) > 1e-9 or abs(times[-1] - STOP) > MAX_STEP:
        raise SettlingError(f"{place} wrote a waveform that does not end at the printed final VREG")
    after = np.diff(times[times >= STEP_AT])
    if after.size == 0 or after.max() > MAX_STEP * (1 + 1e-3):
        raise SettlingError(f"{place} stepped wider than {MAX_STEP:g} s after the load step")
    errors = (volts - final) / final * 1e6
    start = STEP_AT + case.settle
    tail = window_mean(times, errors, start, case.window)
    later = window_mean(times, errors, start + LATER, case.window)
    drift = float(np.max(np.abs(errors[times >= STOP - DRIFT_SPAN])))
    if drift > DRIFT_PPM:
        raise SettlingError(f"{case.name} still moves by {drift:.2f} ppm over the last {DRIFT_SPAN * 1e6:g} us")
    return Row(case, final, tail, later, settling_time(times, volts, final), drift)


# RUNS
def run(jobs, folder, threads=None):
    """Run named decks side by side, one ngspice thread each, and return {name: (log, folder)}."""
    try:
        return ldo.run_decks(jobs, folder, lambda text, place: (text, place), threads, RUN_SECONDS, ("tail.txt",))
    except ldo.LdoError as error:
        raise SettlingError(str(error)) from None


def characterise(netlist, folder, threads=None):
    if not Path(netlist).is_file():
        raise SettlingError(f"no ember_ldo netlist at {netlist}")
    try:
        jobs = {case.name: deck(case, netlist) for case in cases()}
    except DieError as error:
        raise SettlingError(str(error)) from None
    found = run(jobs, folder, threads)
    return [measured(case, *found[case.name]) for case in cases()]


# FILES
def write(path, rows):
    lines = []
    for r in rows:
        c = r.case
        lines.append(",".join([c.name, c.corner, c.process, c.passives, f"{c.vin:g}", str(c.temp), f"{c.step * 1e6:g}",
                               f"{c.settle * 1e6:g}", f"{c.window * 1e6:g}", f"{r.final:.9f}", f"{r.tail_ppm:.3f}",
                               f"{r.later_ppm:.3f}", f"{r.settled * 1e6:.3f}", f"{r.drift_ppm:.4f}"]))
    auxiliary.write_generated(path, COLUMNS, lines, GENERATOR)


def read(path):
    """The rows in the order of cases(), refusing a missing or garbled file, a line that does not agree with
    its case, and a missing case."""
    known = {case.name: case for case in cases()}
    found = {}
    for number, line in auxiliary.generated_rows(path, COLUMNS, SettlingError, "file of load steps"):
        try:
            name, corner, process, passives = line[:4]
            vin, temp, step, settle, window = float(line[4]), int(line[5]), float(line[6]), float(line[7]), \
                float(line[8])
            final, tail, later, settling, drift = (float(value) for value in line[9:])
        except ValueError:
            raise SettlingError(f"{path} line {number} is garbled") from None
        case = known.get(name)
        if case is None or name in found:
            raise SettlingError(f"{path} line {number} names an unknown or repeated case {name!r}")
        agrees = (corner, process, passives, temp) == (case.corner, case.process, case.passives, case.temp) \
            and math.isclose(vin, case.vin) and math.isclose(step, case.step * 1e6) \
            and math.isclose(settle, case.settle * 1e6) and math.isclose(window, case.window * 1e6)
        figures = (final, tail, later, settling, drift)
        if not agrees or not all(math.isfinite(x) for x in figures) or not 1.0 < final < 2.5 \
                or settling < 0 or not 0 <= drift <= DRIFT_PPM:
            raise SettlingError(f"{path} line {number} does not agree with case {name}")
        found[name] = Row(case, final, tail, later, settling * 1e-6, drift)
    missing = [name for name in known if name not in found]
    if missing:
        raise SettlingError(f"{path} holds no case {missing[0]}")
    return [found[name] for name in known]


# READING ERRORS
def tail_sweep(rows):
    """The tail's mean in ppm at tt with the ring's current, by temperature of the sweep."""
    sweep = {r.case.temp: r.tail_ppm for r in rows if r.case.corner == "tt" and r.case.load == "ring"}
    missing = [t for t in SWEEP_TEMPS if t not in sweep]
    if missing:
        raise SettlingError(f"no tt row with the ring's current at {missing[0]} C")
    return {t: sweep[t] for t in SWEEP_TEMPS}


def tail_slope(rows):
    """The chord slope in ppm/K of the tail's mean over the sweep."""
    sweep = tail_sweep(rows)
    return (sweep[SWEEP_TEMPS[-1]] - sweep[SWEEP_TEMPS[0]]) / (SWEEP_TEMPS[-1] - SWEEP_TEMPS[0])


def summed_error(die, rule, t1, rows, main_gain):
    """The largest change of the die's reading error over its main runs' temperatures, with its worst
    temperature, when every main count of calibration and use carries the tail's mean at its
    temperature, linear between the sweep's points. main_gain gives the main ring's supply gain by
    temperature."""
    sweep = tail_sweep(rows)
    temps = sorted(t for t, code in die.main.points if code is None)
    shape = {t: float(np.interp(t, SWEEP_TEMPS, [sweep[x] for x in SWEEP_TEMPS])) * 1e-6 for t in temps}

    def gain(ring, temp, code):
        return main_gain(temp) if ring == "main" else 0.0

    tailed = dataclasses.replace(die, supply={"profile": shape, "gain": gain})
    base, moved = judge(die, rule, t1, T2), judge(tailed, rule, t1, T2)
    if base.errors is None or moved.errors is None:
        raise SettlingError(f"{die.name} does not calibrate: {base.failure or moved.failure}")
    return largest({t: moved.errors[t] - base.errors[t] for t in base.errors})


def largest(change):
    """The change of largest size with its temperature, ties to the lower temperature."""
    if not change:
        raise SettlingError("no temperature to pick a largest change from")
    temp = max(change, key=lambda t: (abs(change[t]), -t))
    return change[temp], temp


def reading_errors(rows, per_ppm, summed):
    """Each case's tail mean and its reading error in C with a single main count over T_cal, and, at tt
    with the ring's current, the summed conversions' error. per_ppm is the reading's move in C per ppm
    of VREG moved after calibration, summed the error from summed_error."""
    if not math.isfinite(per_ppm) or not math.isfinite(summed):
        raise SettlingError(f"{per_ppm!r} C per ppm or {summed!r} C is not a usable figure")
    tail_sweep(rows)
    return [Reading(r.case, r.tail_ppm, r.later_ppm, r.tail_ppm * per_ppm,
                    summed if r.case.corner == "tt" and r.case.load == "ring" else None) for r in rows]


def worst(readings):
    """The reading with the ring's current whose single-count error is largest in size."""
    ring = [r for r in readings if r.case.load == "ring"]
    if not ring:
        raise SettlingError("no reading with the ring's current")
    return max(ring, key=lambda r: abs(r.single_c))


def table(rows, per_ppm, summed):
    """The cases with their reading errors. summed is the summed conversions' error and its temperature."""
    readings = reading_errors(rows, per_ppm, summed[0])
    body = [[r.case.name, r.case.corner, r.case.temp, f"{r.case.step * 1e6:g}", f"{r.case.settle * 1e6:g}",
             f"{r.case.window * 1e6:g}", f"{row.settled * 1e6:.2f}", f"{r.tail_ppm:.1f}", f"{r.later_ppm:.1f}",
             f"{r.single_c:+.3f}"] for r, row in zip(readings, rows)]
    largest = worst(readings)
    return [markdown(["case", "corner", "°C", "step, uA", "t_s, us", "T_w, us", "1 mV settling, us",
                      "tail mean, ppm", "1 us later, ppm", "single T_cal count, °C"], body), "",
            f"The largest single-count error with the ring's current is {largest.single_c:+.3f} °C, "
            f"{largest.case.name}. The tail's mean moves by {tail_slope(rows):+.2f} ppm/K at tt with the ring's "
            f"current over {SWEEP_TEMPS[0]} to {SWEEP_TEMPS[-1]} °C, and a calibration that sums normal "
            f"conversions reads {summed[0]:+.3f} °C off at worst, at {summed[1]:g} °C."]
