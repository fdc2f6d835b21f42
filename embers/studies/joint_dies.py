import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from embers import calibrate, ring_data
from embers.devices import CORNERS
from embers.ring_data import Point
from embers.studies import die_tables
from embers.studies.die_tables import T0, T1S, T2, Die, corner_of, fit_rule, judge, lowest_t1, markdown, spread


class JointError(Exception):
    pass


@dataclasses.dataclass
class Inputs:
    data: object
    rings: dict
    joint: dict
    ldo: dict
    failed: dict
    draws: dict
    typical: dict
    gain: dict
    nominal: list
    worst: str


# PAIRING
def profile(volts):
    """ln(VREG / nominal) by temperature."""
    return {float(t): math.log(v / ring_data.VREG) for t, v in volts.items()}


def joined(ring, shape, gain, shift=None):
    """The ring draw with VREG moving as shape, ln(VREG / nominal) by temperature."""
    return Die(ring.name, ring.main, ring.aux, shift, {"profile": shape, "gain": gain})


def pair_dies(rings, draws, gains):
    """One joint die for each ring draw: the ring draw with the VREG of the one LDO draw that names it.
    rings maps a ring variant to its die, draws an LDO draw's name to (draw, {temp: VREG}), and gains a
    corner to its supply gain function. Returns the dies, the LDO draw of each, and the ring draws whose
    LDO draw leaves the regulation band, with the reason, which make no die."""
    taken = {}
    for name, (draw, volts) in sorted(draws.items()):
        if draw.ring not in rings:
            raise JointError(f"LDO draw {name} pairs with ring draw {draw.ring!r}, which is not among the dies")
        corner = corner_of(draw.ring)
        if draw.corner != corner:
            raise JointError(f"LDO draw {name} at {draw.corner} cannot pair with {draw.ring} at {corner}")
        if draw.ring in taken:
            raise JointError(f"LDO draws {taken[draw.ring][0]} and {name} both pair with {draw.ring}")
        taken[draw.ring] = (name, volts)
    missing = [r for r in rings if r not in taken]
    if missing:
        raise JointError(f"{len(missing)} ring draws have no LDO draw, the first {missing[0]}")
    failed = {}
    for ring, (name, volts) in taken.items():
        temp = die_tables.off_band(volts)
        if temp is not None:
            failed[ring] = f"LDO draw {name} gives VREG {volts[temp]:.3f} V at {temp} C"
    dies = [joined(rings[r], profile(taken[r][1]), gains[corner_of(r)]) for r in rings if r not in failed]
    return dies, {r: taken[r][0] for r in rings}, failed


# CAUSES
CAUSES = ("value", "process slope", "mismatch slope", "resistors")


def shape(volts):
    """ln VREG by temperature less its value at T0."""
    found = profile(volts)
    if T0 not in found:
        raise JointError(f"no VREG at T0 {T0} C")
    return {t: v - found[T0] for t, v in found.items()}


def cause_profile(cause, volts, typical, nominal):
    """ln(VREG / nominal) by temperature with one cause alone: the draw's value at T0 held flat, the
    slope of its corner's LDO without mismatch, the draw's own slope less that of its corner and passive
    level without mismatch, or the passive level's slope less the nominal passives' one. typical and
    nominal are VREG by temperature without mismatch at the draw's passives and at nominal passives."""
    whole, own, level, base = profile(volts), shape(volts), shape(typical), shape(nominal)
    if sorted(whole) != sorted(level) or sorted(whole) != sorted(base):
        raise JointError("the draw and the LDO without mismatch cover different temperatures")
    if cause == "value":
        return {t: whole[T0] for t in whole}
    if cause == "process slope":
        return base
    if cause == "mismatch slope":
        return {t: own[t] - level[t] for t in whole}
    if cause == "resistors":
        return {t: level[t] - base[t] for t in whole}
    raise JointError(f"no cause {cause!r}")


