import math
import re
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from embers import auxiliary, ldo
from embers.devices import CORNERS
from embers.studies.die_tables import DieError, markdown, model_lines

DESIGN = Path(__file__).resolve().parents[2] / "design" / "reference_cores"
GENERATOR = "embers characterise reference-cores from ngspice runs of each reference core alone"
COLUMNS = ["core", "corner", "passives", "seed", "rotation", "mismatch", "temp_c", "vref_v", "iq_a"]
NOISE_COLUMNS = ["core", "reltol", "frequency_hz", "density_v2_hz"]
AREA_COLUMNS = ["core", "gate_um2", "capacitor_um2", "pnp_units"]
OFFSET_COLUMNS = ["seed", "rotation", "device", "delvto_v"]

VIN = 3.3
VREG = ldo.VREG
TEMPS = (20, 27, 50, 80)
SPAN = (20, 80)
LEVELS = ("high", "low")
RUN_SECONDS = 300

# The draws take seeds that no other study in design/ has used. Nothing is sized or chosen on them.
SEEDS = tuple(range(1001, 1031))

# MISMATCH GROUPS
# A group's draws zero the kit's mismatch coefficients of the other groups after the model files.
# Every AGAUSS is still evaluated, so each device draws as it does with all groups on.
GROUPS = {
    "mos": ("sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5", "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5",
            "sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat"),
    "pnp": ("sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is", "sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf"),
    "resistors": ("sw_mm_sky130_fd_pr__res_xhigh_po", "sw_mm_sky130_fd_pr__res_high_po",
                  "sw_mm_sky130_fd_pr__res_generic_po_head"),
}
MISMATCH = ("all",) + tuple(GROUPS)

# NOISE
# The calibration's mean over T_cal and a normal reading's over T_w, from the steps' spacing of ten
# minutes (1.7 mHz) to the top of ldo_noise's band.
T_CAL = 5.51e-3
T_W = 1e-6
NOISE_START = 1.7e-3
NOISE_STOP = 100e6
NOISE_POINTS = 50

# TOLERANCES
# At ngspice's default tolerances one draw of the present core (seed 1022, pnp mismatch alone) settled
# at 20 C on a false solution, VREF 4.53 V with VIN sinking 0.88 mA. These tolerances find the
# regulating one and moved VREF by a few nV on the draws checked. An operating point from 100 ms
# instead of 1 ms moved VREF by about 3 uV alike at every temperature, so the slopes hold.
TOLERANCES = ".options reltol=1e-5 vntol=1e-9 abstol=1e-15"

# The pnp cores' flicker at VREF follows the operating point far more than its voltages do. The
# present core's mean over T_cal read 2565 uV from a 1 ms transient at the default reltol of 1e-3,
# 142 uV at 1e-5, 273 uV at 1e-8, and 279, 281 and 281 uV from 10 ms, 100 ms and 1 s at 1e-8. The
# noise runs therefore settle for 1 s, at reltol 1e-8 and again at 1e-7, and the two must agree
# within CONVERGED.
NOISE_TOLERANCES = {"1e-08": ".options reltol=1e-8 vntol=1e-12 abstol=1e-18",
                    "1e-07": ".options reltol=1e-7 vntol=1e-11 abstol=1e-17"}
PRIMARY, CHECK = NOISE_TOLERANCES
NOISE_SETTLE = 1.0
CONVERGED = 0.05

# Past f T = 2 the grid no longer resolves the side lobes of the window, so there they take their
# mean, as ldo_noise does.
RESOLVED = 2.0


class CoreError(Exception):
    pass


# KIT DEVICES
FET = ("nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' "
       "ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"


def mos(name, drain, gate, source, bulk, model, width, length):
    return f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} L={length:g} W={width:g} {FET}"


def pnp(name, emitter, units=1):
    return f"{name} VSS VSS {emitter} {PNP} m={units} mult={units}"


def resistor(name, a, b, model, length):
    return f"{name} {a} {b} VSS sky130_fd_pr__{model} L={length:g} mult=1 m=1"


# CORES
@dataclass(frozen=True)
class Core:
    name: str
    lines: tuple
    rotations: int = 1

    def subckt(self, rotation=0):
        lines = rotated(self.lines, rotation) if rotation else self.lines
        return [f".subckt {self.name} VIN VREF VSS", *lines, ".ends"]


# The reference of ember_ldo: the PTAT loop, its cascode bias, the output branch, the start-up and
# the fourth mirror branch, whose diode XMNB biases the amplifier.
PRESENT = ("XMP1", "XMP2", "XMP3", "XMP4", "XMC1", "XMC2", "XMC3", "XMC4", "XMN1", "XMN2", "XMK2", "XR1", "XR2",
           "XR2H", "XQ1", "XQ2", "XQ3", "XQ4", "XMCB", "XMNC", "XMS1", "XMS2", "XMS3", "XMNB")
MIRROR = ("XMP1", "XMP2", "XMP3", "XMP4")
WATCHED = MIRROR + ("XMN1", "XMN2")


