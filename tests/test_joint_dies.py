import dataclasses
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from embers import calibrate, ring_data
from embers.calibrate import CalibrationError
from embers.ring_data import Record
from embers.studies import commands, die_tables, joint_dies, vreg_draws
from embers.studies.die_tables import T0, T2, Die, Spread
from embers.studies.joint_dies import JointError
from embers.studies.vreg_draws import Draw

ROOT = Path(__file__).resolve().parents[1]
JOINT = ROOT / "design" / "joint_calibration"
TEMPS = vreg_draws.TEMPS


# SYNTHETIC DIES
def ring_die(name, base=5.0, slope=0.01):
    """A die whose auxiliary frequency rises by slope of itself a code over codes 40 to 120."""
    records = [Record("aux", name, t, code, 0.8, 0.8, 4.0, base * math.exp(slope * (code - 40)) * (1 + (t - T0) / 300),
                      5.0) for t in TEMPS for code in range(40, 121)]
    records += [Record("main", name, t, None, 0.8, 0.8, 0.5, 300.0, 40.0) for t in TEMPS]
    return Die(name, ring_data.Table(records, "main", name), ring_data.Table(records, "aux", name))


def flat_volts(value=1.8, slope_ppm=0.0):
    return {t: value * (1 + slope_ppm * 1e-6 * (t - T0)) for t in TEMPS}


def gains():
    return {c: (lambda ring, temp, code: 1.0) for c in ("tt", "ss", "ff", "sf", "fs")}


# PAIRING
def test_each_ring_draw_takes_the_vreg_of_its_own_ldo_draw():
    rings = {"seed601": ring_die("seed601"), "ss_seed621": ring_die("ss_seed621")}
    draws = {"tt_seed601": (Draw("tt", "nominal", 601, "seed601"), flat_volts(1.81)),
             "ss_seed621": (Draw("ss", "nominal", 621, "ss_seed621"), flat_volts(1.79))}
    dies, ldo, failed = joint_dies.pair_dies(rings, draws, gains())
    named = {d.name: d for d in dies}
    assert ldo == {"seed601": "tt_seed601", "ss_seed621": "ss_seed621"} and not failed
    assert named["seed601"].supply["profile"][T0] == pytest.approx(math.log(1.81 / 1.8))
    assert named["seed601"].a(0, T0, 80) == pytest.approx(rings["seed601"].a(0, T0, 80) * 1.81 / 1.8)


@pytest.mark.parametrize("draw, message", [
    (Draw("ss", "nominal", 621, "seed601"), "at ss cannot pair with seed601 at tt"),
    (Draw("tt", "nominal", 602, "seed699"), "not among the dies"),
])
def test_an_ldo_draw_at_the_wrong_corner_or_ring_is_refused(draw, message):
    rings = {"seed601": ring_die("seed601")}
    with pytest.raises(JointError, match=message):
        joint_dies.pair_dies(rings, {draw.name: (draw, flat_volts())}, gains())


def test_a_ring_draw_without_an_ldo_draw_or_with_two_is_refused():
    rings = {"seed601": ring_die("seed601"), "seed602": ring_die("seed602")}
    one = Draw("tt", "nominal", 601, "seed601")
    with pytest.raises(JointError, match="have no LDO draw, the first seed602"):
        joint_dies.pair_dies(rings, {one.name: (one, flat_volts())}, gains())
    two = Draw("tt", "nominal", 603, "seed601")
    with pytest.raises(JointError, match="both pair with seed601"):
        joint_dies.pair_dies(rings, {one.name: (one, flat_volts()), two.name: (two, flat_volts())}, gains())


@pytest.mark.parametrize("vreg, fails", [(1.8999, False), (1.9001, True)])
def test_an_ldo_draw_just_off_the_band_fails_its_die(vreg, fails):
    rings = {"seed601": ring_die("seed601")}
    volts = {**flat_volts(), 75: vreg}
    draw = Draw("tt", "nominal", 601, "seed601")
    dies, _, failed = joint_dies.pair_dies(rings, {draw.name: (draw, volts)}, gains())
    assert (len(dies), list(failed)) == ((0, ["seed601"]) if fails else (1, []))
    if fails:
        assert failed["seed601"] == "LDO draw tt_seed601 gives VREG 1.900 V at 75 C"