def moved(judged, held):
    """The change of each die's reading error from held VREG, as judged results."""
    found = []
    for j, h in zip(judged, held):
        if j.errors is None or h.errors is None:
            found.append(dataclasses.replace(j, errors=None))
            continue
        found.append(dataclasses.replace(j, errors={t: j.errors[t] - h.errors[t] for t in j.errors}))
    return found


# WORST DRAW
def worst_draw(spreads):
    """The group whose worst draw's |error| is largest, ties to the group named last."""
    if not spreads:
        raise JointError("no group to pick a worst draw from")
    return max(spreads, key=lambda group: (abs(spreads[group].worst), group))


# CODES FOUND AT T0
# The found codes are run only at these temperatures, so their rule is fitted and judged there.
FOUND_TEMPS = (25, 70, 80)
FOUND_T1S = (70,)
FOUND_OFFSETS = (-40, -16, -1, 0, 8, 20)
LABEL = 96
TARGET_STEP = 100
HEADROOM = 4
FOUND_ROUNDS = 3


def t0_count(die, code):
    return die.a(0, T0, code)


def anchor(die, target, low=0, high=ring_data.CODES - 1):
    """The lowest code whose count at T0 reaches target, on the die's spline of its runs at T0."""
    codes = die.aux.codes(T0)
    low, high = max(low, codes[0]), min(high, codes[-1])
    for code in range(low, high + 1):
        if t0_count(die, code) >= target:
            if code == codes[0] and t0_count(die, code) > target:
                raise JointError(f"{die.name} reaches {target:g} counts at its lowest code run, {code}")
            return code
    raise JointError(f"{die.name} does not reach {target:g} counts by code {high}")


def choose_target(dies):
    """The largest multiple of TARGET_STEP counts at T0 that leaves every die's pair HEADROOM codes
    below the top of the DAC, with its far feature code at 0 or above."""
    top = ring_data.CODES - 1 - HEADROOM - (FOUND_OFFSETS[-1])
    slowest = min(t0_count(d, top) for d in dies)
    target = math.floor(slowest / TARGET_STEP) * TARGET_STEP
    for die in dies:
        if anchor(die, target) + FOUND_OFFSETS[0] < 0:
            raise JointError(f"at {target:g} counts {die.name}'s far code lies below 0")
    return target


def found_points(die, code, biases):
    """The auxiliary runs a die's found codes need, at nominal VREG."""
    points = [Point("aux", die.name, T0, code + k, *ring_data.code_biases(code + k, *biases)) for k in FOUND_OFFSETS]
    for temp in FOUND_TEMPS[1:]:
        points += [Point("aux", die.name, temp, code + k, *ring_data.code_biases(code + k, *biases))
                   for k in (0, FOUND_OFFSETS[-1])]
    return [p for p in points if (p.temp, p.code) not in die.aux.points]


def confirmed(die, target):
    """The die's found code where its runs at T0 hold it and the code below, else None."""
    code = anchor(die, target)
    points = die.aux.points
    return code if (T0, code) in points and (T0, code - 1) in points else None


def shifted(die, code):
    return dataclasses.replace(die, shift={step: code - LABEL for step in calibrate.STEPS})


