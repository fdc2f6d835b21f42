import dataclasses
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from spicelib import RawRead

from embers import auxiliary, calibrate, ldo, ring_data, ring_model, spice, tdc
from embers.devices import CORNERS
from embers.studies.die_tables import T0, T2, markdown, readings

GENERATOR = "embers characterise count-noise from ngspice runs"
T1 = 70
STEP_TEMPS = (T0, T1, T2)
FEATURE_TEMPS = (T0,)
SHIFT = 2e-3

# The shift runs take coarser steps than the calibration's runs. The step's own error in the frequency is
# common to the runs at -SHIFT and +SHIFT, so their ratio keeps it out.
SHIFT_STEPS = 3000
RUN_SECONDS = 600
VIN = 3.3

# NOISE GRID
LOWEST_HZ = 1e-4
HIGHEST_HZ = 1e8
DEVICE_POINTS_PER_DECADE = 2
VREG_POINTS_PER_DECADE = 5

# SHIFTED DEVICES
DEVICES = {
    "aux": {"starver_p": ("ember_stage_aux", "XM1"), "inverter_p": ("ember_stage_aux", "XM2"),
            "inverter_n": ("ember_stage_aux", "XM3"), "starver_n": ("ember_stage_aux", "XM4"),
            "enable_p": ("ember_nand_en", "XM2"), "enable_n": ("ember_nand_en", "XM3")},
    "main": {"starver_p": ("ember_stage_main", "XM1"), "inverter_p": ("ember_stage_main", "XM2"),
             "inverter_n": ("ember_stage_main", "XM3"), "starver_n": ("ember_stage_main", "XM4"),
             "enable_p": ("ember_nand_en", "XM2"), "enable_n": ("ember_nand_en", "XM3")},
}

# LDO GROUPS
GROUPS = {
    "core pnp": ("xq1", "xq2", "xq3", "xq4"),
    "core resistors": ("xr1", "xr2", "xr2h"),
    "core MOS": ("xmp1", "xmp2", "xmp3", "xmp4", "xmc1", "xmc2", "xmc3", "xmc4", "xmn1", "xmn2", "xmk2", "xmcb",
                 "xmnc", "xms1", "xms2", "xms3", "xmsg"),
    "amplifier pair": ("xmn3", "xmn4"),
    "amplifier rest": ("xmp5", "xmp6", "xmnt", "xmta", "xmna", "xmnb", "xmpa", "xmpb", "xmps"),
    "divider": ("xrt", "xrb"),
    "output": ("xmpp", "xmnl", "xcd"),
}
KINDS = ("flicker", "rest")
STARVERS = ("starver_p", "starver_n")


class NoiseError(Exception):
    pass


def grid(points_per_decade):
    decades = round(math.log10(HIGHEST_HZ / LOWEST_HZ))
    return np.logspace(math.log10(LOWEST_HZ), math.log10(HIGHEST_HZ), decades * points_per_decade + 1)


# SHIFTED RINGS
def subcircuit(text, cell):
    """The lines of one .subckt block, with its start and end line numbers."""
    lines = text.splitlines()
    start = next((k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.I)), None)
    if start is None:
        raise NoiseError(f"the netlist holds no subcircuit {cell}")
    end = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise NoiseError(f"{cell} has no .ends")
    return lines, start, end


def instances(text, ring, cell):
    """How many instances of cell the ring's subcircuit holds."""
    lines, start, end = subcircuit(text, ring_data.CELLS[ring])
    found = sum(1 for line in lines[start + 1:end] if line.split() and line.split()[-1] == cell)
    if not found:
        raise NoiseError(f"{ring_data.CELLS[ring]} holds no {cell}")
    return found


def shifted(text, cell, instance, shift):
    """The netlist with a source of shift volts in series with one device's gate, in every instance of its cell."""
    lines, start, end = subcircuit(text, cell)
    for k in range(start + 1, end):
        words = lines[k].split()
        if words and words[0] == instance:
            gate = words[2]
            words[2] = "shifted_gate"
            lines[k] = " ".join(words)
            after = k + 1
            while lines[after].startswith("+"):
                after += 1
            lines.insert(after, f"vshift shifted_gate {gate} dc {shift:.6g}")
            return "\n".join(lines) + "\n"
    raise NoiseError(f"{cell} holds no instance {instance}")


def device_line(text, cell, instance):
    """The instance line of a device with its continuation lines joined, as words."""
    lines, start, end = subcircuit(text, cell)
    for k in range(start + 1, end):
        words = lines[k].split()
        if words and words[0] == instance:
            for more in lines[k + 1:end]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return words
    raise NoiseError(f"{cell} holds no instance {instance}")


# POINTS
@dataclass(frozen=True)
class Place:
    ring: str
    corner: str
    temp: int
    code: int | None


def places(pair, features):
    """Each ring's operating points: the main ring at the step temperatures, the auxiliary ring at the
    pair's codes there and at the feature codes at T0."""
    found = []
    for corner in CORNERS:
        found += [Place("main", corner, t, None) for t in STEP_TEMPS]
        found += [Place("aux", corner, t, c) for t in STEP_TEMPS for c in pair]
        found += [Place("aux", corner, t, c) for t in FEATURE_TEMPS for c in features]
    return found


def point(place, biases):
    vbp, vbn = (0.0, 0.0) if place.code is None else ring_data.code_biases(place.code, *biases)
    return ring_data.Point(place.ring, place.corner, place.temp, place.code, vbp, vbn)


# SENSITIVITY RUNS
SENSITIVITY_COLUMNS = ["ring", "device", "corner", "temp_c", "code", "shift_v", "instances", "mhz_low", "mhz_high",
                       "ua"]


def sensitivity_runs(netlists, pair, features, biases, period, folder, threads=None, shift=SHIFT, steps=None):
    """Each device's gate shifted by -shift and +shift in every instance of its cell, at every place."""
    folder = Path(folder)
    rows = []
    for ring in ("aux", "main"):
        text = Path(netlists[ring]).read_text()
        chosen = [p for p in places(pair, features) if p.ring == ring]
        points = [point(p, biases) for p in chosen]
        for device, (cell, instance) in DEVICES[ring].items():
            count = instances(text, ring, cell)
            measured = {}
            for sign, name in ((-1, "low"), (1, "high")):
                place = folder / ring / device / name
                place.mkdir(parents=True, exist_ok=True)
                path = place / "ring.spice"
                path.write_text(shifted(text, cell, instance, sign * shift))
                measured[name] = ring_data.run_points(ring, {c: path for c in CORNERS}, points,
                                                      {p: period(p) for p in points}, place / "runs", threads,
                                                      steps=steps)
            for spot, found in zip(chosen, points):
                low, high = measured["low"][found], measured["high"][found]
                rows.append({"ring": ring, "device": device, "corner": spot.corner, "temp_c": spot.temp,
                             "code": "" if spot.code is None else spot.code, "shift_v": shift, "instances": count,
                             "mhz_low": low[0], "mhz_high": high[0], "ua": (low[1] + high[1]) / 2})
    return rows