def present(netlist):
    """The reference's instance lines as netlisted in ember_ldo, continuation lines joined."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise CoreError(f"cannot read {netlist}: {error.strerror}") from None
    body = re.search(r"^\.subckt ember_ldo\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise CoreError(f"{netlist} holds no ember_ldo")
    found = {}
    for line in body.group(1).replace("\n+", " ").splitlines():
        fields = line.split()
        if fields and fields[0].upper() in PRESENT:
            found[fields[0].upper()] = line.strip()
    missing = [name for name in PRESENT if name not in found]
    if missing:
        raise CoreError(f"{netlist} has no {', '.join(missing)} in ember_ldo")
    return tuple(found[name] for name in PRESENT)


def rotated(lines, rotation):
    """The lines with the mirror's devices moved round the branches: XMP(k) drives the drain that
    XMP(k + rotation) drives as drawn. Each device keeps its own instance line and place in the
    deck, so its mismatch draw goes with it."""
    drains = {}
    for line in lines:
        fields = line.split()
        if fields[0].upper() in MIRROR:
            drains[fields[0].upper()] = fields[1]
    if len(drains) != len(MIRROR):
        raise CoreError("the core has no full PTAT mirror to rotate")
    moved = []
    for line in lines:
        fields = line.split()
        name = fields[0].upper()
        if name in MIRROR:
            fields[1] = drains[MIRROR[(MIRROR.index(name) + rotation) % len(MIRROR)]]
            line = " ".join(fields)
        moved.append(line)
    return tuple(moved)


def pnp_core(name, units, ratio, ptat, output, stacked=False):
    """The present core's topology with one resistor type, res_xhigh_po, in the PTAT and output
    branches. units is Q1's count and Q3's, ratio Q2's count over Q1's, ptat and output the lengths of
    R1 and R2. Stacked, Q1 and Q2 each sit on a second pnp of their size, fed by a mirror branch of
    its own, so that R1 carries two base-emitter differences."""
    fet5 = "nfet_g5v0d10v5"
    pfet5 = "pfet_g5v0d10v5"
    drains = ["n1", "pg", "VREF", "nb"] + (["b1", "b2"] if stacked else [])
    lines = [mos(f"XMP{k}", f"c{k}", "pg", "VIN", "VIN", pfet5, 64.0, 20.0) for k in range(1, len(drains) + 1)]
    lines += [mos(f"XMC{k}", drain, "pc", f"c{k}", "VIN", pfet5, 4.0, 1.0) for k, drain in enumerate(drains, start=1)]
    lines += [mos("XMN1", "n1", "n1", "e1", "VSS", fet5, 40.0, 16.0),
              mos("XMK2", "pg", "n1", "d2", "VSS", "nfet_05v0_nvt", 10.0, 2.0),
              mos("XMN2", "d2", "n1", "r1a", "VSS", fet5, 40.0, 16.0),
              resistor("XR1", "r1a", "e2", "res_xhigh_po_0p35", ptat),
              resistor("XR2", "VREF", "e3", "res_xhigh_po_0p35", output), pnp("XQ3", "e3", units),
              mos("XMCB", "pc", "pc", "VIN", "VIN", pfet5, 0.42, 20.0),
              mos("XMS1", "n1", "st", "VIN", "VIN", pfet5, 0.42, 1.0),
              mos("XMS2", "st", "pg", "VIN", "VIN", pfet5, 0.42, 1.0),
              mos("XMS3", "st", "VSS", "e1", "VSS", "nfet_05v0_nvt", 10.0, 2.0),
              mos("XMNB", "nb", "nb", "VSS", "VSS", fet5, 1.0, 8.0)]
    # Stacked, the cascode bias returns to Q1's emitter, since a pnp of its own would sit one base-emitter
    # voltage below XMN1's source and open XMNC far past its share.
    lines += [mos("XMNC", "pc", "n1", "e1" if stacked else "e4", "VSS", fet5, 5.0, 8.0)]
    lines += [] if stacked else [pnp("XQ4", "e4")]
    if stacked:
        lines += [f"XQ1 VSS b1 e1 {PNP} m={units} mult={units}", pnp("XQ1B", "b1", units),
                  f"XQ2 VSS b2 e2 {PNP} m={units * ratio} mult={units * ratio}", pnp("XQ2B", "b2", units * ratio)]
    else:
        lines += [pnp("XQ1", "e1", units), pnp("XQ2", "e2", units * ratio)]
    return Core(name, tuple(lines))


def scm_core(name, stages, bias, wide, narrow, top_narrow, triodes, units=1):
    """A resistorless core. A current reference of MOS only (a beta multiplier whose degeneration is
    a chain of long nfets XMR held in triode by two stacked diodes) feeds a chain of self-cascode pairs.
    In weak inversion each pair adds U_T ln(1 + m S2 / S1) to the base-emitter voltage of XQ, where m
    counts the pair's own current and those of the pairs above it, so that neither a resistor nor the
    slope factor sets the PTAT part. At the sizes below the narrow devices sit in moderate inversion,
    where each pair adds more than that and its slope departs from U_T's.

    bias is (W, L) of XMN1, wide and narrow the (W, L) of the two devices of each pair, and
    top_narrow the narrow device's width in the last pair, which trims the slope. triodes counts the
    devices of XMR, each at the kit's longest L of 20 um, and units those of XQ."""
    fet5 = "nfet_g5v0d10v5"
    pfet5 = "pfet_g5v0d10v5"
    (wide_w, wide_l), (narrow_w, narrow_l) = wide, narrow
    unit_w, unit_l = bias
    lines = [mos(f"XMP{k}", drain, "pg", "VIN", "VIN", pfet5, 8.0, 20.0)
             for k, drain in enumerate(("n1", "pg", "vg"), start=1)]
    lines += [mos("XMN1", "n1", "n1", "VSS", "VSS", fet5, unit_w, unit_l),
              mos("XMN2", "pg", "n1", "rs", "VSS", fet5, 8 * unit_w, unit_l),
              *[mos(f"XMR{k}", "rs" if k == 1 else f"r{k - 1}", "vg", "VSS" if k == triodes else f"r{k}", "VSS", fet5,
                    0.42, 20.0) for k in range(1, triodes + 1)],
              mos("XMD1", "vg", "vg", "vd", "VSS", fet5, 1.0, 8.0),
              mos("XMD2", "vd", "vd", "VSS", "VSS", fet5, 1.0, 8.0),
              mos("XMS1", "n1", "st", "VIN", "VIN", pfet5, 0.42, 1.0),
              mos("XMS4", "vg", "st", "VIN", "VIN", pfet5, 0.42, 1.0),
              mos("XMS2", "st", "pg", "VIN", "VIN", pfet5, 0.42, 1.0),
              mos("XMS3", "st", "VSS", "x0", "VSS", "nfet_05v0_nvt", 10.0, 2.0), pnp("XQ", "x0", units)]
    for k in range(1, stages + 1):
        top = "VREF" if k == stages else f"x{k}"
        width = top_narrow if k == stages else narrow_w
        lines += [mos(f"XMQ{k}", f"g{k}", "pg", "VIN", "VIN", pfet5, 8.0, 20.0),
                  mos(f"XMW{k}", f"g{k}", f"g{k}", top, "VSS", fet5, wide_w, wide_l),
                  mos(f"XMT{k}", top, f"g{k}", f"x{k - 1}", "VSS", fet5, width, narrow_l)]
    return Core(name, tuple(lines))


