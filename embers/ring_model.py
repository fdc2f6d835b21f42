import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from embers import auxiliary, devices, ring_data, sizing, spice
from embers.devices import CORNERS, KELVIN

VREG = sizing.VREG
KIT = "sky130A"
FLAVOURS = {"lvt": ("nfet_01v8_lvt", "pfet_01v8_lvt"), "svt": ("nfet_01v8", "pfet_01v8")}
SHORTEST = {"lvt": 0.35, "svt": 0.15}
CELLS = ("starved", "inverter")
NARROWEST = 0.42
P_TO_N = 2

T0 = 25
T1 = 70
GRID_TEMPS = (20, 25, 40, 50, 60, 70, 80)


class RingError(Exception):
    pass


# CANDIDATES
@dataclass(frozen=True)
class Ring:
    """A main ring: flavour, stage cell, NMOS width (the PMOS is twice as wide), one length for every
    device and the stage count, NAND included."""

    flavour: str
    cell: str
    width: float
    length: float
    stages: int

    def __post_init__(self):
        if self.flavour not in FLAVOURS:
            raise RingError(f"no flavour {self.flavour!r}")
        if self.cell not in CELLS:
            raise RingError(f"no stage cell {self.cell!r}")
        if not self.width >= NARROWEST:
            raise RingError(f"width {self.width} um is below the kit's {NARROWEST} um")
        if not self.length >= SHORTEST[self.flavour]:
            raise RingError(f"length {self.length} um is below the {self.flavour} devices' {SHORTEST[self.flavour]} um")
        if isinstance(self.stages, bool) or not isinstance(self.stages, int) or self.stages < 3 or self.stages % 2 == 0:
            raise RingError("the stage count must be an odd whole number of 3 or more")

    @property
    def name(self):
        return f"{self.flavour}_{self.cell}_w{self.width:g}_l{self.length:g}_n{self.stages}"

    @property
    def models(self):
        return FLAVOURS[self.flavour]


def grid():
    """The candidate rings run in ngspice for the surrogate."""
    rings = []
    for flavour in FLAVOURS:
        for cell in CELLS:
            lengths = sorted({SHORTEST[flavour], 0.35, 0.5, 0.7, 1.0, 1.4})
            for length in lengths:
                rings.append(Ring(flavour, cell, 0.42, length, 15))
            for length in (lengths[0], 0.7, 1.4):
                rings.append(Ring(flavour, cell, 0.84, length, 15))
    for flavour, cell in (("lvt", "starved"), ("svt", "inverter")):
        for stages in (9, 21):
            rings.append(Ring(flavour, cell, 0.42, 0.7, stages))

    # The search's first optimum lay at 1.2 um, where the low-Vt starved ring's bend grows fastest
    # with length, so the grid holds more lengths there.
    for width, length in ((0.42, 1.1), (0.42, 1.2), (0.42, 1.3), (0.84, 1.0), (0.84, 1.2)):
        rings.append(Ring("lvt", "starved", width, length, 15))
    return rings


# NETLIST
def _device(name, drain, gate, source, body, model, width, length):
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} L={length:g} W={width:g} nf=1 "
            f"ad={width * 0.29:.6g} as={width * 0.29:.6g} pd={2 * (width + 0.29):.6g} ps={2 * (width + 0.29):.6g} "
            f"nrd={0.29 / width:.6g} nrs={0.29 / width:.6g} sa=0 sb=0 sd=0 mult=1")


def netlist(ring):
    """The ring as the subcircuit ember_ring_main, ports EN, T[N-1] to T[0], VREG and VSS."""
    nmos, pmos = ring.models
    nmos_width, pmos_width, length = ring.width, P_TO_N * ring.width, ring.length
    taps = [f"T{k}" for k in range(ring.stages)]
    lines = [f".subckt ember_ring_main EN {' '.join(reversed(taps))} VREG VSS",
             f"x0 EN T{ring.stages - 1} T0 VREG VSS ring_nand"]
    lines += [f"x{k} T{k - 1} T{k} VREG VSS ring_stage" for k in range(1, ring.stages)]
    lines += [".ends", "", ".subckt ring_nand EN A Y VREG VSS",
              _device("M1", "Y", "EN", "VREG", "VREG", pmos, pmos_width, length),
              _device("M2", "Y", "A", "VREG", "VREG", pmos, pmos_width, length),
              _device("M3", "Y", "A", "mid", "VSS", nmos, 2 * nmos_width, length),
              _device("M4", "mid", "EN", "VSS", "VSS", nmos, 2 * nmos_width, length),
              ".ends", "", ".subckt ring_stage A Y VREG VSS"]
    if ring.cell == "starved":
        lines += [_device("M1", "up", "VSS", "VREG", "VREG", pmos, pmos_width, length),
                  _device("M2", "Y", "A", "up", "VREG", pmos, pmos_width, length),
                  _device("M3", "Y", "A", "down", "VSS", nmos, nmos_width, length),
                  _device("M4", "down", "VREG", "VSS", "VSS", nmos, nmos_width, length)]
    else:
        lines += [_device("M1", "Y", "A", "VREG", "VREG", pmos, pmos_width, length),
                  _device("M2", "Y", "A", "VSS", "VSS", nmos, nmos_width, length)]
    lines += [".ends", ""]
    return "\n".join(lines)