def sensitivity(row):
    """d ln f / dV of one instance's gate, from the runs with every instance shifted."""
    return math.log(row["mhz_high"] / row["mhz_low"]) / (2 * row["shift_v"]) / row["instances"]


# DEVICE NOISE RUNS
# A starver of the auxiliary ring is taken at its bias with its drain at half VREG, and its drain
# current's noise is referred to the gate. Every other device only switches, and is taken
# diode-connected at the ring's mean current, where the node's noise is the gate-referred noise
# times gm / (gm + gds).
DEVICE_COLUMNS = ["ring", "device", "corner", "temp_c", "code", "current_ua", "vgs_v",
                  *(f"{f:.3g}" for f in grid(DEVICE_POINTS_PER_DECADE))]


def device_deck(words, corner, temp, current=None, bias=None, kit=ldo.KIT):
    """A gate noise deck of one device, at a bias voltage on its gate or diode-connected at a current."""
    name, _, _, _, _, model, *parameters = words
    pmos = "pfet" in model
    rail = "vdd" if pmos else "0"
    frequencies = grid(DEVICE_POINTS_PER_DECADE)
    sweep = f"dec {DEVICE_POINTS_PER_DECADE} {frequencies[0]:.6g} {frequencies[-1]:.6g}"
    if bias is not None:
        circuit = [f"vg g 0 dc {bias:.6g} ac 1", f"vd d 0 dc {ring_data.VREG / 2:g}",
                   f"{name} d g {rail} {rail} {model} {' '.join(parameters)}", "hsense out 0 vd 1"]
        analysis = ["op", f"let vgs = {'v(vdd) - v(g)' if pmos else 'v(g)'}", "let id = abs(i(vd))", "print vgs id",
                    f"noise v(out) vg {sweep}", "setplot noise1", "wrdata density.txt inoise_spectrum"]
    else:
        drive = f"idrive d 0 dc {current:.6g} ac 1" if pmos else f"idrive 0 d dc {current:.6g} ac 1"
        circuit = [drive, f"{name} d d {rail} {rail} {model} {' '.join(parameters)}"]
        analysis = ["op", f"let vgs = {'v(vdd) - v(d)' if pmos else 'v(d)'}", f"let id = {current:.6g}",
                    "print vgs id", f"noise v(d) idrive {sweep}", "setplot noise1", "wrdata density.txt onoise_spectrum"]
    return "\n".join([f"gate noise of {name} {model}", spice.models(kit, corner), f".temp {temp}",
                      f"vdd vdd 0 {ring_data.VREG}", *circuit, ".control", *analysis, ".endc", ".end", ""])


def read_density(place, count):
    """The output density of a noise run, in V/rtHz at each grid frequency."""
    path = Path(place) / "density.txt"
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
        values = np.array([[float(word) for word in row] for row in rows])
    except (OSError, ValueError) as error:
        raise NoiseError(f"no density in {place}: {error}") from None
    if values.shape != (count, 2) or not np.all(values[:, 1] > 0):
        raise NoiseError(f"the density in {place} is not {count} positive points")
    return values[:, 1]


def printed_point(text, place):
    """The gate voltage and drain current a noise deck prints."""
    found = {key: re.findall(rf"^{key}\s*=\s*(\S+)", text, re.M) for key in ("vgs", "id")}
    if any(len(values) != 1 for values in found.values()):
        raise NoiseError(f"no operating point printed in {place}")
    try:
        return float(found["vgs"][0]), float(found["id"][0])
    except ValueError:
        raise NoiseError(f"a garbled operating point in {place}") from None


def device_runs(netlists, sensitivities, biases, folder, threads=None):
    """The gate noise of each device at each place of the shift runs."""
    folder = Path(folder)
    texts = {ring: Path(path).read_text() for ring, path in netlists.items()}
    count = len(grid(DEVICE_POINTS_PER_DECADE))
    jobs, keys = {}, {}
    for row in sensitivities:
        cell, instance = DEVICES[row["ring"]][row["device"]]
        words = device_line(texts[row["ring"]], cell, instance)
        name = f"{row['ring']}_{row['device']}_{row['corner']}_{row['temp_c']}_{row['code'] or 'none'}"
        if row["ring"] == "aux" and row["device"] in STARVERS:
            vbp, vbn = ring_data.code_biases(row["code"], *biases)
            jobs[name] = device_deck(words, row["corner"], row["temp_c"], bias=vbp if row["device"] == "starver_p" else vbn)
        else:
            jobs[name] = device_deck(words, row["corner"], row["temp_c"], current=row["ua"] * 1e-6)
        keys[name] = row

    def read(text, place):
        return printed_point(text, place), read_density(place, count)

    try:
        found = ldo.run_decks(jobs, folder, read, threads, RUN_SECONDS, ("density.txt",))
    except ldo.LdoError as error:
        raise NoiseError(str(error)) from None
    rows = []
    for name, ((vgs, current), density) in found.items():
        row = keys[name]
        rows.append({"ring": row["ring"], "device": row["device"], "corner": row["corner"], "temp_c": row["temp_c"],
                     "code": row["code"], "current_ua": current * 1e6, "vgs_v": vgs,
                     **{column: value for column, value in zip(DEVICE_COLUMNS[7:], density)}})
    return rows


# LDO NOISE RUNS
def column(group, kind):
    return f"{group.replace(' ', '_')}_{kind}"


VREG_COLUMNS = ["corner", "temp_c", "freq_hz", *(column(g, k) for g in GROUPS for k in KINDS)]


# The LDO's noise follows its operating point closely. The transient of 1 ms at ngspice's default
# tolerances that ldo_temp uses leaves the pnp core unsettled, and its noise over T_cal came out several
# times too high. The noise runs therefore settle for 1 s at reltol 1e-8, and a run at 1e-7 checks them.
NOISE_TOLERANCES = {1e-8: ".options reltol=1e-8 vntol=1e-12 abstol=1e-18",
                    1e-7: ".options reltol=1e-7 vntol=1e-11 abstol=1e-17"}