# AREAS
def areas(core):
    """Gate area (sum of W L over every MOS, um2), capacitor area (um2) and pnp units."""
    gate = capacitor = 0.0
    units = 0
    for line in core.lines:
        values = dict(re.findall(r"\b(W|L|m)=([0-9.]+)", line))
        count = float(values.get("m", 1))
        if "fet_" in line:
            gate += float(values["W"]) * float(values["L"]) * count
        elif "cap_mim" in line:
            capacitor += float(values["W"]) * float(values["L"]) * count
        elif PNP in line:
            units += round(count)
    return gate, capacitor, units


# DECKS
@dataclass(frozen=True)
class Case:
    core: str
    corner: str
    passives: str
    seed: int
    rotation: int = 0
    mismatch: str = "all"

    @property
    def name(self):
        level = "" if self.passives == "nominal" else f"_{self.passives}"
        draw = f"seed{self.seed}" if self.seed else "typical"
        turn = f"_r{self.rotation}" if self.rotation else ""
        group = "" if self.mismatch == "all" else f"_{self.mismatch}_only"
        return f"{self.core}_{self.corner}{level}_{draw}{turn}{group}"


def cases(name):
    """The five corners, tt with the passives high and low, and the draws at tt."""
    found = [Case(name, corner, "nominal", 0) for corner in CORNERS]
    found += [Case(name, "tt", level, 0) for level in LEVELS]
    return found + [Case(name, "tt", "nominal", seed) for seed in SEEDS]


def rotations(name, count):
    """The draws at tt with the mirror in each of its rotations."""
    return [Case(name, "tt", "nominal", seed, rotation) for seed in SEEDS for rotation in range(count)]


def groups(name):
    """The draws at tt with the mismatch of one group of devices alone, for each group."""
    return [Case(name, "tt", "nominal", seed, 0, group) for group in GROUPS for seed in SEEDS]


def header(case, core):
    try:
        models = model_lines(case.corner, case.passives, case.seed)
    except DieError as error:
        raise CoreError(str(error)) from None
    if case.mismatch not in MISMATCH:
        raise CoreError(f"no mismatch group {case.mismatch!r}")
    zeroed = [name for group, names in GROUPS.items() if case.mismatch not in ("all", group) for name in names]
    models += [f".param {name}=0" for name in zeroed]
    return [f"{core.name} {case.name}", *models, *core.subckt(case.rotation)]


def temperature_deck(core, case, temps=TEMPS):
    """VREF and the supply current at each temperature, as ldo_temp finds them: one operating point
    from a 1 ms transient, then at each temperature a 10 mV step of VIN whose second point is the
    figure. Draws also print the drawn threshold offsets of the watched devices."""
    lines = [*header(case, core), f".temp {temps[0]}", TOLERANCES, f"vin vin 0 {VIN}", f"x1 vin vref 0 {core.name}",
             ".control", "set numdgt=10", "optran 0 0 0 1u 1m 0"]
    if case.seed and core.rotations > 1:
        lines += ["op"] + [f"let offset_{name.lower()} = @m.x1.{name.lower()}.msky130_fd_pr__{model}[delvto]"
                           for name, model in watched(core)]
        lines += ["print " + " ".join(f"offset_{name.lower()}" for name, _ in watched(core))]
    for temp in temps:
        lines += [f"option temp={temp}", f"dc vin {VIN - 0.01:g} {VIN:g} 0.01", f"let vref_{temp} = v(vref)[1]",
                  f"let iq_{temp} = -i(vin)[1]", f"print vref_{temp} iq_{temp}", "destroy"]
    return "\n".join(lines + [".endc", ".end", ""])