# TRANSIENTS
ESTIMATE = (50e-12, 600e-9)
STEPS_PER_PERIOD = ring_data.STEPS_PER_PERIOD["main"]
# The grid feeds a surrogate of the period's bend, which needs parts in 1e5, not the calibration's
# parts in 1e6, so it runs at half the step count.
GRID_STEPS = STEPS_PER_PERIOD // 2
RUN_PERIODS = 3.6


def session(ring, netlist_path, variant, runs):
    """One ngspice session of a ring at a variant, a transient for each (temp, vreg, step, stop). A step of
    None runs a coarse estimate, and a session of estimates keeps the kit's tolerances."""
    section, seed = ring_data.library(variant)
    taps = " ".join(f"t{k}" for k in range(ring.stages - 1, -1, -1))
    last = f"t{ring.stages - 1}"
    temp, vreg = runs[0][0], runs[0][1]
    lines = [f"{ring.name} at {variant}",
             spice.models(KIT, section),
             f".include {Path(netlist_path).resolve()}",
             f".temp {temp}",
             f"vreg vreg 0 {vreg}",
             f"ven en 0 pulse(0 {vreg} {ring_data.EN_RISE * 1e9:g}n 100p 100p 1 2)",
             f"xring en {taps} vreg 0 ember_ring_main",
             f".save v({last}) i(vreg)"]
    if seed is not None:
        lines.append(f".options seed={seed}")
    if any(step for _, _, step, _ in runs):
        lines.append(ring_data.TOLERANCES)
    lines.append(".control")
    for k, (run_temp, run_vreg, step, stop) in enumerate(runs):
        if run_temp != temp:
            temp = run_temp
            lines.append(f"option temp={temp:g}")
        if run_vreg != vreg:
            vreg = run_vreg
            lines += [f"alter vreg dc={vreg}", f"alter @ven[pulse] = [ 0 {vreg} {ring_data.EN_RISE * 1e9:g}n 100p 100p 1 2 ]"]
        lines.append(f"tran {step:.4e} {stop:.4e} 0 {step:.4e}" if step else f"tran {ESTIMATE[0]:.4e} {stop:.4e}")
        lines.append(f"write run{k}.raw v({last}) i(vreg)")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _measure(raw):
    """Frequency in MHz and supply current in uA over the second period after EN rises, or None."""
    try:
        return ring_data.measure(raw, ring_data.last_node(raw))
    except auxiliary.TooFewEdges:
        return None


@dataclass(frozen=True)
class Run:
    ring: Ring
    variant: str
    temp: float
    vreg: float
    mhz: float
    ua: float