def grid_points(corner, codes, temps, biases):
    """Corner runs on the code grid of SEARCH_STEP that spans codes, at each temperature. The DAC's top
    code closes the grid where the next grid code lies past it."""
    step = die_tables.SEARCH_STEP
    low = max(0, (min(codes) // step) * step)
    high = min(ring_data.CODES - 1, -(-max(codes) // step) * step)
    found = sorted(set(range(low, high + 1, step)) | {high})
    return [Point("aux", corner, t, c, *ring_data.code_biases(c, *biases)) for t in temps for c in found]


def period_estimate(nominal):
    """A period for an auxiliary run from its corner's runs. Where the corner has no run of the code
    near the temperature, ln f at 60 C moves with the lower label code's ln f between 60 C and there."""
    tables = {}

    def period(point):
        corner = corner_of(point.variant)
        if corner not in tables:
            tables[corner] = ring_data.Table(nominal, "aux", corner)
        table = tables[corner]
        try:
            mhz = ring_data.estimated_mhz(table, point.temp, point.code)
        except ring_data.DataError:
            mhz = table.mhz(60, point.code) * table.mhz(point.temp, LABEL) / table.mhz(60, LABEL)
        return 1e-6 / mhz
    return period


def found_rule(dies, target):
    """The rule fitted on dies moved to their found codes, over the found codes' temperatures."""
    rule, table, left_out, line = fit_rule(dies, (LABEL, LABEL + FOUND_OFFSETS[-1]), temps=FOUND_TEMPS,
                                           t1s=FOUND_T1S, guard_t2=T2)
    return dataclasses.replace(rule, target=float(target)), table, left_out, line


# SECOND ROUTE
def second_route(die, volts, gain, temps=(T0, T2), codes=(LABEL, LABEL + 20)):
    """ln(f at the die's VREG / f at nominal) by the first-order transfer, for the main ring and the
    pair: {(ring, temp, code): value}."""
    found = {}
    for temp in temps:
        drift = math.log(volts[temp] / ring_data.VREG)
        found[("main", temp, None)] = gain("main", temp, None) * drift
        for code in codes:
            found[("aux", temp, code)] = gain("aux", temp, code) * drift
    return found


def scaled_points(die, temp, volts, biases, codes=(LABEL, LABEL + 20)):
    """The main ring and the pair at temp with VREG and both taps scaled to the die's VREG there."""
    scale = volts[temp] / ring_data.VREG
    points = {"main": [Point("main", die.name, temp, None, round(biases[0] * scale, 6), round(biases[1] * scale, 6))],
              "aux": []}
    for code in codes:
        vbp, vbn = ring_data.code_biases(code, *biases)
        points["aux"].append(Point("aux", die.name, temp, code, round(vbp * scale, 6), round(vbn * scale, 6)))
    return points


# JUDGING
def judged_groups(groups, rule, settings, failed=None):
    """{(group, t1, t2): [judged]} for each group of dies and setting. A ring draw in failed is judged
    failed with its reason."""
    found = {}
    for name, dies in groups.items():
        for t1, t2 in settings:
            judged = [judge(d, rule, t1, t2) for d in dies]
            judged += [die_tables.Judged(ring, t1, t2, None, math.nan, reason)
                       for ring, reason in sorted((failed or {}).get(name, {}).items())]
            found[(name, t1, t2)] = judged
    return found


def accepted(rule, t1s=T1S):
    return [(t1, T2) for t1 in t1s if t1 - T0 >= rule.min_t1]


def figure(judged):
    found = spread(judged)
    failed = sum(j.errors is None for j in judged)
    refused = sum(j.refused is not None for j in judged if j.errors is not None)
    return found, failed, refused


def cell(found):
    return f"{found.envelope:.2f}"


def worst_cell(found, ldo=None):
    name = found.worst_die if ldo is None else f"{found.worst_die} with {ldo[found.worst_die]}"
    return f"{found.worst:+.2f} ({name}, {found.worst_temp:g} C)"


# GROUPS
def passive_kinds(inputs):
    """The resistor corners and pairings, as (corner, passives), in the order the inputs hold them."""
    return [kind for kind in inputs.joint if not isinstance(kind, str)]


def group_name(kind):
    return kind if isinstance(kind, str) else f"{kind[0]}_{kind[1]}"


def unseen_groups(inputs, dies=None):
    """The joint unseen dies by corner, then the dies of each resistor corner and pairing, by group name."""
    groups = {corner: [] for corner in CORNERS}
    for die in inputs.joint["unseen"] if dies is None else dies:
        groups[corner_of(die.name)].append(die)
    if dies is None:
        groups.update({group_name(k): inputs.joint[k] for k in passive_kinds(inputs)})
    return {name: found for name, found in groups.items() if found}


def failed_by_group(inputs):
    found = {corner: {r: why for r, why in inputs.failed["unseen"].items() if corner_of(r) == corner}
             for corner in CORNERS}
    found.update({group_name(k): inputs.failed[k] for k in passive_kinds(inputs)})
    return found


def held_groups(inputs):
    """The ring draws of each group with VREG held at nominal, the failed ones among them."""
    found = {corner: [] for corner in CORNERS}
    for ring in inputs.ldo["unseen"]:
        found[corner_of(ring)].append(inputs.rings[ring])
    found.update({group_name(k): [inputs.rings[r] for r in inputs.ldo[k]] for k in passive_kinds(inputs)})
    return {name: dies for name, dies in found.items() if dies}


def ldo_names(inputs):
    """{group: {ring draw: its LDO draw}} of the judged groups."""
    found = {}
    for ring, name in inputs.ldo["unseen"].items():
        found.setdefault(corner_of(ring), {})[ring] = name
    found.update({group_name(k): dict(inputs.ldo[k]) for k in passive_kinds(inputs)})
    return found


# TABLES
HELD = "attempt 2, VREG held"


def comparison_lines(columns, order):
    """One row a group and T1: each column's 3 sigma envelope with its failed and refused dies, where
    the column's rule accepts that T1. columns maps a name to {(group, t1, t2): [judged]}."""
    settings = sorted({(t1, t2) for judged in columns.values() for _, t1, t2 in judged})
    rows = []
    for group in order:
        for t1, t2 in settings:
            cells = [group, f"{t1}/{t2}"]
            for judged in columns.values():
                if (group, t1, t2) not in judged:
                    ran = any(g == group for g, _, _ in judged)
                    cells.append("T1 not accepted" if ran else "not run")
                    continue
                found, failed, refused = figure(judged[(group, t1, t2)])
                cells.append(cell(found) + (f", {failed} failed" if failed else "")
                             + (f", {refused} refused" if refused else ""))
            rows.append(cells)
    return markdown(["dies", "T1/T2", *(f"{name}, C" for name in columns)], rows)


def worst_lines(columns, ldo):
    """Each column's worst draw over every group and accepted T1, with its temperature and, with VREG
    not held, its LDO draw."""
    rows = []
    for name, judged in columns.items():
        spreads = {key: figure(found)[0] for key, found in judged.items()}
        group, t1, t2 = worst_draw(spreads)
        rows.append((name, group, f"{t1}/{t2}", worst_cell(spreads[(group, t1, t2)],
                                                            None if name == HELD else ldo[group])))
    return markdown(["rule and codes", "dies", "T1/T2", "worst draw, C"], rows)


def cause_lines(causes, order, t1):
    rows = []
    for group in order:
        cells = [group]
        for judged in causes.values():
            found, _, _ = figure(judged[(group, t1, T2)])
            cells.append(f"{found.mean:+.2f} +- {3 * found.sigma:.2f}")
        rows.append(cells)
    return markdown(["dies", *(f"{name}, C" for name in causes)], rows)


def gain_lines(gain, codes=(LABEL, LABEL + FOUND_OFFSETS[-1])):
    rows = []
    for corner in CORNERS:
        cells = [corner]
        for temp in (T0, T2):
            cells += [f"{gain[corner]('main', temp, None):.3f}"]
            cells += [f"{gain[corner]('aux', temp, code):.3f}" for code in codes]
        rows.append(cells)
    heads = [f"{ring} at {temp} C" for temp in (T0, T2) for ring in ("main", *(f"code {c}" for c in codes))]
    return markdown(["corner", *heads], rows)


def volts_lines(draws, typical):
    """VREG at T0 and its chord slope over 20 to 80 C, by corner and passive level, over the draws that
    stay in the regulation band."""
    groups, off = {}, {}
    for name, (draw, volts) in draws.items():
        if not draw.seed:
            continue
        key = (draw.corner, draw.passives)
        if die_tables.off_band(volts) is None:
            groups.setdefault(key, []).append(volts)
        else:
            off[key] = off.get(key, 0) + 1
    rows = []
    for (corner, passives), found in sorted(groups.items(), key=lambda x: (CORNERS.index(x[0][0]), x[0][1])):
        values = [v[T0] * 1e3 for v in found]
        slopes = [chord(v) for v in found]
        base = typical.get((corner, passives))
        rows.append((corner, passives, len(found), off.get((corner, passives), 0), f"{np.mean(values):.2f}",
                     f"{np.std(values, ddof=1):.2f}", f"{np.mean(slopes):+.2f}", f"{np.std(slopes, ddof=1):.2f}",
                     f"{min(slopes):+.1f} to {max(slopes):+.1f}", "" if base is None else f"{chord(base):+.2f}"))
    return markdown(["corner", "passives", "draws in band", "draws off band", "VREG at T0, mV", "sigma, mV",
                     "slope, ppm/K", "sigma, ppm/K", "range, ppm/K", "without mismatch, ppm/K"], rows)


def chord(volts):
    """VREG's chord slope over 20 to 80 C in ppm/K of its value at T0."""
    return (volts[80] - volts[20]) / 60 / volts[T0] * 1e6


# FILES
def read_found(path):
    """The found-code runs and the target their generator line names, refusing a missing or garbled
    file."""
    path = Path(path)
    try:
        records = ring_data.read_records(path)
    except ring_data.DataError as error:
        raise JointError(str(error)) from None
    named = re.search(r"target (\d+) counts at T0", path.read_text().splitlines()[0])
    if not named:
        raise JointError(f"{path} names no target on its generator line")
    return records, float(named.group(1))


def second_route_lines(die, volts, gain, records):
    """ln f at the die's VREG less ln f at nominal VREG, by the first-order transfer and by the runs at
    the scaled VREG, for the main ring and the pair at T0 and T2."""
    predicted = second_route(die, volts, gain)
    runs = {(r.ring, r.temp, r.code): r.mhz for r in records if r.variant == die.name}
    rows = []
    for (ring, temp, code), first in predicted.items():
        if (ring, temp, code) not in runs:
            raise JointError(f"no run of {die.name}'s {ring} ring at {temp:g} C and code {code} at its own VREG")
        base = die.main.mhz(temp) if ring == "main" else die.aux.mhz(temp, code)
        full = math.log(runs[(ring, temp, code)] / base)
        rows.append((ring if code is None else f"aux code {code}", f"{temp:g}", f"{volts[temp] * 1e3:.2f}",
                     f"{first * 1e6:+.0f}", f"{full * 1e6:+.0f}", f"{first / full:.3f}"))
    return markdown(["ring", "°C", "VREG, mV", "first order, ppm", "transient, ppm", "ratio"], rows)


# REPORT
def members(inputs):
    """(group, kind, die) of every joint die that the figures judge."""
    found = [(corner_of(d.name), "unseen", d) for d in inputs.joint["unseen"]]
    return found + [(group_name(k), k, d) for k in passive_kinds(inputs) for d in inputs.joint[k]]


def cause_judged(inputs, rule, t1):
    """By cause and for all causes together, each joint die's change of reading error from VREG held,
    through rule at t1."""
    found = {name: {} for name in (*CAUSES, "all together")}
    for group, kind, die in members(inputs):
        draw, volts = inputs.draws[inputs.ldo[kind][die.name]]
        ring = inputs.rings[die.name]
        held = [judge(ring, rule, t1, T2)]
        for cause in found:
            if cause == "all together":
                alone = die
            else:
                alone = joined(ring, cause_profile(cause, volts, inputs.typical[(draw.corner, draw.passives)],
                                                   inputs.typical[(draw.corner, "nominal")]), die.supply["gain"])
            found[cause].setdefault((group, t1, T2), []).extend(moved([judge(alone, rule, t1, T2)], held))
    return found


def found_dies(dies, target):
    """The dies moved to their found codes, each confirmed by its own runs at T0."""
    moved_dies = []
    for die in dies:
        code = confirmed(die, target)
        if code is None:
            raise JointError(f"{die.name}'s found code is not among its runs at T0, run found-codes again")
        moved_dies.append(shifted(die, code))
    return moved_dies


def report(inputs, held_rule, fixed, found_runs=None, second=None):
    """The joint study. fixed is the refitted rule at fixed codes with its selection, left-out errors and
    line, found_runs the target of the found codes with the same for their rule, and second the die, its
    VREG and the runs of the second route. Without found_runs or second their sections are left out."""
    fixed_rule, _, left_out, line = fixed
    groups = unseen_groups(inputs)
    order = list(groups)
    ldo = ldo_names(inputs)
    failed = failed_by_group(inputs)
    training = len(inputs.joint["training"])
    out = [f"Joint dies: {training} training and {sum(len(g) for g in groups.values())} judged, attempt 2's "
           f"worst corner {inputs.worst}.", ""]
    out += ["## VREG of the LDO draws", "", volts_lines(inputs.draws, inputs.typical), ""]
    off = [(kind, ring, why) for kind, by_ring in inputs.failed.items() for ring, why in sorted(by_ring.items())]
    out += [f"Ring draws whose LDO draw leaves the band of {die_tables.BAND[0]:g} to {die_tables.BAND[1]:g} V, "
            f"judged failed: {len(off)}."
            + "".join(f" {ring} in {group_name(kind)}, {why}." for kind, ring, why in off),
            ""]
    out += ["## Supply gains", "", "d ln f / d ln VREG with both taps moving with VREG, by corner.", "",
            gain_lines(inputs.gain), ""]
    if second:
        die, volts, records = second
        out += ["## The first-order transfer by a second route", "",
                f"{die.name} with its LDO draw {ldo[corner_of(die.name)][die.name]}, the main ring and the pair run "
                f"at its own VREG.", "",
                second_route_lines(die, volts, inputs.gain[corner_of(die.name)], records), ""]
    out += die_tables.rule_lines(fixed_rule, "The rule refitted on the joint training dies") + [""]
    out += die_tables.line_lines(left_out, line, fixed_rule) + [""]
    columns = {HELD: judged_groups(held_groups(inputs), held_rule, accepted(held_rule)),
               "attempt 2's rule, joint": judged_groups(groups, held_rule, accepted(held_rule), failed),
               "refitted, fixed codes": judged_groups(groups, fixed_rule, accepted(fixed_rule), failed)}
    if found_runs is not None:
        target, (on_found, _, found_left_out, found_line) = found_runs
        nominal = unseen_groups(inputs, found_dies(inputs.joint["unseen"], target))
        out += die_tables.rule_lines(on_found, f"The rule on codes found at {target:g} counts at T0") + [""]
        out += die_tables.line_lines(found_left_out, found_line, on_found, FOUND_T1S) + [""]
        columns["found codes"] = judged_groups(nominal, on_found, accepted(on_found, FOUND_T1S),
                                               {c: failed[c] for c in nominal})
    out += ["## The joint dies beside attempt 2", "",
            "The 3 sigma envelope of the reading error over 20 to 80 C at each T1 that a column's rule accepts.", "",
            comparison_lines(columns, order), "", worst_lines(columns, ldo), ""]
    out += ["## VREG's causes", "",
            "Mean and 3 sigma of each die's change of reading error from VREG held, with each cause alone and with "
            "all together, through attempt 2's rule and through the rule refitted at fixed codes, each at its least "
            "accepted T1."]
    for name, rule in (("attempt 2's rule", held_rule), ("the refitted rule", fixed_rule)):
        t1 = lowest_t1(rule)
        out += ["", f"Through {name} at T1/T2 {t1}/{T2} C.", "", cause_lines(cause_judged(inputs, rule, t1), order, t1)]
    return "\n".join(out) + "\n"
