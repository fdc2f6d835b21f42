import copy
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from embers import auxiliary, devices, ring_data
from embers.devices import KELVIN
from embers.starver_choice import FINGER_WIDTH, MIN_WIDTH

T0 = 25
CALIBRATIONS = {"60/80": (25, 60, 80), "40/80": (25, 40, 80)}
MAIN_CODES = ("counts", "period")

# Counts are kept as exact products f T_cal. T_CAL only scales the per-count figures.
T_CAL = 1e-3
VREG_SLOPE = 10e-6
VREG_CURVATURE = 0.1e-6
DAC_TENTH = 0.1
SEARCH_STEP = 8

# At the landed ring's 8000 steps a period, halving the step moved the matched ring by up to
# 4.2e-6, so its corner runs take 12000.
MATCHED_STEPS = 12000


class DieError(Exception):
    pass


# DIES
@dataclass
class Die:
    name: str
    main: ring_data.Table
    aux: ring_data.Table
    shift: dict | None = None
    supply: dict | None = None

    def m(self, temp):
        return self.main.mhz(temp) * 1e6 * T_CAL * self._vreg("main", temp, None)

    def a(self, step, temp, code):
        moved = code + (self.shift or {}).get(step, 0.0)
        return self.aux.mhz(temp, moved) * 1e6 * T_CAL * self._vreg("aux", temp, moved)

    def _vreg(self, ring, temp, code):
        """The factor a drift of VREG over temperature puts on a count, from the supply runs."""
        if not self.supply:
            return 1.0
        drift = (self.supply.get("offset", 0.0) + self.supply["slope"] * (temp - T0)
                 + self.supply["curvature"] * (temp - T0) ** 2)
        if drift == 0:
            return 1.0
        return math.exp(self.supply["gain"](ring, temp, code) * drift)


def dies(records):
    names = sorted({r.variant for r in records if r.ring == "aux"}, key=_order)
    return [Die(v, ring_data.Table(records, "main", v), ring_data.Table(records, "aux", v)) for v in names]


def _order(variant):
    return (ring_data.variants().index(variant) if variant in ring_data.variants() else 99, variant)


def dies_of(names, main_records, aux_records, what):
    """Dies with the main ring from one data set and the auxiliary ring from another."""
    present = {r.variant for r in aux_records} & {r.variant for r in main_records}
    missing = [name for name in names if name not in present]
    if missing:
        raise DieError(f"the {what} lack {', '.join(missing)}")
    return [Die(n, ring_data.Table(main_records, "main", n), ring_data.Table(aux_records, "aux", n))
            for n in names]


def trial_codes(die, temps):
    """Every DAC code that the auxiliary runs of a die cover at all calibration temperatures."""
    spans = [die.aux.codes(t) for t in temps]
    if any(len(s) < 2 for s in spans):
        raise DieError(f"{die.name} has too few auxiliary codes at {temps}")
    return list(range(max(s[0] for s in spans), min(s[-1] for s in spans) + 1))


# ERRORS AND WORST CASES
@dataclass(frozen=True)
class Outcome:
    die: str
    engine: str
    main_code: str
    calibration: str
    t_a1_error: float
    worst: float
    worst_at: float
    code: object
    failure: str | None = None
    guard: str | None = None


def reading_errors(result, die):
    return {t: result.temperature(die.m(t)) - t for t in ring_data.TEMPS}


def worst(errors):
    """The largest |error| and its temperature; equal magnitudes go to the lower temperature."""
    if not errors:
        raise DieError("no reading errors to judge")
    temp = max(sorted(errors), key=lambda t: abs(errors[t]))
    return errors[temp], temp


def worst_case(found):
    """The outcome of largest |error| among the dies an engine calibrated, and how many it could not."""
    calibrated = [o for o in found if o.failure is None]
    failed = len(found) - len(calibrated)
    if not calibrated:
        return None, failed
    return max(calibrated, key=lambda o: (abs(o.worst), o.die)), failed


# SUPPLY GAINS
def supply_gain(records, supply_records, step=ring_data.SUPPLY_STEP):
    """d ln f / d ln VREG for each supply run, from the runs at VREG (1 + step)."""
    nominal = {(r.ring, r.variant, r.temp, r.code): r.mhz for r in records}
    gains = {}
    for r in supply_records:
        key = (r.ring, r.variant, r.temp, r.code)
        if key not in nominal:
            raise DieError(f"no nominal run beside the supply run {key}")
        gains[key] = math.log(r.mhz / nominal[key]) / math.log(1 + step)
    return gains


def gain_function(gains, variant):
    def gain(ring, temp, code):
        if ring == "main":
            key = ("main", variant, temp, None)
            if key not in gains:
                raise DieError(f"no supply run of the main ring of {variant} at {temp:g} C")
            return gains[key]
        found = {c: g for (r, v, t, c), g in gains.items() if r == "aux" and v == variant and t == temp}
        if code in found:
            return found[code]
        codes = sorted(found)
        if len(codes) < 2 or not codes[0] <= code <= codes[-1]:
            raise DieError(f"no supply runs of {variant} around code {code} at {temp:g} C")
        return float(np.interp(code, codes, [found[c] for c in codes]))
    return gain


# PAIR SEARCH
def ratio_t_a1_error(die, pair, t1=60):
    """T_A1 - T1 in K of the two-code ratio at a pair of codes, the main code left out."""
    logs = [math.log(die.a(0, t, pair[1]) / die.a(0, t, pair[0])) for t in (T0, t1)]
    return (T0 + KELVIN) * logs[0] / logs[1] - (t1 + KELVIN)


def pair_search(dies, t1=CALIBRATIONS["60/80"][1]):
    """T_A1 - T1 of the plain ratio at each pair (code, code + PAIR_STEP) that every die's runs cover."""
    shared = set.intersection(*(set(trial_codes(die, (T0, t1))) for die in dies))
    starts = [c for c in range(0, ring_data.CODES, SEARCH_STEP) if c in shared and c + ring_data.PAIR_STEP in shared]
    return {c: {die.name: ratio_t_a1_error(die, (c, c + ring_data.PAIR_STEP), t1) for die in dies}
            for c in starts}


def searched_pair(corners):
    """The pair of least worst |T_A1 - T1| over the corners; ties go to the lower code."""
    found = pair_search(corners)
    if not found:
        raise DieError("no pair is covered by every corner's runs")
    start = min(found, key=lambda c: (max(abs(v) for v in found[c].values()), c))
    return start, start + ring_data.PAIR_STEP


# SLIPS
def variant_netlist(sizes, work, name, **starvers):
    variant = copy.deepcopy(sizes)
    for key, entry in starvers.items():
        variant["aux"][key] = {"nf": 1, **entry}
    return auxiliary.netlist(variant, Path(work) / "netlists" / name)


def slip_candidates(sizes):
    """The starver slips of the planted-fault groundwork: a PMOS starver at its shortest length, and a NMOS starver
    in one finger a tenth as wide but no narrower than the kit allows, or ten times as wide."""
    p, n = sizes["aux"]["starver_p"], sizes["aux"]["starver_n"]
    return {
        "drawn": {},
        "pmos_short": {"starver_p": {**p, "l": devices.SHORTEST[p["model"]]}},
        "nmos_tenth": {"starver_n": {**n, "w": max(MIN_WIDTH, round(n["w"] / 10, 2)), "nf": 1}},
        "nmos_tenfold": {"starver_n": {**n, "w": round(n["w"] * 10, 2),
                                       "nf": max(1, math.ceil(n["w"] * 10 / FINGER_WIDTH))}},
    }


# TABLES
def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)