def run(rings, variants, folder, temps=GRID_TEMPS, vregs=(VREG,), threads=None, steps=STEPS_PER_PERIOD, netlists=None):
    """Frequency and supply current of every ring at every variant, temperature and supply. A coarse
    run at the lowest and highest temperature sets each fine run's step to a period over steps.
    netlists may give a ring's own netlist, schematic or extracted, in place of the one netlist() types."""
    folder = Path(folder)

    # netlists
    paths = dict(netlists or {})
    for ring in rings:
        if ring not in paths:
            path = folder / "netlists" / f"{ring.name}.spice"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(netlist(ring))
            paths[ring] = path
    ends = (min(temps), max(temps))

    # coarse periods
    jobs, counts = {}, {}
    for ring in rings:
        for variant in variants:
            name = f"{ring.name}_{variant}"
            jobs[name] = session(ring, paths[ring], variant, [(t, VREG, None, ESTIMATE[1]) for t in ends])
            counts[name] = len(ends)
    coarse = spice.run_sessions(jobs, folder / "coarse", counts, _measure, threads)
    periods = {}
    for name, measured in coarse.items():
        if any(m is None for m in measured):
            raise RingError(f"{name} gave too few edges in {ESTIMATE[1] * 1e9:g} ns")
        periods[name] = [1e-6 / m[0] for m in measured]

    # fine runs
    jobs, plans = {}, {}
    for ring in rings:
        for variant in variants:
            name = f"{ring.name}_{variant}"
            runs = []
            for temp in temps:
                period = float(np.interp(temp, ends, periods[name]))
                for vreg in vregs:
                    guess = period * VREG / vreg
                    step = float(f"{guess / steps:.4e}")
                    runs.append((temp, vreg, step, float(f"{RUN_PERIODS * guess + ring_data.EN_RISE:.4e}")))
            jobs[name], plans[name] = session(ring, paths[ring], variant, runs), (ring, variant, runs)
    fine = spice.run_sessions(jobs, folder / "fine", {n: len(p[2]) for n, p in plans.items()}, _measure, threads)
    results = []
    for name, (ring, variant, runs) in plans.items():
        for (temp, vreg, _, _), measured in zip(runs, fine[name]):
            if measured is None:
                raise RingError(f"{name} at {temp:g} C and {vreg:g} V gave too few edges")
            results.append(Run(ring, variant, temp, vreg, *measured))
    return results


# RECORDS
COLUMNS = ["flavour", "cell", "width_um", "length_um", "stages", "variant", "temp_c", "vreg_v", "mhz", "ua"]


def write_runs(path, runs, generator):
    rows = [f"{r.ring.flavour},{r.ring.cell},{r.ring.width:g},{r.ring.length:g},{r.ring.stages},{r.variant},"
            f"{r.temp:g},{r.vreg:g},{r.mhz:.9f},{r.ua:.5f}"
            for r in sorted(runs, key=lambda r: (r.ring.name, r.variant, r.temp, r.vreg))]
    auxiliary.write_generated(path, COLUMNS, rows, generator)


def read_runs(path):
    runs, seen = [], set()
    for number, fields in auxiliary.generated_rows(path, COLUMNS, RingError, "ring run file"):
        try:
            ring = Ring(fields[0], fields[1], float(fields[2]), float(fields[3]), int(fields[4]))
            ring_data.library(fields[5])
            temp, vreg, mhz, ua = (float(v) for v in fields[6:])
        except (ValueError, RingError, ring_data.DataError):
            raise RingError(f"{path} line {number} is garbled") from None
        if not math.isfinite(temp) or not all(math.isfinite(v) and v > 0 for v in (vreg, mhz, ua)):
            raise RingError(f"{path} line {number} holds no usable frequency or current")
        key = (ring, fields[5], temp, vreg)
        if key in seen:
            raise RingError(f"{path} line {number} repeats {ring.name} at {fields[5]}, {temp:g} C, {vreg:g} V")
        seen.add(key)
        runs.append(Run(ring, fields[5], temp, vreg, mhz, ua))
    if not runs:
        raise RingError(f"{path} holds no run")
    return runs


# DRIVE SWEEPS
DRIVE_WIDTH = 0.84
DRIVE_GATES = (0.0,) + tuple(round(0.7 + 0.05 * k, 2) for k in range(25))
DRIVE_DRAINS = (0.9, 1.8)
DRIVE_TEMPS = (20, 30, 40, 50, 60, 70, 80)
ARRANGEMENTS = ("single", "stack")


def drive_lengths(flavour):
    return tuple(sorted({SHORTEST[flavour], 0.35, 0.5, 0.7, 1.0, 1.4}))