def watched(core):
    found = []
    for line in core.lines:
        fields = line.split()
        if fields[0].upper() in WATCHED:
            found.append((fields[0].upper(), fields[5].replace("sky130_fd_pr__", "")))
    return found


def noise_deck(core, reltol=PRIMARY):
    """The output noise density of VREF at tt, 27 C, written for the window weighting."""
    case = Case(core.name, "tt", "nominal", 0)
    lines = [*header(case, core), ".temp 27", NOISE_TOLERANCES[reltol], f"vin vin 0 {VIN} ac 1",
             f"x1 vin vref 0 {core.name}",
             ".control",
             "set numdgt=10", f"optran 0 0 0 {NOISE_SETTLE / 1000:g} {NOISE_SETTLE:g} 0",
             f"noise v(vref) vin dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}", "setplot noise1",
             "let density = onoise_spectrum * onoise_spectrum", "wrdata density.txt density", "print length(density)",
             ".endc", ".end", ""]
    return "\n".join(lines)


# RUNS
def printed(text, source):
    """{name: value} of the lines name = value that a run printed."""
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            raise CoreError(f"{source} printed {value!r} for {name}") from None
    return found


def temperature_result(text, source, temps=TEMPS):
    values = printed(text, source)
    missing = [t for t in temps if f"vref_{t}" not in values or f"iq_{t}" not in values]
    if missing:
        raise CoreError(f"{source} printed no VREF or supply current at {missing[0]} C")
    offsets = {k.removeprefix("offset_").upper(): v for k, v in values.items() if k.startswith("offset_")}
    return {t: (values[f"vref_{t}"], values[f"iq_{t}"]) for t in temps}, offsets


def noise_result(text, place):
    try:
        data = np.loadtxt(Path(place) / "density.txt", ndmin=2)
    except (OSError, ValueError):
        raise CoreError(f"{place} holds no readable noise density") from None
    if data.shape[1] != 2 or data.shape[0] < 2 * NOISE_POINTS or not np.all(np.isfinite(data)):
        raise CoreError(f"{place} holds a noise density it cannot have")
    if np.any(data[:, 1] <= 0):
        raise CoreError(f"{place}: the noise density of VREF is not positive everywhere")
    return data[:, 0], data[:, 1]


def run(jobs, folder, read, threads, stale=()):
    try:
        return ldo.run_decks(jobs, folder, read, threads, RUN_SECONDS, stale)
    except ldo.LdoError as error:
        raise CoreError(str(error)) from None


# FIGURES
def slope(volts, span=SPAN):
    """Chord slope in ppm/K from span[0] to span[1], relative to VREF at their midpoint, taken
    linearly between the temperatures run."""
    low, high = span
    if low not in volts or high not in volts:
        raise CoreError(f"a slope needs VREF at {low} and {high} C")
    temps = [t for t in sorted(volts) if low <= t <= high]
    if not all(volts[t] > 0 for t in temps):
        raise CoreError("a slope needs a positive VREF")
    return ldo.chord_slope(temps, [volts[t] for t in temps], (low + high) / 2)[0]


def bow(volts, span=SPAN):
    """VREF at the middle of the span above its chord, in ppm of that value."""
    low, high = span
    middle = (low + high) / 2
    if middle not in volts:
        raise CoreError(f"a bow needs VREF at {middle:g} C")
    chord = (volts[low] + volts[high]) / 2
    return (volts[middle] - chord) / volts[middle] * 1e6


def weight(frequency, window):
    """The power weight of a mean over window at each frequency: sinc^2 of pi f T, and past
    f T = RESOLVED the mean of its side lobes."""
    x = np.asarray(frequency, dtype=float) * window
    near = np.sinc(np.minimum(x, RESOLVED)) ** 2
    far = 1 / (2 * (np.pi * np.maximum(x, RESOLVED)) ** 2)
    return np.where(x <= RESOLVED, near, far)