NOISE_SETTLE = 1.0
NOISE_AGREEMENT = 0.05


def vreg_deck(netlist, corner, temp, reltol=1e-8, kit=ldo.KIT):
    frequencies = grid(VREG_POINTS_PER_DECADE)
    return "\n".join([
        f"ember_ldo noise at {temp} C and {corner}",
        spice.models(kit, corner),
        f".include {Path(netlist).resolve()}",
        f".temp {temp}",
        NOISE_TOLERANCES[reltol],
        f"vin vin 0 {VIN:g} ac 1",
        "x1 vin vreg 0 ember_ldo",
        ".control",
        f"optran 0 0 0 {NOISE_SETTLE / 1000:g} {NOISE_SETTLE:g} 0",
        f"noise v(vreg) vin dec {VREG_POINTS_PER_DECADE} {frequencies[0]:.6g} {frequencies[-1]:.6g} 1",
        "setplot noise1",
        "write noise.raw all",
        ".endc",
        ".end",
        "",
    ])


def generator_group(name):
    """The group and kind of one of ngspice's noise vectors, or None for the totals."""
    if not name.startswith("onoise") or name == "onoise_spectrum":
        return None
    match = re.match(r"onoise[._][a-z]+\.x1\.([a-z0-9]+)\.", name)
    if not match:
        raise NoiseError(f"cannot place the noise vector {name}")
    instance = match.group(1)
    group = next((g for g, members in GROUPS.items() if instance in members), None)
    if group is None:
        raise NoiseError(f"the LDO's instance {instance} belongs to no group")
    part = re.search(r"[._](1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs|ib|ic|rb|rc|re|thermal)$", name)
    if part:
        return (group, "flicker") if part.group(1) == "1overf" else None
    return group, "whole"


def read_vreg(place):
    """Each group's density at VREG, flicker and the rest, in V^2/Hz, checked against the total."""
    try:
        raw = RawRead(str(Path(place) / "noise.raw"), verbose=False)
    except Exception as error:
        raise NoiseError(f"no noise raw file in {place}: {error}") from None
    frequency = np.abs(np.asarray(raw.get_trace("frequency").get_wave(), dtype=float))
    total = np.abs(np.asarray(raw.get_trace("onoise_spectrum").get_wave(), dtype=float)) ** 2
    parts = {(g, k): np.zeros_like(frequency) for g in GROUPS for k in ("whole", "flicker")}
    for name in raw.get_trace_names():
        found = generator_group(name)
        if found:
            parts[found] = parts[found] + np.abs(np.asarray(raw.get_trace(name).get_wave(), dtype=float)) ** 2
    summed = sum(parts[(g, "whole")] for g in GROUPS)
    if not np.allclose(summed, total, rtol=1e-3):
        raise NoiseError(f"the groups in {place} do not add up to the total noise")
    groups = {}
    for g in GROUPS:
        groups[(g, "flicker")] = parts[(g, "flicker")]
        groups[(g, "rest")] = np.clip(parts[(g, "whole")] - parts[(g, "flicker")], 0.0, None)
    return frequency, groups


def vreg_runs(netlist, folder, threads=None, t_cal=tdc.T_CAL):
    """The LDO's noise by group at each corner and step temperature, each run checked at the looser reltol."""
    jobs = {f"{corner}_{temp}_{reltol:g}": vreg_deck(netlist, corner, temp, reltol)
            for corner in CORNERS for temp in STEP_TEMPS for reltol in NOISE_TOLERANCES}

    def read(text, place):
        return read_vreg(place)

    try:
        found = ldo.run_decks(jobs, folder, read, threads, RUN_SECONDS, ("noise.raw",))
    except ldo.LdoError as error:
        raise NoiseError(str(error)) from None
    rows = []
    tight, loose = sorted(NOISE_TOLERANCES)
    for corner in CORNERS:
        for temp in STEP_TEMPS:
            frequency, groups = found[f"{corner}_{temp}_{tight:g}"]
            means = [mean_rms(*found[f"{corner}_{temp}_{r:g}"], t_cal) for r in (tight, loose)]
            if abs(means[1] / means[0] - 1) > NOISE_AGREEMENT:
                raise NoiseError(f"VREG's noise over T_cal at {corner}, {temp} C moves from {means[0] * 1e6:.1f} to "
                                 f"{means[1] * 1e6:.1f} uV between reltol {tight:g} and {loose:g}")
            for k, f in enumerate(frequency):
                rows.append({"corner": corner, "temp_c": temp, "freq_hz": f,
                             **{column(g, kind): groups[(g, kind)][k] for g in GROUPS for kind in KINDS}})
    return rows


def mean_rms(frequency, groups, t_cal, lowest=None):
    """The rms of VREG's mean over t_cal from the lowest frequency, in V, of the groups' summed density."""
    spectrum = Spectrum(frequency, sum(groups.values()))
    counts = [Count("VREG", "vreg", None, 0.0, t_cal, 1.0)]
    return math.sqrt(variance(counts, lambda count, f: np.sqrt(spectrum(f)), lowest or 1 / STEP_SPACING,
                              frequency[-1]))


# CHARACTERISATION
FILES = {"sensitivity": "sensitivity.csv", "shift check": "shift_check.csv", "devices": "devices.csv",
         "vreg": "vreg.csv", "requirement": "requirement.toml"}
CHECKED = (("aux", "starver_n"), ("aux", "starver_p"), ("main", "inverter_n"))


def main_periods(path, stages):
    """The main ring's period at each corner and temperature, from its chosen ring's schematic runs at nominal VREG."""
    try:
        runs = ring_model.read_runs(path)
    except ring_model.RingError as error:
        raise NoiseError(str(error)) from None
    return {(r.variant, r.temp): 1e-6 / r.mhz for r in runs if r.ring.stages == stages and r.vreg == ring_data.VREG}