def drive_netlist(model, arrangement, length, drain):
    """One device, or a device in series with a starver of its own size between it and the source rail,
    swept over VG and temperature at a fixed drain voltage at tt. The sweep runs from VG 0 in 50 mV steps,
    and read_drive keeps DRIVE_GATES.

    The starver's gate follows the swept gate. At full drive that is the cell's own bias, since the
    starvers sit at VREG and VSS, but at half and zero drive the stack conducts less than the cell,
    whose starver stays fully on."""
    sign = 1 if model.startswith("n") else -1
    lines = [f"{model} {arrangement} L {length} at VDS {drain}", spice.models(KIT, "tt"),
             f"vd d 0 {sign * drain}", "vg g 0 0"]
    body = "0"
    if arrangement == "single":
        lines.append(f"xm d g 0 {body} sky130_fd_pr__{model} w={DRIVE_WIDTH} l={length}")
    else:
        lines.append(f"xm d g mid {body} sky130_fd_pr__{model} w={DRIVE_WIDTH} l={length}")
        lines.append(f"xs mid g 0 {body} sky130_fd_pr__{model} w={DRIVE_WIDTH} l={length}")
    step = DRIVE_TEMPS[1] - DRIVE_TEMPS[0]
    lines += [".save i(vd)", f".dc vg 0 {sign * 1.9:g} {sign * 0.05:g} temp {DRIVE_TEMPS[0]} {DRIVE_TEMPS[-1]} {step}",
              ".end", ""]
    return "\n".join(lines)


def drive_jobs():
    jobs = {}
    for flavour, models in FLAVOURS.items():
        for model in models:
            for arrangement in ARRANGEMENTS:
                for length in drive_lengths(flavour):
                    for drain in DRIVE_DRAINS:
                        jobs[(model, arrangement, length, drain)] = drive_netlist(model, arrangement, length, drain)
    return jobs


def drive_sweeps(folder, threads=None):
    """{(model, arrangement, length, drain): I[gate, temp]} at tt."""
    jobs = drive_jobs()
    names = {key: f"{key[0]}_{key[1]}_l{key[2]:g}_d{key[3]:g}" for key in jobs}
    raws = spice.run_all({names[k]: text for k, text in jobs.items()}, folder, threads)
    swept = np.round(0.05 * np.arange(39), 2)
    keep = [int(np.flatnonzero(np.isclose(swept, g))[0]) for g in DRIVE_GATES]
    tables = {}
    for key, name in names.items():
        current = np.abs(np.asarray(raws[name].get_trace("i(vd)").get_wave(), dtype=float))
        if current.size != swept.size * len(DRIVE_TEMPS):
            raise RingError(f"{name} returned {current.size} points, expected {swept.size * len(DRIVE_TEMPS)}")
        tables[key] = current.reshape(len(DRIVE_TEMPS), swept.size).T[keep]
    return tables


DRIVE_COLUMNS = ["model", "arrangement", "l_um", "vds_v", "vgs_v"] + [f"i_{t}c_a" for t in DRIVE_TEMPS]


def write_drive(path, tables, generator):
    rows = []
    for (model, arrangement, length, drain), table in sorted(tables.items()):
        for gate, currents in zip(DRIVE_GATES, table):
            rows.append(f"{model},{arrangement},{length:g},{drain:g},{gate:g}," + ",".join(f"{i:.6e}" for i in currents))
    auxiliary.write_generated(path, DRIVE_COLUMNS, rows, generator)


def read_drive(path):
    blocks = {}
    for number, fields in auxiliary.generated_rows(path, DRIVE_COLUMNS, RingError, "drive sweep file"):
        model, arrangement = fields[0], fields[1]
        if model not in {m for pair in FLAVOURS.values() for m in pair} or arrangement not in ARRANGEMENTS:
            raise RingError(f"{path} line {number} names no swept device")
        try:
            length, drain, gate = (float(v) for v in fields[2:5])
            currents = [float(v) for v in fields[5:]]
        except ValueError:
            raise RingError(f"{path} line {number} is not numeric") from None
        if not all(math.isfinite(i) and i > 0 for i in currents):
            raise RingError(f"{path} line {number} holds a current that is not positive")
        blocks.setdefault((model, arrangement, length, drain), []).append((gate, currents))
    tables = {}
    for key, points in blocks.items():
        gates = tuple(round(p[0], 3) for p in points)
        if gates != DRIVE_GATES:
            raise RingError(f"{path}: the sweep of {key[0]} {key[1]} at L {key[2]:g} um, VDS {key[3]:g} V is incomplete")
        tables[key] = np.array([p[1] for p in points])
    if not tables:
        raise RingError(f"{path} holds no sweep")
    return tables