def window_noise(frequency, density, window):
    """RMS of a mean over window of noise of one-sided density (V2/Hz), trapezoidal on the grid."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.size != density.size or np.any(np.diff(frequency) <= 0):
        raise CoreError("a noise density needs two or more points at rising frequencies")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise CoreError("a noise density must be finite and not negative")
    return float(math.sqrt(np.trapezoid(density * weight(frequency, window), frequency)))


def spread(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise CoreError(f"{values.size} values give no spread")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def least(figures):
    """The name of the least figure; equal figures go to the name first in sorted order."""
    if not figures:
        raise CoreError("no figures to pick the least from")
    return min(sorted(figures), key=lambda name: figures[name])


def worst(figures):
    """The name of the figure of largest size; equal sizes go to the name first in sorted order."""
    if not figures:
        raise CoreError("no figures to pick the worst from")
    return max(sorted(figures), key=lambda name: abs(figures[name]))


# CATALOGUE
# Each core was sized at tt with nominal passives and no mismatch, where R2, or the narrow width of
# the last self-cascode pair, gives no chord slope over 20 to 80 C. Nothing was sized or chosen on a
# corner or a draw.
PRESENT_CORE = "present"
DEM_CORE = "present_dem"
MOS_CORE = "mos_scm"
VARIANTS = {
    "pnp_one_type": {"units": 1, "ratio": 24, "ptat": 113.4, "output": 845.2},
    "pnp_more_units": {"units": 4, "ratio": 24, "ptat": 113.4, "output": 901.8},
    "pnp_more_current": {"units": 1, "ratio": 24, "ptat": 56.7, "output": 409.3},
    "pnp_stacked": {"units": 1, "ratio": 24, "ptat": 226.8, "output": 813.6, "stacked": True},
}
SCM = {"stages": 5, "bias": (4.0, 4.0), "wide": (120.0, 4.0), "narrow": (10.0, 4.0), "top_narrow": 4.03,
       "triodes": 6}


def catalogue(netlist):
    """Every core by name: the present core, its rotated mirror, the pnp variants and the MOS core."""
    lines = present(netlist)
    found = {PRESENT_CORE: Core(PRESENT_CORE, lines), DEM_CORE: Core(DEM_CORE, lines, len(MIRROR))}
    found.update({name: pnp_core(name, **sizes) for name, sizes in VARIANTS.items()})
    found[MOS_CORE] = scm_core(MOS_CORE, **SCM)
    return found


# CHARACTERISATION
def nominal(core):
    return Case(core, "tt", "nominal", 0)


def temperature_runs(cores, chosen, folder, threads, log):
    """Every core's runs: the rotated mirror's draws, each variant not chosen at tt alone, and the
    others at every case and with each mismatch group alone."""
    jobs, plan = {}, {}
    for name, core in cores.items():
        if core.rotations > 1:
            found = rotations(name, core.rotations)
        elif name in VARIANTS and name != chosen:
            found = [nominal(name)]
        else:
            found = cases(name) + groups(name)
        for case in found:
            jobs[case.name] = temperature_deck(core, case)
            plan[case.name] = case
    return timed(jobs, folder, temperature_result, threads, log), plan


def timed(jobs, folder, read, threads, log, stale=()):
    """run() with the children's CPU time of the batch added to log."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    found = run(jobs, folder, read, threads, stale)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log.append((len(jobs), after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime))
    return found


def characterise(netlist, folder, threads=None, design=DESIGN):
    """Run every core, write cores.csv, noise.csv, offsets.csv and areas.csv in design, and return
    the CPU time of each batch as (decks, seconds).

    The pnp variants run first, at tt alone, with their noise. The variant of least noise over T_cal
    is the one run at every case."""
    if not Path(netlist).is_file():
        raise CoreError(f"no ember_ldo netlist at {netlist}")
    folder, design = Path(folder), Path(design)
    cores = catalogue(netlist)
    log = []

    # NOISE
    noisy = [name for name in cores if name != DEM_CORE]
    jobs = {f"{name}_{reltol}": noise_deck(cores[name], reltol) for name in noisy for reltol in NOISE_TOLERANCES}
    found = timed(jobs, folder / "noise", noise_result, threads, log, ("density.txt",))
    densities = {name: {reltol: found[f"{name}_{reltol}"] for reltol in NOISE_TOLERANCES} for name in noisy}
    name, change = unconverged(densities)
    if change > CONVERGED:
        raise CoreError(f"{name}'s noise over T_cal moved by {change:.0%} between reltol {PRIMARY} and {CHECK}")
    chosen = chosen_variant(densities)

    # TEMPERATURES
    found, plan = temperature_runs(cores, chosen, folder / "temperature", threads, log)
    rows, offsets = [], []
    for name, case in plan.items():
        volts, drawn = found[name]
        rows += [(case, temp, *volts[temp]) for temp in TEMPS]
        if case.core == DEM_CORE:
            missing = [device for device in WATCHED if device not in drawn]
            if missing:
                raise CoreError(f"{name} printed no drawn offset of {missing[0]}")
            offsets += [(case.seed, case.rotation, device, drawn[device]) for device in WATCHED]
    write(design / "cores.csv", rows)
    write_noise(design / "noise.csv", densities)
    write_offsets(design / "offsets.csv", offsets)
    write_areas(design / "areas.csv", {name: areas(core) for name, core in cores.items()})
    return log


# FILES
def write(path, rows):
    lines = [f"{c.core},{c.corner},{c.passives},{c.seed},{c.rotation},{c.mismatch},{temp},{vref:.10f},{iq:.6e}"
             for c, temp, vref, iq in rows]
    auxiliary.write_generated(path, COLUMNS, lines, GENERATOR)


def write_noise(path, densities):
    lines = [f"{name},{reltol},{f:.6e},{d:.6e}" for name, runs in densities.items()
             for reltol, (frequency, density) in runs.items() for f, d in zip(frequency, density)]
    auxiliary.write_generated(path, NOISE_COLUMNS, lines, GENERATOR)


def write_offsets(path, offsets):
    lines = [f"{seed},{rotation},{device},{value:.6e}" for seed, rotation, device, value in offsets]
    auxiliary.write_generated(path, OFFSET_COLUMNS, lines, GENERATOR)


def write_areas(path, found):
    lines = [f"{name},{gate:.2f},{capacitor:.2f},{units}" for name, (gate, capacitor, units) in found.items()]
    auxiliary.write_generated(path, AREA_COLUMNS, lines, GENERATOR)