def characterise(netlists, ldo_netlist, pair, features, biases, aux_period, main_period, work, folder, threads=None,
                 steps=SHIFT_STEPS):
    """The three data files of the noise study: the shift runs, the devices' gate noise and the LDO's noise."""
    folder = Path(folder)

    def period(found):
        if found.ring == "aux":
            return aux_period(found)
        if (found.variant, found.temp) not in main_period:
            raise NoiseError(f"no chosen-ring run of the main ring at {found.variant}, {found.temp} C")
        return main_period[(found.variant, found.temp)]

    shifts = sensitivity_runs(netlists, pair, features, biases, period, Path(work) / "shift", threads, steps=steps)
    write(folder / FILES["sensitivity"], shifts, SENSITIVITY_COLUMNS)
    check = shift_check(netlists, pair, biases, period, Path(work) / "shift_check", threads, steps)
    write(folder / FILES["shift check"], check, SENSITIVITY_COLUMNS)
    write(folder / FILES["devices"], device_runs(netlists, shifts, biases, Path(work) / "devices", threads),
          DEVICE_COLUMNS, DENSITY_DIGITS)
    write(folder / FILES["vreg"], vreg_runs(ldo_netlist, Path(work) / "vreg", threads), VREG_COLUMNS, DENSITY_DIGITS)


def shift_check(netlists, pair, biases, period, work, threads=None, steps=SHIFT_STEPS):
    """The checked devices again at twice the shift, at tt and T2, the auxiliary ring at the pair's lower code."""
    rows = []
    for ring, device in CHECKED:
        cell, instance = DEVICES[ring][device]
        text = Path(netlists[ring]).read_text()
        place = Place(ring, "tt", T2, pair[0] if ring == "aux" else None)
        found = point(place, biases)
        measured = {}
        for sign, name in ((-1, "low"), (1, "high")):
            folder = Path(work) / ring / device / name
            folder.mkdir(parents=True, exist_ok=True)
            path = folder / "ring.spice"
            path.write_text(shifted(text, cell, instance, 2 * sign * SHIFT))
            measured[name] = ring_data.run_points(ring, {"tt": path}, [found], {found: period(found)}, folder / "runs",
                                                  threads, steps=steps)[found]
        rows.append({"ring": ring, "device": device, "corner": "tt", "temp_c": T2,
                     "code": "" if place.code is None else place.code, "shift_v": 2 * SHIFT,
                     "instances": instances(text, ring, cell), "mhz_low": measured["low"][0],
                     "mhz_high": measured["high"][0], "ua": (measured["low"][1] + measured["high"][1]) / 2})
    return rows


# FILES
# The frequencies of the shift runs keep ten digits, since their ratio differs from one by parts in a
# thousand. The densities need six.
DENSITY_DIGITS = 6


def write(path, rows, columns, digits=10):
    lines = [",".join(f"{row[k]:.{digits}g}" if isinstance(row[k], float) else str(row[k]) for k in columns)
             for row in rows]
    auxiliary.write_generated(path, columns, lines, GENERATOR)


def read(path, columns, text_columns, what):
    """Rows of a generated file with every other column a number, failing on anything missing or garbled."""
    found = []
    for number, fields in auxiliary.generated_rows(path, columns, NoiseError, what):
        entry = {}
        for key, value in zip(columns, fields):
            if key in text_columns:
                entry[key] = value
            elif key == "code" and value == "":
                entry[key] = None
            else:
                try:
                    entry[key] = float(value)
                except ValueError:
                    raise NoiseError(f"{path} line {number} holds {value!r} in {key}") from None
                if not math.isfinite(entry[key]):
                    raise NoiseError(f"{path} line {number} holds {value!r} in {key}")
                if key in ("code", "temp_c", "instances"):
                    entry[key] = int(entry[key])
        found.append(entry)
    return found


def read_sensitivity(path):
    rows = read(path, SENSITIVITY_COLUMNS, ("ring", "device", "corner"), "shift run file")
    for row in rows:
        if row["corner"] not in CORNERS or row["device"] not in DEVICES.get(row["ring"], {}):
            raise NoiseError(f"{path} names {row['ring']} {row['device']} at {row['corner']}, which the study has not")
        if not (row["shift_v"] > 0 and row["instances"] > 0 and row["mhz_low"] > 0 and row["mhz_high"] > 0):
            raise NoiseError(f"{path} holds a shift, count or frequency that is not positive")
    return rows


def read_devices(path):
    return read(path, DEVICE_COLUMNS, ("ring", "device", "corner"), "gate noise file")


def read_vreg_noise(path):
    return read(path, VREG_COLUMNS, ("corner",), "LDO noise file")


# SPECTRA
@dataclass(frozen=True)
class Spectrum:
    """A one-sided density on a frequency grid, read between its points on log-log lines."""
    frequency: np.ndarray
    density: np.ndarray

    def __call__(self, f):
        f = np.asarray(f, dtype=float)
        if np.any(f < self.frequency[0] * (1 - 1e-9)) or np.any(f > self.frequency[-1] * (1 + 1e-9)):
            raise NoiseError(f"a frequency lies outside {self.frequency[0]:g} to {self.frequency[-1]:g} Hz")
        floor = np.maximum(self.density, 1e-300)
        return np.exp(np.interp(np.log(f), np.log(self.frequency), np.log(floor)))

    def scaled(self, factor):
        return Spectrum(self.frequency, self.density * factor)


def device_spectrum(row):
    frequency = grid(DEVICE_POINTS_PER_DECADE)
    return Spectrum(frequency, np.array([row[c] for c in DEVICE_COLUMNS[7:]]) ** 2)


def vreg_spectra(rows, corner, temp):
    """Each group's flicker and other density at VREG, in V^2/Hz, by (group, kind)."""
    chosen = sorted((r for r in rows if r["corner"] == corner and r["temp_c"] == temp), key=lambda r: r["freq_hz"])
    if not chosen:
        raise NoiseError(f"no LDO noise at {corner}, {temp} C")
    frequency = np.array([r["freq_hz"] for r in chosen])
    return {(g, k): Spectrum(frequency, np.array([r[column(g, k)] for r in chosen])) for g in GROUPS for k in KINDS}


# WINDOWS
@dataclass(frozen=True)
class Count:
    name: str
    ring: str
    code: int | None
    start: float
    length: float
    gain: float


def step_counts(readings, sensitivities, t_cal, simultaneous=False):
    """The counts of each step in the order they are taken, each over t_cal, with d(reading)/d(ln count).
    A code counted twice shares its sensitivity between its counts, since the engine takes their mean.
    With simultaneous, the pair's low and high counts of each half run side by side on two rings."""
    steps = {}
    for step in calibrate.STEPS:
        order = readings.sequence[step]
        counts, start = [], 0.0
        pair = order[:4]
        for k, code in enumerate(order):
            gain = sensitivities[f"A{step}@{code}"] / order.count(code)
            if simultaneous and k < 4:
                half = 0 if k in (0, 1) else 1
                counts.append(Count(f"A{step}@{code}", "aux" if k in (0, 2) else "aux_second", code,
                                    half * t_cal, t_cal, gain))
                start = 2 * t_cal
                continue
            counts.append(Count(f"A{step}@{code}", "aux", code, start, t_cal, gain))
            start += t_cal
        if simultaneous and pair != [pair[0], pair[1], pair[1], pair[0]]:
            raise NoiseError(f"step {step} does not count its pair as low, high, high, low")
        counts.append(Count(f"M{step}", "main", None, start, t_cal, sensitivities[f"M{step}"]))
        steps[step] = counts
    return steps