# DRIVE MODEL
class Drive:
    """One device or stack at DRIVE_WIDTH: ln I at each swept gate and drain voltage carried over 20 to 80 C by
    a quadratic fitted on the seven swept temperatures, linear in the gate voltage between the sweeps and in
    the drain voltage between and up to 0.2 V past the two swept drain voltages."""

    def __init__(self, tables, model, arrangement, length):
        self.gates = np.array(DRIVE_GATES[1:])
        self.terms = []
        offsets = np.array(DRIVE_TEMPS, dtype=float) - T0
        for drain in DRIVE_DRAINS:
            table = tables.get((model, arrangement, length, drain))
            if table is None:
                raise RingError(f"no drive sweep of {model} {arrangement} at L {length:g} um, VDS {drain:g} V")
            self.terms.append(np.array([np.polyfit(offsets, np.log(row), 2) for row in table]))

    def current(self, gate, drain, temp):
        if not DRIVE_GATES[1] <= gate <= DRIVE_GATES[-1] or not DRIVE_DRAINS[0] - 0.2 <= drain <= DRIVE_DRAINS[-1] + 0.2:
            raise RingError(f"VG {gate:g} V and VD {drain:g} V lie outside the drive sweeps")
        if not DRIVE_TEMPS[0] <= temp <= DRIVE_TEMPS[-1]:
            raise RingError(f"{temp:g} C lies outside the drive sweeps' {DRIVE_TEMPS[0]} to {DRIVE_TEMPS[-1]} C")
        offset = temp - T0
        at_drains = [np.interp(gate, self.gates, terms[1:, 0] * offset * offset + terms[1:, 1] * offset + terms[1:, 2])
                     for terms in self.terms]
        share = (drain - DRIVE_DRAINS[0]) / (DRIVE_DRAINS[1] - DRIVE_DRAINS[0])
        return float(math.exp((1 - share) * at_drains[0] + share * at_drains[1]))

    def off(self, temp):
        """Off current at VG 0 and the higher drain voltage."""
        return float(math.exp(np.polyval(self.terms[1][0], temp - T0)))


# RING MODEL
@dataclass(frozen=True)
class Capacitance:
    """Effective node capacitance of a flavour and stage cell, per um2 of the next stage's gate area and per um of
    drain width on the node, in fF. The charge pair is what the supply delivers a transition. The delay pair
    also absorbs the delay constant of the full-drive current, so it exceeds the gate oxide's 8.3 fF/um2, and
    its temperature coefficient is the part of the ring's TC that the drive currents leave, not a change of
    any capacitor."""

    delay_gate: float
    delay_drain: float
    delay_tc: float
    charge_gate: float
    charge_drain: float

    def delay(self, ring, temp, load=0.0):
        own = self.delay_gate * _gate_area(ring) + self.delay_drain * _drain_width(ring)
        return own * (1 + self.delay_tc * (temp - T0)) + load

    def charge(self, ring, load=0.0):
        return self.charge_gate * _gate_area(ring) + self.charge_drain * _drain_width(ring) + load


def _gate_area(ring):
    return (1 + P_TO_N) * ring.width * ring.length


def _drain_width(ring):
    return (1 + P_TO_N) * ring.width


@dataclass(frozen=True)
class Figures:
    mhz: float
    ua: float
    tc: float
    khz_per_c: float
    supply: float
    c_per_mv: float
    dynamic_fj: float
    short_fj: float
    leakage_fj: float