def read(path):
    """{Case: {temp: (VREF, supply current)}}, refusing a missing or garbled file, a repeated point
    and a case that misses a temperature."""
    found = {}
    for number, fields in auxiliary.generated_rows(path, COLUMNS, CoreError, "file of reference cores"):
        try:
            core, corner, passives = fields[:3]
            case = Case(core, corner, passives, int(fields[3]), int(fields[4]), fields[5])
            temp, vref, iq = int(fields[6]), float(fields[7]), float(fields[8])
        except ValueError:
            raise CoreError(f"{path} line {number} is garbled") from None
        if corner not in CORNERS or passives not in ("nominal",) + LEVELS or case.seed < 0 or case.rotation < 0 \
                or case.mismatch not in MISMATCH \
                or temp not in TEMPS or not (0 < vref < VIN and 0 < iq < 1e-3):
            raise CoreError(f"{path} line {number} holds a point it cannot have")
        points = found.setdefault(case, {})
        if temp in points:
            raise CoreError(f"{path} line {number} repeats {case.name} at {temp} C")
        points[temp] = (vref, iq)
    for case, points in found.items():
        if sorted(points) != list(TEMPS):
            raise CoreError(f"{path} holds {case.name} at {len(points)} of the {len(TEMPS)} temperatures")
    return found


def read_noise(path):
    """{core: {reltol: (frequency, density)}}, refusing a missing or garbled file, a density that is
    not positive at rising frequencies and a core without both tolerances."""
    found = {}
    for number, fields in auxiliary.generated_rows(path, NOISE_COLUMNS, CoreError, "file of noise densities"):
        try:
            frequency, density = float(fields[2]), float(fields[3])
        except ValueError:
            raise CoreError(f"{path} line {number} is garbled") from None
        points = found.setdefault(fields[0], {}).setdefault(fields[1], ([], []))
        if fields[1] not in NOISE_TOLERANCES or not density > 0 or (points[0] and not frequency > points[0][-1]):
            raise CoreError(f"{path} line {number} holds a density it cannot have")
        points[0].append(frequency)
        points[1].append(density)
    for name, runs in found.items():
        if sorted(runs) != sorted(NOISE_TOLERANCES):
            raise CoreError(f"{path} holds {name} at {len(runs)} of the {len(NOISE_TOLERANCES)} tolerances")
    return {name: {reltol: (np.array(f), np.array(d)) for reltol, (f, d) in runs.items()}
            for name, runs in found.items()}


def unconverged(densities):
    """The core whose noise over T_cal changes most between the two tolerances, and that change as a
    fraction of the primary figure."""
    changes = {name: abs(window_noise(*runs[CHECK], T_CAL) / window_noise(*runs[PRIMARY], T_CAL) - 1)
               for name, runs in densities.items()}
    name = worst(changes)
    return name, changes[name]


def read_offsets(path):
    """{(seed, rotation): {device: drawn offset}}, refusing a missing or garbled file."""
    found = {}
    for number, fields in auxiliary.generated_rows(path, OFFSET_COLUMNS, CoreError, "file of drawn offsets"):
        try:
            seed, rotation, device, value = int(fields[0]), int(fields[1]), fields[2], float(fields[3])
        except ValueError:
            raise CoreError(f"{path} line {number} is garbled") from None
        if device not in WATCHED or device in found.get((seed, rotation), {}):
            raise CoreError(f"{path} line {number} names a device it cannot")
        found.setdefault((seed, rotation), {})[device] = value
    return found


def read_areas(path):
    found = {}
    for number, fields in auxiliary.generated_rows(path, AREA_COLUMNS, CoreError, "file of core areas"):
        try:
            found[fields[0]] = (float(fields[1]), float(fields[2]), int(fields[3]))
        except ValueError:
            raise CoreError(f"{path} line {number} is garbled") from None
    return found


# REPORT
@dataclass(frozen=True)
class Figures:
    core: str
    vref: float
    noise_cal: float
    noise_window: float
    corners: dict
    levels: dict
    bow: float
    slopes: tuple
    values: tuple
    iq_typical: float
    iq_hot: float

    @property
    def gain(self):
        return VREG / self.vref


def volts(points):
    return {temp: vref for temp, (vref, _) in points.items()}


def case_points(data, core, corner="tt", passives="nominal", seed=0, rotation=0, mismatch="all"):
    case = Case(core, corner, passives, seed, rotation, mismatch)
    if case not in data:
        raise CoreError(f"the file holds no {case.name}")
    return data[case]


def draws(data, core, count=1, mismatch="all"):
    """By seed, VREF by temperature of each draw, the mean over the mirror's rotations where there
    are several."""
    found = {}
    for seed in SEEDS:
        runs = [volts(case_points(data, core, seed=seed, rotation=r, mismatch=mismatch)) for r in range(count)]
        found[seed] = {temp: float(np.mean([run[temp] for run in runs])) for temp in TEMPS}
    return found


def figures(data, densities, core, source=None, count=1):
    """The figures of one core. source names the core whose runs without mismatch and noise stand
    for it, where it only rotates that core's mirror."""
    source = source or core
    if source not in densities:
        raise CoreError(f"the noise file holds no {source}")
    typical = case_points(data, source)
    vref = typical[27][0]
    gain = VREG / vref
    frequency, density = densities[source][PRIMARY]
    corners = {c: slope(volts(case_points(data, source, c))) for c in CORNERS}
    levels = {level: slope(volts(case_points(data, source, passives=level))) for level in LEVELS}
    drawn = draws(data, core, count)
    slopes = spread([slope(v) for v in drawn.values()])
    values = spread([v[27] * gain * 1e3 for v in drawn.values()])
    noise = [window_noise(frequency, density, window) * gain for window in (T_CAL, T_W)]
    return Figures(core, vref, *noise,
                   corners, levels, bow(volts(typical)), slopes, values, typical[27][1],
                   case_points(data, source, "ff")[80][1])


