import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from embers import auxiliary, ldo
from embers.devices import CORNERS
from embers.studies.die_tables import PASSIVES, T0, DieError, model_lines

TEMPS = tuple(range(20, 81, 5))
VIN = 3.3
GENERATOR = "embers characterise vreg-draws from ngspice runs of ember_ldo with mismatch"
COLUMNS = ["draw", "corner", "passives", "seed", "ring", "temp_c", "vreg_v"]

# DRAWS
# The LDO draws take seeds that no ring draw has used, one range a corner and
# passive level, so that no draw repeats at another corner.
TRAINING_SEEDS = {corner: tuple(range(501 + 10 * k, 509 + 10 * k)) for k, corner in enumerate(CORNERS)}
UNSEEN_SEEDS = {corner: tuple(range(601 + 20 * k, 621 + 20 * k)) for k, corner in enumerate(CORNERS)}
PASSIVE_SEEDS = {("tt", "high"): range(701, 721), ("tt", "low"): range(721, 741),
                 ("ss", "high"): range(741, 749), ("ss", "low"): range(751, 759),
                 ("ff", "low"): range(761, 769), ("ff", "high"): range(771, 779)}
RESISTOR_CORNERS = (("tt", "high"), ("tt", "low"))
PAIRINGS = (("ss", "high"), ("ff", "low"), ("ss", "low"), ("ff", "high"))
RUN_SECONDS = 600

class VregError(Exception):
    pass


@dataclass(frozen=True)
class Draw:
    corner: str
    passives: str
    seed: int
    ring: str

    @property
    def name(self):
        level = "" if self.passives == "nominal" else f"_{self.passives}"
        return f"{self.corner}{level}_seed{self.seed}" if self.seed else f"{self.corner}{level}_typical"


def ring_variant(corner, seed):
    return f"seed{seed}" if corner == "tt" else f"{corner}_seed{seed}"


def paired(corner, passives, ldo_seeds, ring_seeds):
    if len(ldo_seeds) < len(ring_seeds):
        raise VregError(f"{corner} with {passives} passives has {len(ldo_seeds)} LDO seeds for "
                        f"{len(ring_seeds)} ring draws")
    return [Draw(corner, passives, s, ring_variant(corner, r)) for s, r in zip(ldo_seeds, ring_seeds)]


def draws(ring_training, ring_unseen):
    """Every LDO draw with the ring draw it pairs with. ring_training and ring_unseen map a corner to
    the seeds of its ring draws. The resistor corners and the pairings take the ring draws of their
    MOS corner."""
    found = []
    for corner in CORNERS:
        found += paired(corner, "nominal", TRAINING_SEEDS[corner], ring_training[corner])
    for corner in CORNERS:
        found += paired(corner, "nominal", UNSEEN_SEEDS[corner], ring_unseen[corner])
    for corner, passives in RESISTOR_CORNERS + PAIRINGS:
        found += paired(corner, passives, tuple(PASSIVE_SEEDS[(corner, passives)]), ring_unseen[corner])
    return found


def typical():
    """One draw without mismatch at each MOS corner and at each resistor corner and pairing, the shape
    that the mismatch draws scatter about."""
    levels = [(corner, "nominal") for corner in CORNERS] + list(RESISTOR_CORNERS + PAIRINGS)
    return [Draw(corner, passives, 0, "") for corner, passives in levels]


def kind(draw):
    """training, unseen, typical, or the (corner, passives) of a resistor corner or pairing."""
    if not draw.seed:
        return "typical"
    if draw.passives != "nominal":
        if draw.seed not in PASSIVE_SEEDS.get((draw.corner, draw.passives), ()):
            raise VregError(f"{draw.name} takes a seed outside its passive level's range")
        return draw.corner, draw.passives
    if draw.seed in TRAINING_SEEDS[draw.corner]:
        return "training"
    if draw.seed in UNSEEN_SEEDS[draw.corner]:
        return "unseen"
    raise VregError(f"{draw.name} takes a seed outside its corner's ranges")


def split(found):
    """The draws of a file by kind, each {name: (draw, {temp: VREG})}."""
    groups = {}
    for name, entry in found.items():
        groups.setdefault(kind(entry[0]), {})[name] = entry
    return groups


def typical_volts(found):
    """VREG by temperature of the draws without mismatch, by (corner, passives)."""
    return {(d.corner, d.passives): volts for d, volts in split(found).get("typical", {}).values()}