class Model:
    """Stage delay, frequency and energy a period of a ring from the fitted drive laws at tt."""

    def __init__(self, tables, thresholds, capacitances=None):
        self.tables = tables
        self.thresholds = thresholds
        self.capacitances = capacitances or {}
        self.drives = {}

    def threshold(self, model, length, temp):
        """V_TH(T) of the devices fit of the swept length nearest in ln L, at tt."""
        lengths = sorted(l for m, l in self.thresholds if m == model)
        if not lengths:
            raise RingError(f"no threshold fit of {model}")
        nearest = min(lengths, key=lambda l: abs(math.log(l / length)))
        return float(self.thresholds[(model, nearest)].vth(temp + KELVIN))

    def drive(self, model, arrangement, length):
        key = (model, arrangement, length)
        if key not in self.drives:
            self.drives[key] = Drive(self.tables, model, arrangement, length)
        return self.drives[key]

    def _current(self, ring, model, arrangement, gate, drain, temp):
        """Current of a device of the ring's length, interpolated in ln I over ln L between swept lengths."""
        swept = drive_lengths(ring.flavour)
        if not swept[0] - 1e-9 <= ring.length <= swept[-1] + 1e-9:
            raise RingError(f"length {ring.length:g} um lies outside the swept {swept[0]:g} to {swept[-1]:g} um")
        upper = next(k for k, length in enumerate(swept) if length >= ring.length - 1e-9)
        lower = max(upper - 1, 0)
        at = [self.drive(model, arrangement, swept[k]).current(gate, drain, temp) for k in (lower, upper)]
        if lower == upper or abs(swept[upper] - ring.length) < 1e-9:
            log_i = math.log(at[1])
        else:
            share = math.log(ring.length / swept[lower]) / math.log(swept[upper] / swept[lower])
            log_i = (1 - share) * math.log(at[0]) + share * math.log(at[1])
        return math.exp(log_i)

    def currents(self, ring, temp, vreg=VREG):
        """Switching currents of the NMOS and PMOS side, each at VG = VREG and VD = VREG/2, in A."""
        arrangement = "stack" if ring.cell == "starved" else "single"
        return [self._current(ring, model, arrangement, vreg, vreg / 2, temp) * width / DRIVE_WIDTH
                for model, width in zip(ring.models, (ring.width, P_TO_N * ring.width))]

    def stage_delay(self, ring, temp, vreg=VREG, load=0.0):
        """Mean of the falling and rising delays, C V / (2 I_eff) each, in s."""
        nmos, pmos = self.currents(ring, temp, vreg)
        capacitance = self._capacitance(ring).delay(ring, temp, load) * 1e-15
        return capacitance * vreg / 4 * (1 / nmos + 1 / pmos)

    def mhz(self, ring, temp, vreg=VREG, load=0.0):
        return 1e-6 / (2 * ring.stages * self.stage_delay(ring, temp, vreg, load))

    def _capacitance(self, ring):
        if (ring.flavour, ring.cell) not in self.capacitances:
            raise RingError(f"the model has no capacitance fit for the {ring.flavour} {ring.cell} cell")
        return self.capacitances[(ring.flavour, ring.cell)]

    def short_charge(self, ring, temp, delay, vreg=VREG):
        """Short-circuit charge of one transition, half the peak current with both devices at VREG/2 over the
        share of the input edge, taken as two stage delays, that lies between VTHN and VREG - |VTHP|. For the
        starved cell the peak comes from the stack sweep, whose starver is then only half on."""
        arrangement = "stack" if ring.cell == "starved" else "single"
        nmos, pmos = ring.models
        peak = min(self._current(ring, nmos, arrangement, vreg / 2, vreg / 2, temp) * ring.width,
                   self._current(ring, pmos, arrangement, vreg / 2, vreg / 2, temp) * P_TO_N * ring.width) / DRIVE_WIDTH
        thresholds = [self.threshold(m, ring.length, temp) for m in ring.models]
        share = max(vreg - sum(thresholds), 0.0) / vreg
        return peak / 2 * 2 * delay * share

    def leakage_current(self, ring, temp):
        """Half the stages leak through the NMOS side and half through the PMOS side. For the starved cell the
        off current comes from the stack sweep with its starver off too, which reads low."""
        arrangement = "stack" if ring.cell == "starved" else "single"
        nmos, pmos = ring.models
        length = _nearest(ring)
        return ring.stages / 2 * (self.drive(nmos, arrangement, length).off(temp) * ring.width
                                  + self.drive(pmos, arrangement, length).off(temp) * P_TO_N * ring.width) / DRIVE_WIDTH

    def energy(self, ring, temp, vreg=VREG, load=0.0):
        """Dynamic, short-circuit and leakage energy of one period, in fJ."""
        capacitance = self._capacitance(ring).charge(ring, load) * 1e-15
        dynamic = ring.stages * capacitance * vreg ** 2
        short = 2 * ring.stages * self.short_charge(ring, temp, self.stage_delay(ring, temp, vreg, load), vreg) * vreg
        leak = self.leakage_current(ring, temp) * vreg / (self.mhz(ring, temp, vreg, load) * 1e6)
        return dynamic * 1e15, short * 1e15, leak * 1e15

    def supply_ua(self, ring, temp, vreg=VREG, load=0.0):
        """Mean supply current in uA, the energy of a period over the period and VREG."""
        return sum(self.energy(ring, temp, vreg, load)) * 1e-15 * self.mhz(ring, temp, vreg, load) * 1e6 / vreg * 1e6

    def figures(self, ring, vreg=VREG, load=0.0, low=20, high=80, step=0.01):
        """Figures at the middle of low to high: the chord's TC and kHz/C, and the supply gain per V."""
        middle = (low + high) / 2
        at_low, at_middle, at_high = (self.mhz(ring, t, vreg, load) for t in (low, middle, high))
        khz_per_c = (at_high - at_low) / (high - low) * 1e3
        tc = khz_per_c / 1e3 / at_middle
        supply = (self.mhz(ring, middle, vreg + step, load) - self.mhz(ring, middle, vreg - step, load)) / (2 * step * at_middle)
        dynamic, short, leak = self.energy(ring, middle, vreg, load)
        ua = (dynamic + short + leak) * 1e-15 * at_middle * 1e6 / vreg * 1e6
        return Figures(at_middle, ua, tc, khz_per_c, supply, supply * 1e-3 / abs(tc), dynamic, short, leak)