def group_spreads(data, core, gain):
    """By mismatch group, the sigma of the draws' slope (ppm/K) and of VREG's value (mV) with only
    that group's mismatch on."""
    found = {}
    for group in GROUPS:
        drawn = draws(data, core, mismatch=group)
        found[group] = (spread([slope(v) for v in drawn.values()])[1],
                        spread([v[27] * gain * 1e3 for v in drawn.values()])[1])
    return found


def offsets_kept(offsets, count):
    """The largest change of any watched device's drawn offset between the rotations of a draw."""
    largest = 0.0
    for seed in SEEDS:
        runs = [offsets.get((seed, r)) for r in range(count)]
        if any(run is None or sorted(run) != sorted(WATCHED) for run in runs):
            raise CoreError(f"the offsets file misses a rotation or device of seed {seed}")
        for device in WATCHED:
            largest = max(largest, max(abs(run[device] - runs[0][device]) for run in runs))
    return largest


def rotation_match(data):
    """The largest difference of VREF between the present core's draws and rotation 0 of its
    rotated mirror, over the draws and temperatures."""
    largest = 0.0
    for seed in SEEDS:
        plain = volts(case_points(data, PRESENT_CORE, seed=seed))
        turned = volts(case_points(data, DEM_CORE, seed=seed))
        largest = max(largest, max(abs(plain[t] - turned[t]) for t in TEMPS))
    return largest


def chosen_variant(densities):
    return least({name: window_noise(*densities[name][PRIMARY], T_CAL) for name in VARIANTS if name in densities})