def test_the_committed_draws_pair_every_ring_draw_once(joint):
    assert len(joint.joint["training"]) + len(joint.failed["training"]) == 40
    for kind, names in joint.ldo.items():
        assert len(set(names.values())) == len(names)
        for ring, name in names.items():
            draw = joint.draws[name][0]
            assert draw.ring == ring and draw.corner == die_tables.corner_of(ring)


# CAUSES
def test_the_four_causes_add_up_to_the_whole_profile():
    nominal = flat_volts(1.8, 1.0)
    typical = flat_volts(1.8, -6.0)
    volts = {t: v * (1 + 3e-6 * (t - T0) ** 2 * 1e-2) * 1.004 for t, v in flat_volts(1.8, 9.0).items()}
    parts = [joint_dies.cause_profile(c, volts, typical, nominal) for c in joint_dies.CAUSES]
    whole = joint_dies.profile(volts)
    for t in TEMPS:
        assert sum(p[t] for p in parts) == pytest.approx(whole[t], abs=1e-15)
    assert parts[0][20] == parts[0][80] == pytest.approx(math.log(1.004))
    assert parts[3][80] - parts[3][20] == pytest.approx(math.log(1 - 6e-6 * 55) - math.log(1 + 6e-6 * 5)
                                                        - math.log(1 + 55e-6) + math.log(1 - 5e-6))


# CODES FOUND AT T0
def test_a_count_reaching_the_target_exactly_at_a_code_takes_that_code():
    die = ring_die("seed601")
    target = joint_dies.t0_count(die, 90)
    assert joint_dies.anchor(die, target) == 90


def test_a_count_just_short_of_the_target_takes_the_code_above():
    die = ring_die("seed601")
    target = joint_dies.t0_count(die, 90) * (1 + 1e-9)
    assert joint_dies.anchor(die, target) == 91


def test_a_target_past_the_runs_fails():
    die = ring_die("seed601")
    with pytest.raises(JointError, match="does not reach"):
        joint_dies.anchor(die, joint_dies.t0_count(die, 120) * 1.001)
    with pytest.raises(JointError, match="at its lowest code run"):
        joint_dies.anchor(die, joint_dies.t0_count(die, 40) * 0.5)


@pytest.mark.parametrize("order", [0, 1])
def test_the_target_follows_the_slowest_die_in_either_order(order):
    dies = [ring_die("seed601", base=5.0), ring_die("seed602", base=4.0)]
    top = ring_data.CODES - 1 - joint_dies.HEADROOM - joint_dies.FOUND_OFFSETS[-1]
    slowest = joint_dies.t0_count(dies[1], top)
    assert joint_dies.choose_target(dies if order == 0 else dies[::-1]) == math.floor(slowest / 100) * 100


def test_found_codes_at_the_pairs_own_count_read_as_the_fixed_codes(held):
    die, rule = held
    target = joint_dies.t0_count(die, rule.pair[0])
    found = dataclasses.replace(rule, target=target)
    assert joint_dies.anchor(die, target) == rule.pair[0]
    fixed, searched = die_tables.judge(die, rule, 70, T2), die_tables.judge(die, found, 70, T2)
    assert searched.failure is None and searched.errors == fixed.errors


@pytest.mark.parametrize("code, factor", [(-1, 1.0), (0, 1 + 1e-9)])
def test_readings_with_a_wrong_found_code_are_refused(held, code, factor):
    """The code below already reaches the target, or the pair's code falls just short of it."""
    die, rule = held
    found = dataclasses.replace(rule, target=joint_dies.t0_count(die, rule.pair[0] + code) * factor)
    data = die_tables.readings(die, found, 70, T2)
    with pytest.raises(CalibrationError, match="is not the lowest to reach"):
        calibrate.ENGINES["corrected"].calibrate(data, "period", min_t1=0.0, min_t2=0.0, rule=found)


def test_readings_without_the_code_below_are_refused(held):
    die, rule = held
    found = dataclasses.replace(rule, target=joint_dies.t0_count(die, rule.pair[0]))
    data = die_tables.readings(die, found, 70, T2)
    low = rule.pair[0]
    aux = {**data.aux, 0: {c: v for c, v in data.aux[0].items() if c != low - 1}}
    sequence = {**data.sequence, 0: [c for c in data.sequence[0] if c != low - 1]}
    data = dataclasses.replace(data, aux=aux, sequence=sequence)
    with pytest.raises(CalibrationError, match="where the rule needs"):
        calibrate.ENGINES["corrected"].calibrate(data, "period", min_t1=0.0, min_t2=0.0, rule=found)