def spreads(found, corner="tt", at=T0):
    """VREG's value in mV and chord slope in ppm/K over the unseen draws of a corner at 3 sigma, and the larger
    slope of the draws without mismatch at the resistor corners."""
    groups = split(found)
    unseen = [volts for draw, volts in groups.get("unseen", {}).values() if draw.corner == corner]
    if len(unseen) < 2:
        raise VregError(f"{len(unseen)} unseen draws at {corner} give no spread")
    typical = typical_volts(found)
    missing = [level for level in RESISTOR_CORNERS if level not in typical]
    if missing:
        raise VregError(f"no draw without mismatch at {missing[0][0]} with {missing[0][1]} passives")
    try:
        slopes = [ldo.drift(TEMPS, [volts[t] for t in TEMPS])[0] for volts in unseen]
        resistor = [abs(ldo.drift(TEMPS, [typical[level][t] for t in TEMPS])[0]) for level in RESISTOR_CORNERS]
    except ldo.LdoError as error:
        raise VregError(str(error)) from None
    values = [volts[at] * 1e3 for volts in unseen]
    return {"value": 3 * float(np.std(values, ddof=1)), "mismatch slope": 3 * float(np.std(slopes, ddof=1)),
            "resistor slope": max(resistor)}


# DECKS
def deck(draw, netlist, temps=TEMPS, vin=VIN):
    """VREG of one draw at each temperature, as ldo_temp runs it: one operating point from a 1 ms
    transient, then at each temperature a 10 mV sweep of VIN whose second point is the figure."""
    try:
        models = model_lines(draw.corner, draw.passives, draw.seed)
    except DieError as error:
        raise VregError(str(error)) from None
    lines = [f"ember_ldo {draw.name}", *models,
             f".include {Path(netlist).resolve()}", f".temp {temps[0]}", f"vin vin 0 {vin}",
             "x1 vin vreg 0 ember_ldo", ".control", "set numdgt=10", "optran 0 0 0 1u 1m 0"]
    for temp in temps:
        lines += [f"option temp={temp}", f"dc vin {vin - 0.01:g} {vin:g} 0.01",
                  f"let vreg_{temp} = v(vreg)[1]", f"print vreg_{temp}", "destroy"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# RUNS
def run(jobs, folder, threads=None):
    """Run named decks side by side, one ngspice thread each, and return {name: {temp: VREG}}."""
    try:
        return ldo.run_decks(jobs, folder, printed, threads, RUN_SECONDS)
    except ldo.LdoError as error:
        raise VregError(str(error)) from None


def printed(text, source):
    """{temp: VREG} from the lines vreg_<temp> = value of a run's log."""
    found = {}
    for temp, value in re.findall(r"^vreg_(\d+)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            found[int(temp)] = float(value)
        except ValueError:
            raise VregError(f"{source} printed {value!r} for VREG at {temp} C") from None
    if not found:
        raise VregError(f"{source} printed no VREG")
    return found


def characterise(all_draws, netlist, folder, threads=None, temps=TEMPS):
    jobs = {d.name: deck(d, netlist, temps) for d in all_draws}
    found = run(jobs, folder, threads)
    rows = []
    for d in all_draws:
        missing = [t for t in temps if t not in found[d.name]]
        if missing:
            raise VregError(f"{d.name} printed no VREG at {missing[0]} C")
        rows += [(d, t, found[d.name][t]) for t in temps]
    return rows


# FILES
def write(path, rows):
    lines = [f"{d.name},{d.corner},{d.passives},{d.seed},{d.ring},{temp},{vreg:.9f}" for d, temp, vreg in rows]
    auxiliary.write_generated(path, COLUMNS, lines, GENERATOR)


def read(path):
    """{draw: (Draw, {temp: VREG})}, refusing a missing or garbled file and a draw whose name, corner
    or temperatures do not agree."""
    found = {}
    for number, row in auxiliary.generated_rows(path, COLUMNS, VregError, "file of LDO draws"):
        try:
            name, corner, passives, seed, ring, temp, vreg = row
            d = Draw(corner, passives, int(seed), ring)
            temp, vreg = int(temp), float(vreg)
        except ValueError:
            raise VregError(f"{path} line {number} is garbled") from None
        if corner not in CORNERS or passives not in PASSIVES or d.name != name or d.seed < 0 \
                or not 0.0 < vreg < VIN * 1.01:
            raise VregError(f"{path} line {number} names a draw it cannot be")
        held = found.setdefault(name, (d, {}))
        if held[0] != d or temp in held[1]:
            raise VregError(f"{path} line {number} repeats or contradicts draw {name}")
        held[1][temp] = vreg
    for name, (_, volts) in found.items():
        if sorted(volts) != list(TEMPS):
            raise VregError(f"{path} holds {name} at {len(volts)} of the {len(TEMPS)} temperatures")
    return found