# The threshold is the gate voltage at 100 nA per square, read from the devices sweeps.
THRESHOLD_CURRENT = 100e-9


@dataclass(frozen=True)
class Threshold:
    at_t0: float
    slope: float

    def vth(self, kelvin):
        return self.at_t0 + self.slope * (kelvin - KELVIN - T0)


def thresholds(folder):
    """Constant-current thresholds of every flavour and swept length at tt, linear in temperature."""
    fits, grid = {}, devices.gate_grid()
    for models in FLAVOURS.values():
        for model in models:
            for (corner, length), currents in devices.read(devices.sweep_path(folder, model)).items():
                if corner != "tt":
                    continue
                target = math.log(THRESHOLD_CURRENT * devices.WIDTH / length)
                gates = [float(np.interp(target, np.log(currents[:, k]), grid)) for k in range(len(devices.TEMPS))]
                slope, at_t0 = np.polyfit(np.array(devices.TEMPS, dtype=float) - T0, gates, 1)
                fits[(model, length)] = Threshold(float(at_t0), float(slope))
    return fits


def _nearest(ring):
    swept = drive_lengths(ring.flavour)
    return min(swept, key=lambda length: abs(math.log(length / ring.length)))


def fit_capacitance(model, runs, flavour, cell, variant="tt", low=20, high=80):
    """Least-squares capacitance of a flavour and cell from the grid's runs at one corner: the delay pair from
    the period at T0, its temperature coefficient from the periods at low and high, and the charge pair from the
    supply current at T0 less the model's short-circuit and leakage currents."""
    chosen = {}
    for r in runs:
        if r.ring.flavour == flavour and r.ring.cell == cell and r.variant == variant and r.vreg == VREG:
            chosen.setdefault(r.ring, {})[r.temp] = r
    chosen = {k: v for k, v in chosen.items() if {T0, low, high} <= set(v)}
    if len(chosen) < 3:
        raise RingError(f"{len(chosen)} {flavour} {cell} rings at {variant} are too few to fit their capacitance")

    def delay_capacitance(r):
        nmos, pmos = model.currents(r.ring, r.temp)
        delay = 1 / (2 * r.ring.stages * r.mhz * 1e6)
        return delay / (VREG / 4 * (1 / nmos + 1 / pmos)) * 1e15, delay

    # delay, TC and charge
    rows = np.array([[_gate_area(ring), _drain_width(ring)] for ring in chosen])
    delays, charges, slopes = [], [], []
    for ring, temps in chosen.items():
        at_t0, delay = delay_capacitance(temps[T0])
        delays.append(at_t0)
        slopes.append((delay_capacitance(temps[high])[0] - delay_capacitance(temps[low])[0]) / at_t0 / (high - low))
        period = 1 / (temps[T0].mhz * 1e6)
        others = 2 * ring.stages * model.short_charge(ring, T0, delay) + model.leakage_current(ring, T0) * period
        charges.append((temps[T0].ua * 1e-6 * period - others) / (ring.stages * VREG) * 1e15)
    delay_fit = np.linalg.lstsq(rows, np.array(delays), rcond=None)[0]
    charge_fit = np.linalg.lstsq(rows, np.array(charges), rcond=None)[0]
    return Capacitance(float(delay_fit[0]), float(delay_fit[1]), float(np.mean(slopes)),
                       float(charge_fit[0]), float(charge_fit[1]))


# PERIOD BEND
def bend(mhz_by_temp, t1=T1):
    """The main code's error in C at each temperature with T_A1 exact: the period's line through T0 and t1
    read back at every other temperature."""
    if T0 not in mhz_by_temp or t1 not in mhz_by_temp:
        raise RingError(f"the runs need {T0} and {t1} C to place the period's line")
    period = {t: 1 / f for t, f in mhz_by_temp.items()}
    span = period[t1] - period[T0]
    return {t: T0 + (p - period[T0]) / span * (t1 - T0) - t for t, p in period.items() if t not in (T0, t1)}