def response(counts, amplitudes, frequency):
    """Sum over the counts of gain, amplitude and the window's transform, at each frequency."""
    total = np.zeros(len(frequency), dtype=complex)
    for count, amplitude in zip(counts, amplitudes):
        x = frequency * count.length
        window = np.sinc(x) * np.exp(-2j * np.pi * frequency * (count.start + count.length / 2))
        total += count.gain * amplitude * window
    return total


def variance(counts, amplitude, lowest, highest):
    """The variance of sum(gain x count's mean of the noise), for a noise whose one-sided amplitude density
    in a count is amplitude(count, f). Below a hundred windows a frequency the windows are summed with
    their phases on a grid that resolves the whole sequence; above, the cross terms average out and
    each window's sinc^2 takes its mean, 1 / (2 (pi f T)^2)."""
    shortest = min(c.length for c in counts)
    span = max(c.start + c.length for c in counts) - min(c.start for c in counts)
    knee = min(100 / shortest, highest)
    if lowest >= knee:
        raise NoiseError("the noise band lies wholly above the windows' knee")
    logs = np.logspace(math.log10(lowest), math.log10(min(knee, 1 / span)), 400)
    linear = np.arange(logs[-1], knee, 1 / (20 * span))
    frequency = np.unique(np.concatenate([logs, linear, [knee]]))

    # A count of another ring or step weighs nothing, and its windows need not be summed.
    weighed = [c for c in counts if c.gain]
    summed = response(weighed, [amplitude(c, frequency) for c in weighed], frequency)
    found = np.trapezoid(np.abs(summed) ** 2, frequency)
    if knee < highest:
        upper = np.logspace(math.log10(knee), math.log10(highest), 400)
        power = sum(((c.gain * amplitude(c, upper)) ** 2 / (2 * (np.pi * upper * c.length) ** 2) for c in weighed),
                    np.zeros_like(upper))
        found += np.trapezoid(power, upper)
    return float(found)


# SOURCES
@dataclass
class Noise:
    """The noise sources of one corner: the LDO's groups at VREG and each ring device's gate."""
    corner: str
    vreg: dict
    devices: dict
    sensitivities: dict
    instances: dict

    @classmethod
    def of(cls, corner, shift_rows, device_rows, vreg_rows):
        vreg = {t: vreg_spectra(vreg_rows, corner, t) for t in STEP_TEMPS}
        devices, sensitivities, instances = {}, {}, {}
        for row in shift_rows:
            if row["corner"] == corner:
                key = (row["ring"], row["device"], row["temp_c"], row["code"])
                sensitivities[key] = sensitivity(row)
                instances[(row["ring"], row["device"])] = row["instances"]
        for row in device_rows:
            if row["corner"] == corner:
                devices[(row["ring"], row["device"], row["temp_c"], row["code"])] = device_spectrum(row)
        missing = set(sensitivities) ^ set(devices)
        if not sensitivities or missing:
            raise NoiseError(f"{corner} lacks shift runs or gate noise at {sorted(missing, key=str)[:3]}")
        return cls(corner, vreg, devices, sensitivities, instances)

    def sources(self):
        names = [("vreg", g, k) for g in GROUPS for k in KINDS]
        return names + [("device", ring, device) for ring, device in sorted(self.instances)]

    def amplitude(self, source, temp, gain):
        """amplitude(count, f): the source's density in a count's relative frequency, in 1/rtHz."""
        kind, first, second = source

        def vreg(count, f):
            return np.sqrt(self.vreg[temp][(first, second)](f)) / ring_data.VREG * gain(count, temp)

        def device(count, f):
            if count.ring.removesuffix("_second") != first:
                return np.zeros_like(f)
            key = (first, second, temp, count.code)
            if key not in self.devices:
                raise NoiseError(f"no gate noise of {first} {second} at {self.corner}, {temp} C, code {count.code}")
            return np.sqrt(self.devices[key](f)) * abs(self.sensitivities[key])

        return vreg if kind == "vreg" else device


def source_label(source):
    kind, first, second = source
    return f"VREG, {first}, {second}" if kind == "vreg" else f"{first} ring, {second.replace('_', ' ')}"


def step_variances(noise, steps, gain, lowest, highest):
    """Each source's variance of the reading, in K^2, summed over the independent steps. A device's
    instances are independent, and each ring of a simultaneous pair has its own devices."""
    found = {}
    for source in noise.sources():
        total = 0.0
        for step, counts in steps.items():
            temp = STEP_TEMPS[step]
            amplitude = noise.amplitude(source, temp, gain)
            if source[0] == "device":
                rings = sorted({c.ring for c in counts if c.ring.removesuffix("_second") == source[1]})
                for ring in rings:
                    own = [c if c.ring == ring else dataclasses.replace(c, gain=0.0) for c in counts]
                    total += noise.instances[source[1:]] * variance(own, amplitude, lowest, highest)
            else:
                total += variance(counts, amplitude, lowest, highest)
        found[source] = total
    return found


# FIGURES
# Steps are minutes apart, and the noise slower than their spacing is no longer common to the counts of
# one step. Each step is therefore taken on its own down to 1 / STEP_SPACING, and the steps as
# independent. Slower movement of VREG is drift, which the VREG bounds hold.
STEP_SPACING = 600.0
CHOP_HZ = 100e3
AREA_FACTOR = 16


def window(runs, stages, resolution=tdc.DESIGN_LSB):
    """T_w in s at T2 and the main ring's frequency there, from the chord of its runs over 20 to 80 C at nominal VREG."""
    found = {r.temp: r.mhz for r in runs if r.ring.stages == stages and r.vreg == ring_data.VREG}
    if not {20, T2} <= set(found):
        raise NoiseError(f"the main ring's runs lack 20 C or {T2} C")
    tc = math.log(found[T2] / found[20]) / (T2 - 20)
    return tdc.window(stages, tc, found[T2], resolution), found[T2] * 1e6