def report(path):
    """The Markdown report of the committed runs in the folder of path."""
    path = Path(path)
    data, densities = read(path), read_noise(path.parent / "noise.csv")
    offsets, found_areas = read_offsets(path.parent / "offsets.csv"), read_areas(path.parent / "areas.csv")
    missing = [name for name in VARIANTS if name not in densities]
    if missing:
        raise CoreError(f"the noise file holds no {missing[0]}")
    chosen = chosen_variant(densities)
    moved_core, moved = unconverged(densities)
    count = len(MIRROR)
    rows = [figures(data, densities, PRESENT_CORE), figures(data, densities, chosen),
            figures(data, densities, MOS_CORE), figures(data, densities, DEM_CORE, PRESENT_CORE, count)]
    if any(f.core not in found_areas for f in rows):
        raise CoreError("the areas file misses a core")

    first = [[f.core, f"{f.vref:.4f}", f"{f.gain:.4f}", f"{f.noise_cal * 1e6:.1f}", f"{f.noise_window * 1e6:.1f}",
              *(f"{f.corners[c]:+.2f}" for c in CORNERS), *(f"{f.levels[level]:+.2f}" for level in LEVELS),
              f"{f.bow:+.0f}"] for f in rows]
    second = [[f.core, f"{f.slopes[0]:+.2f}", f"{f.slopes[1]:.2f}", f"{3 * f.slopes[1]:.2f}", f"{f.values[1]:.3f}",
               f"{3 * f.values[1]:.3f}", f"{f.iq_typical * 1e9:.0f}", f"{f.iq_hot * 1e9:.0f}",
               f"{found_areas[f.core][0]:.0f}", f"{found_areas[f.core][1]:.0f}", str(found_areas[f.core][2])]
              for f in rows]
    variants = []
    for name, sizes in VARIANTS.items():
        points = case_points(data, name)
        gain = VREG / points[27][0]
        variants.append([name, sizes["units"], sizes["ratio"], "yes" if sizes.get("stacked") else "no",
                         f"{sizes['ptat']:g}", f"{sizes['output']:g}", f"{points[27][0]:.4f}",
                         f"{slope(volts(points)):+.2f}",
                         f"{window_noise(*densities[name][PRIMARY], T_CAL) * gain * 1e6:.0f}",
                         f"{points[27][1] * 1e9:.0f}", f"{found_areas[name][0]:.0f}"])
    plain, turned = rows[0], rows[3]
    attribution, leading = [], {}
    for f in rows[:3]:
        parts = group_spreads(data, f.core, f.gain)
        leading[f.core] = worst({group: sigma for group, (sigma, _) in parts.items()})
        summed = [math.sqrt(sum(part[k] ** 2 for part in parts.values())) for k in (0, 1)]
        attribution.append([f.core, f"{f.slopes[1]:.2f}", *(f"{parts[g][0]:.2f}" for g in GROUPS), f"{summed[0]:.2f}",
                            f"{f.values[1]:.3f}", *(f"{parts[g][1]:.3f}" for g in GROUPS), f"{summed[1]:.3f}"])
    worst_lines = []
    for f in rows[:3]:
        slopes = {**{c: f.corners[c] for c in CORNERS}, **{f"tt, passives {lv}": f.levels[lv] for lv in LEVELS}}
        name = worst(slopes)
        worst_lines.append(f"- {f.core}: {slopes[name]:+.2f} ppm/K at {name}.")
    return "\n".join([
        "## Reference cores on the kit's models", "",
        "Each core runs alone in its own deck from VIN 3.3 V with its own start-up. VREG is VREF times a "
        f"behavioural divider gain of {VREG:g} V over the core's VREF at tt, 27 °C, so a slope in ppm/K is the "
        "core's own and the noise and value are referred to VREG through that gain. Slopes are chords over "
        f"{SPAN[0]} to {SPAN[1]} °C, each temperature its own analysis after one operating point from a 1 ms "
        f"transient. Noise is the mean over T_cal = {T_CAL * 1e3:g} ms and over T_w = {T_W * 1e6:g} us of the "
        f"density from {NOISE_START * 1e3:g} mHz to {NOISE_STOP / 1e6:g} MHz at tt, 27 °C, with the operating "
        f"point from a transient of {NOISE_SETTLE:g} s at reltol {PRIMARY}. Taken again at reltol {CHECK}, no core's "
        "noise over T_cal moved by more than "
        f"{moved:.1%} ({moved_core}). The draws are "
        f"{len(SEEDS)} mismatch draws at tt, seeds {SEEDS[0]} to {SEEDS[-1]}, on which nothing was sized or chosen.",
        "",
        markdown(["core", "VREF, V", "gain to VREG", "noise over T_cal at VREG, uV", "over T_w, uV",
                  *(f"slope {c}, ppm/K" for c in CORNERS), "passives high, ppm/K", "passives low, ppm/K",
                  "bow at 50 °C, ppm"], first), "",
        markdown(["core", "draws' slope mean, ppm/K", "sigma, ppm/K", "3 sigma, ppm/K", "value sigma, mV",
                  "value 3 sigma, mV", "Iq tt 27 °C, nA", "Iq ff 80 °C, nA", "gate area, um²",
                  "capacitor area, um²", "pnp units"], second), "",
        "The largest slope of each core over the corners and the passive levels:", "", *worst_lines, "",
        "### Where the spread comes from", "",
        "The same draws run again with the mismatch of one group of devices alone, the kit's coefficients of "
        "the other groups set to zero, give each group's share of the sigmas.", "",
        markdown(["core", "slope sigma, ppm/K, all", *(f"{g} alone" for g in GROUPS), "root sum of squares",
                  "value sigma, mV, all", *(f"{g} alone, mV" for g in GROUPS), "root sum of squares, mV"],
                 attribution), "",
        *(f"- {core}: most of the slope's spread is the {group} group's." for core, group in leading.items()), "",
        "### pnp cores with one resistor type", "",
        "Each variant was run at tt alone, with R2 set there for no slope. The one of least noise over T_cal "
        f"is run at every case above, here {chosen}.", "",
        markdown(["variant", "Q1 units", "Q2 / Q1", "stacked", "R1, um", "R2, um", "VREF, V", "slope tt, ppm/K",
                  "noise over T_cal at VREG, uV", "Iq tt 27 °C, nA", "gate area, um²"], variants), "",
        "### Dynamic element matching of the PTAT mirror", "",
        f"{DEM_CORE} averages VREF(T) of each draw over the {count} cyclic rotations of XMP1 to XMP4 among the "
        "mirror's branches. Rotation moves only the drain of each mirror device, so every device keeps its own "
        "instance line and place in the deck. Each run printed the drawn threshold offset of XMP1 to XMP4, XMN1 and "
        f"XMN2, and across the rotations of every draw none moved by more than {offsets_kept(offsets, count):.1e} V. "
        f"Rotation 0 reproduces the present core's run of the same seed within {rotation_match(data):.1e} V at "
        "every temperature. Without mismatch the rotations are the present core itself, so its corners, passive "
        "levels and noise stand for them. The static mean does not show what switching does to the mirror's "
        "flicker.", "",
        f"Averaging moved the draws' slope sigma from {plain.slopes[1]:.2f} to {turned.slopes[1]:.2f} ppm/K and the "
        f"value sigma from {plain.values[1]:.3f} to {turned.values[1]:.3f} mV."])


def requirement_figures(path):
    """Each core's figures in the units of the LDO's requirement: VREG's value and slope over the draws at 3 sigma
    (mV and ppm/K), its largest change of slope from tt's at the passive levels (ppm/K), since each core is
    trimmed at tt within the LDO, its noise over T_cal at VREG (uV), its
    quiescent current at tt (nA) and its gate area (um2)."""
    path = Path(path)
    data, densities = read(path), read_noise(path.parent / "noise.csv")
    found_areas = read_areas(path.parent / "areas.csv")
    chosen = chosen_variant(densities)
    found = {}
    for core, source, count in ((PRESENT_CORE, None, 1), (chosen, None, 1), (MOS_CORE, None, 1),
                                (DEM_CORE, PRESENT_CORE, len(MIRROR))):
        own = figures(data, densities, core, source, count)
        if core not in found_areas:
            raise CoreError(f"the areas file holds no {core}")
        found[core] = {"value": 3 * own.values[1], "mismatch slope": 3 * own.slopes[1],
                       "resistor slope": max(abs(v - own.corners["tt"]) for v in own.levels.values()), "noise": own.noise_cal * 1e6,
                       "iq": own.iq_typical * 1e9, "gate": found_areas[core][0]}
    return found