def kappa(errors, t1=T1):
    """Curvature of the period relative to its slope, per K, from the errors of bend."""
    temps = sorted(set(errors) | {T0, t1})
    if len(temps) < 3:
        raise RingError(f"{len(temps)} temperatures cannot place a curvature")
    shares = [(t - T0 + errors.get(t, 0.0)) / (t1 - T0) for t in temps]
    curve, slope, _ = np.polyfit(np.array(temps, dtype=float) - T0, shares, 2)
    return float(curve / slope)


def worst(errors):
    """The error of largest size, first in temperature order on a tie."""
    if not errors:
        raise RingError("no errors to take the worst of")
    return max((errors[t] for t in sorted(errors)), key=abs)


def bends(runs):
    """{(ring, variant): errors} of every ring and variant run at VREG over GRID_TEMPS."""
    table = {}
    for r in runs:
        if r.vreg == VREG:
            table.setdefault((r.ring, r.variant), {})[r.temp] = r.mhz
    return {key: bend(values) for key, values in table.items()}


# SURROGATE
class Surrogate:
    """The bend at each corner and temperature, interpolated over the grid of one flavour and cell: piecewise
    linear in ln L through the narrowest rings of 15 stages, plus the change to the wider rings, itself
    interpolated in ln L and taken linearly in ln W, plus a term in 1/N where the grid holds other stage
    counts, which it takes at 0.7 um and applies at every length. The low-Vt starved ring's bend more than
    triples between 0.7 and 1.0 um, more than a smooth fit in L can follow, so the surrogate does not
    smooth across grid points. Its candidates carry a NAND of the stage's length."""

    def __init__(self, runs, leave_out=()):
        self.table = {key: errors for key, errors in bends(runs).items() if key[0] not in leave_out}
        self.groups = {}
        for flavour in FLAVOURS:
            for cell in CELLS:
                members = {r for r, _ in self.table if r.flavour == flavour and r.cell == cell}
                narrow = sorted((r for r in members if r.width == NARROWEST and r.stages == 15), key=lambda r: r.length)
                wide = sorted((r for r in members if r.width > NARROWEST and r.stages == 15), key=lambda r: r.length)
                staged = sorted((r for r in members if r.stages != 15), key=lambda r: r.stages)
                if len(narrow) < 2:
                    raise RingError(f"{len(narrow)} narrow {flavour} {cell} rings are too few for the surrogate")
                temps = set(self.table.get((narrow[0], CORNERS[0]), {}))
                for r in members:
                    missing = [c for c in CORNERS if (r, c) not in self.table]
                    if missing:
                        raise RingError(f"no runs of {r.name} at {missing[0]}")
                    if any(set(self.table[(r, c)]) != temps for c in CORNERS):
                        raise RingError(f"{r.name} was not run at the temperatures of {narrow[0].name}")
                self.groups[(flavour, cell)] = (narrow, wide, staged)

    def _along(self, rings, length, corner, temp, less=None):
        lengths = [math.log(r.length) for r in rings]
        values = [self.table[(r, corner)][temp] - (less(r.length) if less else 0.0) for r in rings]
        return float(np.interp(math.log(length), lengths, values))

    def errors(self, ring):
        """{corner: {temp: error in C}} predicted for a ring."""
        narrow, wide, staged = self.groups[(ring.flavour, ring.cell)]
        result = {}
        for corner in CORNERS:
            result[corner] = {}
            for temp in sorted(self.table[(narrow[0], corner)]):
                def base(length):
                    return self._along(narrow, length, corner, temp)

                value = base(ring.length)
                if wide:
                    span = math.log(wide[0].width / NARROWEST)
                    value += self._along(wide, ring.length, corner, temp, base) * math.log(ring.width / NARROWEST) / span
                if staged:
                    slopes = [(self.table[(r, corner)][temp] - base(r.length)) / (1 / r.stages - 1 / 15) for r in staged]
                    value += float(np.mean(slopes)) * (1 / ring.stages - 1 / 15)
                result[corner][temp] = value
        return result

    def kappas(self, ring):
        return {corner: kappa(errors) for corner, errors in self.errors(ring).items()}

    def worst(self, ring):
        return max(abs(worst(errors)) for errors in self.errors(ring).values())