def engine_gains(die, rule, t1=T1):
    """The readings at T1/T2, d(reading at T2)/d(ln count) of each count, and of the main count in use, in K."""
    data = readings(die, rule, t1, T2)
    engine = calibrate.ENGINES["corrected"]
    options = {"min_t1": 0.0, "min_t2": 0.0, "rule": rule}
    found = calibrate.sensitivities(engine, data, die.m, [T2], "period", **options)
    result = engine.calibrate(data, "period", **options)
    step = 1e-6
    use = (result.temperature(die.m(T2) * (1 + step)) - result.temperature(die.m(T2))) / step
    return data, {name: values[0] for name, values in found.items()}, use


def figures(noise, die, rule, gain, t_cal, t_w, main_hz, simultaneous=False, lowest=None):
    """Each source's variance in K^2 of the calibration and of a normal reading at T2."""
    lowest = lowest or 1 / STEP_SPACING
    data, gains, use = engine_gains(die, rule)

    def supply(count, temp):
        return gain("main" if count.ring == "main" else "aux", temp, count.code)

    steps = step_counts(data, gains, t_cal, simultaneous)
    calibration = step_variances(noise, steps, supply, lowest, main_hz / 2)
    reading = {}
    counts = [Count("M", "main", None, 0.0, t_w, use)]
    for source in noise.sources():
        amplitude = noise.amplitude(source, T2, supply)
        scale = noise.instances[source[1:]] if source[0] == "device" else 1
        reading[source] = scale * variance(counts, amplitude, lowest, main_hz / 2)
    return {"calibration": calibration, "reading": reading}


def three_sigma(variances, chosen=None):
    return 3 * math.sqrt(sum(v for s, v in variances.items() if chosen is None or chosen(s)))


# REMEDIES
def chopped(noise, groups, frequency=CHOP_HZ):
    """The noise with the flicker of groups moved above the chopping frequency, which leaves its density
    there as a floor below it."""
    vreg = {}
    for temp, spectra in noise.vreg.items():
        vreg[temp] = dict(spectra)
        for group in groups:
            found = spectra[(group, "flicker")]
            floor = float(found(frequency))
            vreg[temp][(group, "flicker")] = Spectrum(found.frequency,
                                                      np.where(found.frequency < frequency, floor, found.density))
    return dataclasses.replace(noise, vreg=vreg)


def enlarged(noise, groups, factor=AREA_FACTOR):
    """The noise with the flicker of groups divided by factor, as for gate areas factor times larger."""
    vreg = {t: {k: (s.scaled(1 / factor) if k[0] in groups and k[1] == "flicker" else s) for k, s in spectra.items()}
            for t, spectra in noise.vreg.items()}
    return dataclasses.replace(noise, vreg=vreg)


# REQUIREMENT
# Attempt 2's lines that stay as they were, each with its kind. The PTAT line holds a residual of the
# rule beside its 3 sigma part, so it adds linearly.
BUDGET = 2.0
KEPT = (("main code's curvature", "systematic"), ("PTAT quantity after the rule", "systematic"),
        ("VIN movement and temperature drift during a step", "systematic"),
        ("quantisation of the calibration readings", "systematic"), ("quantisation of M in a reading", "systematic"),
        ("margin", "systematic"))
LINES = {"value": ("VREG's value over mismatch, 3 sigma", "mV", "random"),
         "mismatch slope": ("VREG's slope over mismatch, 3 sigma", "ppm/K", "random"),
         "resistor slope": ("VREG's slope at the resistor corners", "ppm/K", "systematic"),
         "noise": ("VREG's mean over T_cal, rms", "uV", "random"),
         "line": ("loaded line regulation, VIN 3.0 to 3.6 V", "mV", "systematic")}


def share(systematic, random, budget=BUDGET):
    """The equal share in C of each of the LDO's lines that closes the budget, with the lines kept at
    their figures: systematic ones add, random ones at 3 sigma add as the root of their sum of squares.
    None where the kept lines leave no room."""
    count = {kind: sum(1 for _, _, k in LINES.values() if k == kind) for kind in ("systematic", "random")}

    def total(x):
        return sum(systematic) + count["systematic"] * x + math.sqrt(sum(r * r for r in random) + count["random"] * x * x)

    if total(0.0) >= budget:
        return None
    return float(brentq(lambda x: total(x) - budget, 0.0, budget))


def limits(each, per_unit):
    """Each line's limit in its own unit, from its share and its C per unit."""
    if set(per_unit) != set(LINES) or any(not (math.isfinite(v) and v > 0) for v in per_unit.values()):
        raise NoiseError("every line of the LDO's requirement needs a positive C per unit")
    return {line: each / per_unit[line] for line in LINES}