def test_a_target_rule_reads_back(tmp_path, held):
    _, rule = held
    found = dataclasses.replace(rule, target=2300.0)
    calibrate.write_rule(tmp_path / "rule.toml", found, "test")
    back = calibrate.read_rule(tmp_path / "rule.toml")
    assert back.target == 2300.0 and back.matches(found) and not back.matches(rule)


# WORST DRAW
def _spread(worst):
    return Spread(8, 80, 0.0, 0.1, worst, "die", 80)


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_draw_is_picked_in_both_orders(order):
    spreads = {("tt", 50, 80): _spread(-0.42), ("fs", 50, 80): _spread(0.31)}
    if order:
        spreads = dict(reversed(spreads.items()))
    assert joint_dies.worst_draw(spreads) == ("tt", 50, 80)


def test_no_group_gives_no_worst_draw():
    with pytest.raises(JointError, match="no group"):
        joint_dies.worst_draw({})


# FILES
def test_found_runs_without_a_target_are_refused(tmp_path):
    path = tmp_path / "found.csv"
    ring_data.write_records(path, [Record("aux", "seed601", T0, 90, 0.8, 0.8, 4.0, 5.0, 5.0)], "embers test")
    with pytest.raises(JointError, match="names no target"):
        joint_dies.read_found(path)
    with pytest.raises(JointError, match="cannot read"):
        joint_dies.read_found(tmp_path / "absent.csv")


# SECOND ROUTE
def study_args(folder):
    return SimpleNamespace(joint=folder, matched_calibration=ROOT / "design" / "matched_calibration",
                           calibration=ROOT / "design" / "calibration", matching=ROOT / "design" / "matching")


@pytest.fixture(scope="module")
def joint():
    return commands.joint_inputs(study_args(JOINT))


def test_the_first_order_transfer_against_the_runs_at_the_dies_own_vreg(joint):
    die, volts = commands.second_route_die(joint)
    runs = {(r.ring, r.temp, r.code): r.mhz for r in ring_data.read_records(JOINT / "second_route.csv")}
    predicted = joint_dies.second_route(die, volts, joint.gain[die_tables.corner_of(die.name)])
    assert len(predicted) == len(runs) == 6
    for key, first in predicted.items():
        ring, temp, code = key
        base = die.main.mhz(temp) if ring == "main" else die.aux.mhz(temp, code)
        full = math.log(runs[key] / base)
        assert abs(full) > 1e-3
        assert first == pytest.approx(full, rel=0.1)


def test_a_die_moved_to_its_found_code_reads_there(held):
    _, rule = held
    die, code = ring_die("seed601"), rule.pair[0] - 2
    found = dataclasses.replace(rule, target=joint_dies.t0_count(die, code))
    data = die_tables.readings(joint_dies.shifted(die, code), found, 70, T2)
    low, high = rule.codes(code)[0]
    assert sorted(data.aux[1]) == [low, high] == [code, code + 20]
    assert set(data.aux[0]) == {low, high, low - 1, *rule.codes(code)[1]}
    assert data.aux[0][low][0] == pytest.approx(joint_dies.t0_count(die, code))
    calibrate.found_code({c: v[0] for c, v in data.aux[0].items()}, found.target, low)


@pytest.mark.parametrize("top, codes", [(104, [88, 96, 104]), (123, [88, 96, 104, 112, 120, 127])])
def test_the_corner_grid_spans_the_codes_up_to_the_dacs_top(top, codes):
    found = joint_dies.grid_points("ss", [90, top], [T0], (0.8, 0.8))
    assert [p.code for p in found] == codes and all(p.temp == T0 for p in found)


@pytest.mark.parametrize("text, message", [(None, "cannot read"), ("# Generated by test. Do not edit.\nnot,a,draw\n",
                                                                     "is not a file of LDO draws")])
def test_the_pairing_refuses_a_missing_or_garbled_draws_file(tmp_path, text, message):
    if text is not None:
        (tmp_path / "vreg_draws.csv").write_text(text)
    with pytest.raises(vreg_draws.VregError, match=message):
        commands.joint_inputs(study_args(tmp_path), found_runs=False)