def write_requirement(path, found, per_unit, each, generator):
    lines = [f"# Generated by {generator}. Do not edit.", f"share_c = {each!r}"]
    lines += ["", "[limits]"] + [f'"{line}" = {found[line]!r}' for line in LINES]
    lines += ["", "[c_per_unit]"] + [f'"{line}" = {per_unit[line]!r}' for line in LINES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_requirement(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise NoiseError(f"{path} is not TOML: {error}") from None
    found = data.get("limits", {})
    if set(found) != set(LINES) or not all(isinstance(v, float) and v > 0 for v in found.values()):
        raise NoiseError(f"{path} does not give a positive limit for each of {', '.join(LINES)}")
    return found


def misses(requirement, figures):
    """The lines whose figure lies past its limit, each with figure and limit. A missing or garbled figure fails."""
    if set(figures) != set(LINES):
        raise NoiseError(f"the LDO's figures must name exactly {', '.join(LINES)}")
    found = {}
    for line, limit in requirement.items():
        figure = figures[line]
        if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure) or figure < 0:
            raise NoiseError(f"the LDO's figure for {line} is {figure!r}, not a magnitude")
        if figure > limit:
            found[line] = (figure, limit)
    return found


# STUDY
@dataclass
class Inputs:
    noise: dict
    dies: dict
    rule: object
    gains: dict
    t_cal: float
    t_w: float
    main_hz: float
    kept: dict
    per_unit: dict
    present: dict


def vreg_rms(noise, t_cal, temp=T2):
    """The rms of VREG's mean over t_cal, in V."""
    spectra = noise.vreg[temp]
    return mean_rms(next(iter(spectra.values())).frequency, {k: s.density for k, s in spectra.items()}, t_cal)


def is_ldo(source):
    return source[0] == "vreg"


def group_of(source):
    return f"VREG, {source[1]}" if is_ldo(source) else source_label(source)


REMEDIES = {
    "as drawn": lambda noise: noise,
    "amplifier chopped": lambda noise: chopped(noise, ("amplifier pair", "amplifier rest")),
    "amplifier and core MOS chopped": lambda noise: chopped(noise, ("amplifier pair", "amplifier rest", "core MOS")),
    f"amplifier pair {AREA_FACTOR} times the area": lambda noise: enlarged(noise, ("amplifier pair",)),
    f"core MOS and amplifier pair {AREA_FACTOR} times the area": lambda noise: enlarged(noise, ("amplifier pair",
                                                                                               "core MOS")),
}


def remedy_figures(inputs):
    """{(remedy, simultaneous): {corner: figures}} over the remedies, with and without two auxiliary rings.
    The design as drawn is ("as drawn", False)."""
    found = {}
    for name, change in REMEDIES.items():
        for simultaneous in (False, True):
            found[(name, simultaneous)] = {
                corner: figures(change(noise), inputs.dies[corner], inputs.rule, inputs.gains[corner], inputs.t_cal,
                                inputs.t_w, inputs.main_hz, simultaneous)
                for corner, noise in inputs.noise.items()}
    return found


def worst(by_corner, key, chosen=None):
    """The corner whose 3 sigma is greatest, with that figure; ties go to the corner named first in order."""
    corner = max(sorted(by_corner), key=lambda c: three_sigma(by_corner[c][key], chosen))
    return corner, three_sigma(by_corner[corner][key], chosen)


def combined(found, chosen=None):
    """3 sigma of the calibration and a normal reading together, independent of each other."""
    return 3 * math.sqrt(sum(v for key in ("calibration", "reading") for s, v in found[key].items()
                             if chosen is None or chosen(s)))


def noise_lines(inputs, drawn):
    corners = sorted(drawn)
    sources = inputs.noise[corners[0]].sources()
    groups = list(dict.fromkeys(group_of(s) for s in sources))
    rows = []
    for group in groups:
        cells = []
        for key in ("calibration", "reading"):
            cells += [f"{three_sigma(drawn[c][key], lambda s: group_of(s) == group):.3f}" for c in corners]
        rows.append((group, *cells))
    rows.append(("all", *(f"{three_sigma(drawn[c][key]):.3f}" for key in ("calibration", "reading") for c in corners)))
    header = ["source", *(f"calibration, {c}" for c in corners), *(f"reading, {c}" for c in corners)]
    return ["## Noise through the engine", "",
            f"Attempt 2's rule on the nominal dies, T1/T2 {T1}/{T2} C, the reading at {T2} C. Each count takes "
            f"T_cal of {inputs.t_cal * 1e3:.2f} ms, a normal reading T_w of {inputs.t_w * 1e6:.2f} us. Steps are "
            f"taken as {STEP_SPACING / 60:g} minutes apart, so each step's noise runs from {1 / STEP_SPACING * 1e3:.2f} "
            f"mHz and the steps are independent. The band ends at half the main ring's {inputs.main_hz / 1e6:.1f} MHz. "
            f"3 sigma in C.", "", markdown(header, rows)]


def remedy_lines(inputs, found):
    rows = []
    for (name, simultaneous), by_corner in found.items():
        corner, calibration = worst(by_corner, "calibration")
        reading_corner, reading = worst(by_corner, "reading")
        total_corner = max(sorted(by_corner), key=lambda c: combined(by_corner[c]))
        rows.append((name + (", two auxiliary rings" if simultaneous else ""), f"{calibration:.3f} ({corner})",
                     f"{reading:.3f} ({reading_corner})",
                     f"{combined(by_corner[total_corner]):.3f} ({total_corner})",
                     f"{combined(by_corner[total_corner], is_ldo):.3f}"))
    return ["## Flicker removed by design", "",
            f"Chopping moves the flicker of the chopped devices above {CHOP_HZ / 1e3:g} kHz, {CHOP_HZ * inputs.t_cal:g} "
            f"periods in each count, and leaves its density there as a floor below it. The two auxiliary rings count "
            f"the pair's codes side by side, low and high in the first half and high and low in the second. Larger "
            f"gates divide the flicker of the group by their area. Worst corner in brackets, 3 sigma in C.", "",
            markdown(["remedy", "calibration", "normal reading", "both", "of which the LDO"], rows)]


# COSTS
SWITCHES = 8
SWITCH_GATE = (0.42, 0.5)
COUNTER_BITS = 19


def gate_area(text, group):
    """The summed W x L in um2 of an LDO group's MOS, with each instance's multiplier."""
    area = 0.0
    for instance in GROUPS[group]:
        words = device_line(text, "ember_ldo", instance.upper())
        values = dict(w.split("=", 1) for w in words if "=" in w and w.split("=", 1)[0] in ("W", "L", "mult"))
        if not {"W", "L"} <= set(values):
            continue
        area += float(values["W"]) * float(values["L"]) * float(values.get("mult", 1))
    return area


def cost_lines(ldo_text, aux_area, aux_ua):
    gate = SWITCH_GATE[0] * SWITCH_GATE[1]
    drive = SWITCHES * gate * ldo.THICK_OXIDE_DENSITY * VIN * CHOP_HZ
    pair, core = gate_area(ldo_text, "amplifier pair"), gate_area(ldo_text, "core MOS")
    rows = [
        ("amplifier chopped", f"{SWITCHES} switches, {SWITCHES * gate:.1f} of gate",
         f"{drive * 1e9:.1f} nA of switch drive while calibrating", "none in a normal reading", "a chopping clock input"),
        ("amplifier and core MOS chopped", f"{2 * SWITCHES} switches, {2 * SWITCHES * gate:.1f} of gate",
         f"{2 * drive * 1e9:.1f} nA of switch drive while calibrating", "none in a normal reading",
         "a chopping clock input"),
        (f"amplifier pair {AREA_FACTOR} times the area", f"{(AREA_FACTOR - 1) * pair:.0f} of gate", "none", "none",
         "none"),
        (f"core MOS and amplifier pair {AREA_FACTOR} times the area", f"{(AREA_FACTOR - 1) * (pair + core):.0f} of gate",
         "none", "none", "none"),
        ("two auxiliary rings", f"a second ring of {aux_area:g} and a {COUNTER_BITS}-bit counter with its latches",
         f"{aux_ua:.1f} uA more while calibrating", "none in a normal reading",
         f"a second {COUNTER_BITS}-bit count, or a multiplexer on the first"),
    ]
    return ["### Costs", "",
            f"Gate areas are W x L from the schematic, without wells and wiring. The switches are nfet_g5v0d10v5 at "
            f"W {SWITCH_GATE[0]:g} and L {SWITCH_GATE[1]:g} um, each gate charged to {VIN:g} V once a chopping "
            f"period.", "",
            markdown(["remedy", "area, um2", "quiescent current", "energy", "ports"], rows)]


# REQUIREMENT LINES
def requirement_figures(inputs, drawn):
    """The kept lines and the ring's own noise, the LDO noise's C per uV, and each line's C per unit."""
    corner = max(sorted(drawn), key=lambda c: combined(drawn[c], is_ldo))
    microvolts = vreg_rms(inputs.noise[corner], inputs.t_cal) * 1e6
    ring = max(combined(drawn[c], lambda s: not is_ldo(s)) for c in drawn)
    per_unit = {**inputs.per_unit, "noise": combined(drawn[corner], is_ldo) / microvolts}
    return ring, microvolts, corner, per_unit


def requirement_lines(inputs, drawn, committed=None):
    ring, microvolts, corner, per_unit = requirement_figures(inputs, drawn)
    systematic = [inputs.kept[name] for name, kind in KEPT if kind == "systematic"]
    each = share(systematic, [ring])
    rows = [(name, kind, f"{inputs.kept[name]:.2f}") for name, kind in KEPT]
    rows.append(("ring devices' noise, calibration and reading", "random", f"{ring:.2f}"))
    out = ["## The LDO's requirement", "",
           "Attempt 2's lines that stay, the ring's own noise, and an equal share for each of the LDO's five "
           "lines. Systematic lines add, random lines at 3 sigma add as the root of their sum of squares.", "",
           markdown(["line", "kind", "C"], rows), ""]
    if each is None:
        room = BUDGET - sum(systematic) - ring
        out.append(f"The kept lines and the ring's noise take {BUDGET - room:.2f} C of {BUDGET:g} C, so no LDO closes "
                   f"the budget.")
        return out, None
    found = limits(each, per_unit)
    present = {**inputs.present, "noise": microvolts}
    missed = misses(found, present)
    rows = []
    for line, (label, unit, kind) in LINES.items():
        rows.append((label, kind, f"{per_unit[line]:.3g} C/{unit}", f"{found[line]:.3g} {unit}",
                     f"{present[line]:.3g} {unit}", "misses" if line in missed else "holds"))
    out += [f"Each of the LDO's lines takes {each:.3f} C. The noise line is VREG's rms over a T_cal mean from "
            f"{1 / STEP_SPACING * 1e3:.2f} mHz, with the present spectrum's shape at {corner}.", "",
            markdown(["line", "kind", "C per unit", "limit", "ember_ldo", ""], rows)]
    if committed is not None and any(not math.isclose(committed[k], found[k], rel_tol=1e-9) for k in LINES):
        raise NoiseError("the committed requirement is not the one the study gives, run embers fit-ldo-requirement")
    return out, (found, per_unit, each)


# CHOICE OF CORE
# The architecture's quiescent table gives the reference 0.4 uA, and its area table gives the reference,
# amplifier, pass device and divider 4000 um2 together.
REFERENCE_CURRENT_NA = 400
LDO_AREA = 4000
REST = ("amplifier pair", "amplifier rest", "divider", "output")


def rest_noise(noise, t_cal, chopped_amplifier=False):
    """The rms over T_cal of VREG's noise from all but the core, in uV."""
    if chopped_amplifier:
        noise = chopped(noise, ("amplifier pair", "amplifier rest"))
    spectra = noise.vreg[T2]
    chosen = {k: s.density for k, s in spectra.items() if k[0] in REST}
    return mean_rms(next(iter(spectra.values())).frequency, chosen, t_cal) * 1e6


def candidates(cores, rest, line):
    """Each core with the amplifier as drawn and chopped, in the requirement's units, the whole LDO's noise
    being the core's and the rest's in quadrature."""
    found = {}
    for core, figures in cores.items():
        for chop, other in rest.items():
            found[(core, chop)] = {**{k: figures[k] for k in ("value", "mismatch slope", "resistor slope")},
                                   "noise": math.hypot(figures["noise"], other), "line": line,
                                   "iq": figures["iq"], "gate": figures["gate"]}
    return found


def shortfall(requirement, figures):
    """The largest ratio of a figure to its limit, with its line. Ties go to the line named first."""
    ratios = {line: figures[line] / requirement[line] for line in LINES}
    line = max(LINES, key=lambda k: ratios[k])
    return ratios[line], line


def choice_lines(requirement, found):
    rows = []
    for (core, chop), figures in found.items():
        ratio, line = shortfall(requirement, figures)
        fits = figures["iq"] <= REFERENCE_CURRENT_NA and figures["gate"] <= LDO_AREA
        rows.append((core, "chopped" if chop else "as drawn",
                     *(f"{figures[k] / requirement[k]:.2f}" for k in LINES), f"{figures['iq']:.0f}",
                     f"{figures['gate']:.0f}", f"{ratio:.1f} times on {line}" if ratio > 1 else "meets every line",
                     "yes" if fits else "no"))
    best = min(found, key=lambda k: (shortfall(requirement, found[k])[0], k))
    ratio, line = shortfall(requirement, found[best])
    verdict = (f"No core meets the requirement. The nearest is {best[0]} with the amplifier "
               f"{'chopped' if best[1] else 'as drawn'}, {ratio:.1f} times over on {LINES[line][0]}."
               if ratio > 1 else f"{best[0]} with the amplifier {'chopped' if best[1] else 'as drawn'} meets it.")
    return ["## The reference cores against the requirement", "",
            f"Each figure over its limit. The noise is the core's own over T_cal at tt, 27 C, with the rest of "
            f"ember_ldo's at {T2} C in quadrature, the amplifier as drawn or chopped at {CHOP_HZ / 1e3:g} kHz. The "
            f"line regulation is the present LDO's for every core. The quiescent current and gate area are the "
            f"core's, against the reference's {REFERENCE_CURRENT_NA} nA and the {LDO_AREA} um2 of the LDO's area "
            f"line.", "",
            markdown(["core", "amplifier", *LINES, "Iq, nA", "gate, um2", "largest miss", "within Iq and area"],
                     rows), "", verdict]
