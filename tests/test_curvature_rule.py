import dataclasses
import math
import statistics
from pathlib import Path

import pytest
from scipy.optimize import brentq

from embers import aux_search, auxiliary, calibrate, ring_data, ring_model, ring_search, sizing
from embers.__main__ import main
from embers.calibrate import KELVIN, CalibrationError
from embers.ring_data import Record
from embers.studies import curvature_rule, die_tables

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "matched_calibration"
PAIR = (96, 116)
SCALE = 0.2
FAR = 0.9


# SYNTHETIC DIES
# The pair's log ratio follows T ln R = c (1 + e x + g x^2) exactly, e follows the far feature, and
# the main ring's period is linear in T, so the corrected ratio reads true where the rule is exact.
def synthetic_die(name, slope, bend, far=FAR, temps=die_tables.CALIBRATION_TEMPS, main_temps=ring_data.TEMPS):
    records = []
    c = (die_tables.T0 + KELVIN) * SCALE
    for t in sorted(set(temps) | {die_tables.T0}):
        kelvin, x = t + KELVIN, t - die_tables.T0
        low = 10.0 * kelvin / 298.15
        records.append(Record("aux", name, t, PAIR[0], 0.8, 0.8, 4.0, low, 5.0))
        records.append(Record("aux", name, t, PAIR[1], 0.8, 0.8, 4.0,
                              low * math.exp(c * (1 + slope * x + bend * x * x) / kelvin), 5.0))
    below = {"far": far, "below": 0.3, "between": -0.1}
    for feature, value in below.items():
        code = PAIR[0] + calibrate.FEATURE_OFFSETS[feature]
        base = records[1].mhz if feature == "between" else records[0].mhz
        records.append(Record("aux", name, die_tables.T0, code, 0.8, 0.8, 4.0, base * math.exp(-value), 5.0))
    for t in sorted(set(main_temps) | set(temps)):
        period_us = 3e-3 * (1 + 1.5e-3 * (t - die_tables.T0))
        records.append(Record("main", name, t, None, 0.8, 0.8, 0.5, 1 / period_us, 40.0))
    return die_tables.Die(name, ring_data.Table(records, "main", name), ring_data.Table(records, "aux", name))


def slope_of(far, offset=0.0):
    return -4e-4 + 2e-4 * far + offset


BEND = 1.0e-6
NAMES = ["seed201", "seed202", "ss_seed211", "ss_seed212", "ff_seed221", "ff_seed222", "sf_seed231", "sf_seed232",
         "fs_seed241", "fs_seed242"]


def synthetic_set(offsets=None, bend_slope=0.0):
    dies = []
    for k, name in enumerate(NAMES):
        far = FAR + 0.02 * k - 0.003 * k * k
        offset = (offsets or {}).get(die_tables.corner_of(name), 0.0)
        dies.append(synthetic_die(name, slope_of(far, offset), BEND + bend_slope * far, far))
    return dies


# DRIFT MODEL
def test_the_second_order_model_recovers_known_e_and_g():
    dies = synthetic_set()
    rule = die_tables.fit(dies, PAIR, ("far",), "constant")
    assert rule.intercept == pytest.approx(-4e-4, rel=1e-8) and rule.weights == pytest.approx((2e-4,), rel=1e-8)
    assert rule.bend_intercept == pytest.approx(BEND, rel=1e-8) and rule.bend_weights == ()
    assert rule.feature_codes == (PAIR[0] - 40,)


def test_a_bend_on_the_features_is_recovered_too():
    dies = synthetic_set(bend_slope=3e-7)
    rule = die_tables.fit(dies, PAIR, ("far",), "features")
    assert rule.bend_intercept == pytest.approx(BEND, rel=1e-7)
    assert rule.bend_weights == pytest.approx((3e-7,), rel=1e-7)


@pytest.mark.parametrize("t1", die_tables.T1S)
def test_an_exact_rule_reads_true(t1):
    dies = synthetic_set()
    rule = die_tables.fit(dies, PAIR, ("far",), "constant")
    judged = die_tables.judge(dies[3], rule, t1, die_tables.T2)
    assert judged.failure is None and abs(judged.t_a1_error) < 1e-7
    assert max(abs(e) for e in judged.errors.values()) < 1e-6


def test_without_the_bend_the_rule_misses_by_its_square():
    die = synthetic_die("seed201", slope_of(FAR), BEND)
    rule = dataclasses.replace(die_tables.fit(synthetic_set(), PAIR, ("far",), "constant"), bend_intercept=0.0)
    assert abs(die_tables.t_a1_error(die, rule, 45)) > 0.05


def test_corrected_joins_the_linear_solution_as_g_vanishes():
    t0, t_raw, drift = 298.15, 340.0, -3e-4
    linear = calibrate.corrected(t_raw, t0, drift)
    assert calibrate.corrected(t_raw, t0, drift, 1e-15) == pytest.approx(linear, rel=1e-9)


def test_corrected_solves_the_quadratic_by_a_second_route():
    """T ln R1 = T0 ln R0 (1 + e x + g x^2) with T_raw = T0 ln R0 / ln R1 is T / T_raw = 1 + e x + g x^2."""
    t0, drift, bend, true = 298.15, -3e-4, 1.2e-6, 333.15
    t_raw = true / (1 + drift * (true - t0) + bend * (true - t0) ** 2)
    assert calibrate.corrected(t_raw, t0, drift, bend) == pytest.approx(true, rel=1e-12)
    root = brentq(lambda t: t / t_raw - 1 - drift * (t - t0) - bend * (t - t0) ** 2, t0, 400, xtol=1e-12)
    assert root == pytest.approx(true, rel=1e-12)


def test_a_bend_with_no_root_fails():
    with pytest.raises(CalibrationError, match="no temperature"):
        calibrate.corrected(400.0, 298.15, 0.0, 1.0)


# RANGE CHECK
def _fitted():
    dies = synthetic_set()
    return die_tables.fit(dies, PAIR, ("far",), "constant")


@pytest.mark.parametrize("inside", [True, False])
def test_a_die_just_outside_the_range_check_is_refused(inside):
    rule = _fitted()
    span = rule.high[0] - rule.low[0]
    far = rule.high[0] + span * rule.margin * (0.99 if inside else 1.01)
    judged = die_tables.judge(synthetic_die("seed203", slope_of(far), BEND, far), rule, 60, die_tables.T2)
    if inside:
        assert judged.failure is None
    else:
        assert "outside" in judged.failure and judged.errors is None


# LEAVING A CORNER OUT
def test_the_left_out_corner_reads_its_known_error():
    """fs carries a slope 2e-5 per K that its feature does not explain. A rule on the other four corners
    is exact for them, so fs's error is the root of the drift model with that slope removed."""
    offset = 2e-5
    dies = synthetic_set({"fs": offset})
    errors = die_tables.leave_one_corner_out(dies, PAIR, ("far",), "constant", t1s=(45,))
    t0 = die_tables.T0 + KELVIN
    for die, found in zip([d for d in dies if die_tables.corner_of(d.name) == "fs"], errors["fs"][45]):
        far = die_tables.die_features(die, PAIR)["far"]
        ratio = {t: math.log(die.a(0, t, PAIR[1]) / die.a(0, t, PAIR[0])) for t in (die_tables.T0, 45)}

        def gap(t):
            x = t - t0
            return t * ratio[45] - t0 * ratio[die_tables.T0] * (1 + slope_of(far) * x + BEND * x * x)
        expected = brentq(gap, t0, t0 + 60) - (45 + KELVIN)
        assert found == pytest.approx(expected * (80 - 25) / (45 - 25), rel=1e-6)
        assert abs(found) > 0.1
    for corner in ("tt", "ss", "ff"):
        assert max(abs(e) for e in errors[corner][45]) > 1e-4


def test_leaving_a_corner_out_needs_two_corners():
    dies = [d for d in synthetic_set() if die_tables.corner_of(d.name) == "tt"]
    with pytest.raises(die_tables.DieError, match="two corners"):
        die_tables.leave_one_corner_out(dies, PAIR, ("far",))


def test_a_fit_needs_more_dies_than_features():
    with pytest.raises(die_tables.DieError, match="cannot fit"):
        die_tables.fit(synthetic_set()[:2], PAIR, ("far", "pair"))


# SEPARATIONS
@pytest.mark.parametrize("line, expected", [
    ({40: (0.6, "fs", 0, 0), 45: (0.49, "fs", 0, 0), 50: (0.3, "tt", 0, 0)}, (20.0, True)),
    ({40: (0.3, "fs", 0, 0), 45: (0.49, "fs", 0, 0), 50: (0.6, "tt", 0, 0)}, (15.0, True)),
    ({40: (0.9, "fs", 0, 0), 45: (0.51, "fs", 0, 0), 50: (0.7, "tt", 0, 0)}, (20.0, False)),
])
def test_the_least_t1_whose_line_fits(line, expected):
    min_t1, min_t2, fits = die_tables.separations(line)
    assert (min_t1, fits) == expected and min_t2 == 10.0


def _separated(first, second):
    """A synthetic die read exactly, calibrated with T_A1 and T_M2 at these distances past the committed
    rule's separations."""
    committed = calibrate.read_rule(ROOT / "design" / "matched_calibration" / "rule.toml")
    rule = dataclasses.replace(_fitted(), min_t1=committed.min_t1, min_t2=committed.min_t2)
    t1 = die_tables.T0 + committed.min_t1 + first
    t2 = t1 + committed.min_t2 + second
    die = synthetic_die("seed201", slope_of(FAR), BEND, temps=(die_tables.T0, t1, t2), main_temps=(20, 80))
    return t1, calibrate.ENGINES["corrected"].calibrate(die_tables.readings(die, rule, t1, t2), "period", rule=rule)


@pytest.mark.parametrize("first, second", [(0.01, 10.0), (0.01, 0.01)])
def test_a_calibration_just_inside_the_separations_is_accepted(first, second):
    t1, result = _separated(first, second)
    assert result.t_a1 - KELVIN == pytest.approx(t1, abs=1e-6)


@pytest.mark.parametrize("first, second, message", [(-0.01, 10.0, "T1 lies"), (0.01, -0.01, "T2 lies")])
def test_a_calibration_just_past_a_separation_is_refused(first, second, message):
    with pytest.raises(CalibrationError, match=message):
        _separated(first, second)


# STATISTICS
def _judged(name, errors):
    return die_tables.Judged(name, 50, 80, errors, 0.0)


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_draw_is_picked_in_both_orders(order):
    found = [_judged("a", {20: 0.1, 80: -0.4}), _judged("b", {20: 0.7, 80: 0.2})]
    stats = die_tables.spread(found if order == 0 else found[::-1])
    assert (stats.worst, stats.worst_die, stats.worst_temp) == (0.7, "b", 20)


@pytest.mark.parametrize("order", [0, 1])
def test_the_envelope_temperature_is_picked_in_both_orders(order):
    found = [_judged("a", {20: 0.1, 80: -0.4}), _judged("b", {20: 0.2, 80: 0.3}), _judged("c", {20: 0.15, 80: 0.0})]
    stats = die_tables.spread(found if order == 0 else found[::-1])
    values = [-0.4, 0.3, 0.0]
    assert stats.temp == 80 and stats.sigma == pytest.approx(statistics.stdev(values))


def test_a_spread_needs_two_calibrated_dies():
    with pytest.raises(die_tables.DieError, match="no spread"):
        die_tables.spread([_judged("a", {20: 0.1}), die_tables.Judged("b", 50, 80, None, math.nan, "fails")])


def test_the_pooled_spread_by_hand():
    found = curvature_rule.spread_within({"tt": [1.0, 3.0], "fs": [2.0, 2.0, 5.0]})
    assert found == pytest.approx(math.sqrt((2.0 + 6.0) / 3))


# FILES
@pytest.mark.parametrize("case, message", [("absent.csv", "cannot read"), ("garbled.csv", "garbled"),
                                           ("no_header.csv", "not a calibration data file")])
def test_a_bad_draws_file_fails(case, message):
    with pytest.raises(ring_data.DataError, match=message):
        curvature_rule.read_draws(CASES / case)


def test_a_draws_file_missing_a_die_fails():
    with pytest.raises(curvature_rule.DrawError, match="lacks 1 dies, the first seed202"):
        curvature_rule.read_draws(CASES / "one_die.csv", ["seed201", "seed202"])


def test_a_rule_with_its_bend_and_separations_reads_back(tmp_path):
    rule = dataclasses.replace(_fitted(), min_t1=25.0, min_t2=10.0)
    calibrate.write_rule(tmp_path / "rule.toml", rule, "a test")
    assert calibrate.read_rule(tmp_path / "rule.toml") == rule


# SECOND SIMULATION
def test_a_session_over_temperatures_gives_each_run_of_its_own(tmp_path):
    """The draws set the temperature between transients. A mismatch draw of the main ring at two
    temperatures in one session matches one session a temperature to the last digit."""
    sizes = sizing.read(ROOT / "design" / "sizing.toml")
    netlist = auxiliary.netlist(sizes, tmp_path / "netlist", ring_data.CELLS["main"])
    nominal = {r.temp: r.mhz for r in ring_model.read_runs(ROOT / "design" / "main_ring" / "chosen_schematic.csv")
               if r.ring == ring_search.chosen_ring(sizes) and r.variant == "tt" and r.vreg == ring_model.VREG}
    points = [ring_data.Point("main", "seed201", t, None, *sizing.aux_biases(sizes)) for t in (25, 80)]
    periods = {p: 1e-6 / nominal[p.temp] for p in points}
    found = {}
    for together in (True, False):
        found[together] = ring_data.run_points("main", {"seed201": netlist}, points, periods,
                                               tmp_path / str(together), 1, precise=False,
                                               steps=ring_data.ESTIMATE_STEPS, by_variant=together)
    for point in points:
        assert found[True][point][0] == pytest.approx(found[False][point][0], rel=1e-12)
    assert found[True][points[0]][0] != pytest.approx(found[True][points[1]][0], rel=1e-3)


# COMMITTED DATA
DATA = ROOT / "design" / "matched_calibration"


@pytest.fixture(scope="module")
def data():
    return curvature_rule.load(DATA, ROOT / "design" / "calibration", ROOT / "design" / "matching")


@pytest.fixture(scope="module")
def rule():
    return calibrate.read_rule(DATA / "rule.toml")


@pytest.fixture(scope="module")
def chosen(data, rule):
    return die_tables.fit_rule(curvature_rule.training_dies(data), rule.pair)


@pytest.fixture(scope="module")
def lowest(rule):
    return die_tables.lowest_t1(rule)


@pytest.fixture(scope="module")
def unseen(data, chosen, lowest):
    return {d.name: d for d in curvature_rule.unseen_dies(data, die_tables.worst_corner(chosen[3], lowest))}


def test_the_committed_rule_is_the_training_draws(chosen, rule):
    assert chosen[0].matches(rule)
    assert len(rule.names) <= die_tables.MOST_FEATURES and rule.min_t1 is not None and rule.min_t2 is not None


def test_the_rule_reproduces_its_committed_predictions(data, rule):
    committed = calibrate.tomllib.loads((DATA / "rule.toml").read_text())["predictions"]
    for die in curvature_rule.training_dies(data):
        slope, _ = rule.terms(die_tables.die_features(die, rule.pair))
        assert slope == pytest.approx(committed[die.name], rel=calibrate.REFIT_TOLERANCE)


def test_no_seed_is_used_twice():
    seeds = [s for group in (curvature_rule.TRAINING_SEEDS, curvature_rule.UNSEEN_SEEDS) for c in group for s in group[c]]
    assert len(seeds) == len(set(seeds))
    assert not set(seeds) & set(range(1, 13)) and not set(seeds) & set(aux_search.CHOOSING_SEEDS)


def test_twenty_unseen_draws_at_tt_and_the_worst_corner_and_eight_elsewhere(unseen, chosen, lowest):
    worst = die_tables.worst_corner(chosen[3], lowest)
    counts = {c: len(group) for c, group in die_tables.by_corner(unseen.values()).items()}
    assert counts["tt"] >= 20 and counts[worst] >= 20 and min(counts.values()) >= 8



# UNSEEN DRAWS
# The worst unseen draw at the least T1 and its error at 80 C, from embers matched-calibration-study.
WORST_UNSEEN = ("fs_seed390", -0.5801820312883592)


def test_a_reading_at_80_c_of_the_worst_unseen_draw_by_hand(unseen, rule, lowest):
    """T / T_raw = 1 + e x + g x^2 with x = T - T0 is g x^2 + (e - 1 / T_raw) x + 1 - T0 / T_raw = 0, whose
    root nearer T0 is T_A1. The reading follows the period's line through (T0, P0) and (T_A1, P1)."""
    die = unseen[WORST_UNSEEN[0]]
    low, high = rule.pair
    a = {(t, c): die.a(0, t, c) for t in (die_tables.T0, lowest) for c in rule.pair}
    between = math.log(a[(die_tables.T0, high)] / die.a(0, die_tables.T0, low + 8))
    far = math.log(a[(die_tables.T0, low)] / die.a(0, die_tables.T0, low - 40))
    assert rule.names == ("between", "far")
    e = rule.intercept + rule.weights[0] * between + rule.weights[1] * far
    g = rule.bend_intercept
    t0 = die_tables.T0 + KELVIN
    raw = t0 * math.log(a[(die_tables.T0, high)] / a[(die_tables.T0, low)]) / math.log(a[(lowest, high)] / a[(lowest, low)])
    b, c = e - 1 / raw, 1 - t0 / raw
    t_a1 = t0 + (-b - math.sqrt(b * b - 4 * g * c)) / (2 * g)
    period = {t: 1 / die.m(t) for t in (die_tables.T0, lowest, 80)}
    by_hand = t0 + (period[80] - period[die_tables.T0]) / (period[lowest] - period[die_tables.T0]) * (t_a1 - t0) - KELVIN

    result = calibrate.ENGINES["corrected"].calibrate(die_tables.readings(die, rule, lowest, die_tables.T2), "period", rule=rule)
    assert result.temperature(die.m(80)) == pytest.approx(by_hand, abs=1e-9)
    assert by_hand - 80 == pytest.approx(WORST_UNSEEN[1], rel=calibrate.REFIT_TOLERANCE)


def test_the_worst_unseen_draw_is_the_studys(unseen, rule, lowest):
    judged = [die_tables.judge(d, rule, lowest, die_tables.T2) for d in unseen.values()]
    worst = die_tables.spread([j for j in judged if j.die.startswith("fs")])
    assert (worst.worst_die, worst.worst_temp) == (WORST_UNSEEN[0], 80)
    assert worst.worst == pytest.approx(WORST_UNSEEN[1], rel=calibrate.REFIT_TOLERANCE)


def test_three_sigma_at_the_worst_corner_by_a_second_route(unseen, rule, lowest, chosen):
    """The study's mean plus and minus 3 sigma, worked again with the textbook sums from the draws' errors."""
    corner = die_tables.worst_corner(chosen[3], lowest)
    judged = [die_tables.judge(d, rule, lowest, die_tables.T2) for n, d in unseen.items() if die_tables.corner_of(n) == corner]
    stats = die_tables.spread(judged)
    values = [j.errors[stats.temp] for j in judged]
    mean = math.fsum(values) / len(values)
    sigma = math.sqrt(math.fsum((v - mean) ** 2 for v in values) / (len(values) - 1))
    assert (stats.low, stats.high) == pytest.approx((mean - 3 * sigma, mean + 3 * sigma), rel=1e-12)
    assert len(values) >= 20 and stats.sigma == pytest.approx(statistics.stdev(values), rel=1e-12)


MISSES = {"fs_seed390"}


@pytest.mark.parametrize("name", [
    pytest.param(n, marks=pytest.mark.xfail(strict=True, reason="T_A1's error carried to 80 C passes 0.5 C"))
    if n in MISSES else n for n in curvature_rule.unseen_variants("fs")])
def test_unseen_draw_within_the_ptat_allocation(unseen, rule, lowest, name):
    assert abs(die_tables.judge(unseen[name], rule, lowest, die_tables.T2).ptat) <= die_tables.LINE


def test_the_extracted_rings_step_has_converged(data):
    runs = {(r.ring, r.temp, r.code): r.mhz for r in data.extracted if r.variant == "extracted"}
    halved = ring_data.read_records(DATA / "extracted_halved.csv")
    assert len(halved) == 3
    for r in halved:
        assert r.mhz / runs[(r.ring, r.temp, r.code)] - 1 == pytest.approx(0.0, abs=3e-6)


def test_the_calibrate_command_takes_the_rules_separations(tmp_path, capsys, unseen, rule, lowest):
    die = unseen["seed301"]
    for t1, refused in ((lowest, False), (60, True)):
        path = tmp_path / f"die{t1}.csv"
        path.write_text(calibrate.readings_text(die_tables.readings(die, rule, t1, die_tables.T2)))
        status = main(["calibrate", str(path), "--engine", "corrected", "--rule", str(DATA / "rule.toml")])
        captured = capsys.readouterr()
        assert status == (1 if refused else 0)
        assert ("closer than 44.5 K" in captured.err) == refused


# BOUNDS
@pytest.fixture(scope="module")
def nominal(data):
    return {d.name: d for d in curvature_rule.nominal_dies(data.nominal)}


def test_vreg_step_after_calibration_by_hand(data, rule, nominal, lowest):
    """Reading = T0 + (P - P0) / (P1 - P0) (T_A1 - T0) on the period P, so a main count scaled by
    exp(g d) moves it by -(P / (P1 - P0)) (T_A1 - T0) g d."""
    die, gain = nominal["tt"], curvature_rule.supply_gain(data, "tt")
    figures = curvature_rule.vreg_figures(die, rule, lowest, gain)
    result = calibrate.ENGINES["corrected"].calibrate(die_tables.readings(die, rule, lowest, die_tables.T2), "period", rule=rule)
    period = {t: 1 / die.m(t) for t in (die_tables.T0, lowest, die_tables.T2)}
    by_hand = -period[die_tables.T2] / (period[lowest] - period[die_tables.T0]) * (result.t_a1 - result.t0) * gain("main", die_tables.T2, None)
    assert figures["vreg step"] * 1e6 == pytest.approx(by_hand, rel=1e-3)


def test_bias_bounds_by_the_chain_rule_match_a_shifted_die(data, rule, nominal):
    """At T1 60 C both steps have a full grid of codes, so the die itself can be shifted along the line."""
    die = nominal["fs"]
    figures = curvature_rule.bounds(die, rule, 60, curvature_rule.supply_gain(data, "fs"))
    for step in (0, 1):
        moved = []
        for sign in (1, -1):
            die.shift = {step: sign * 0.2}
            try:
                moved.append(curvature_rule.reading_at(die, rule, 60))
            finally:
                die.shift = None
        direct = (moved[0] - moved[1]) / (0.4 * ring_data.CODE_STEP * 1e3)
        assert figures["bias"][step] == pytest.approx(direct, rel=0.02)
        assert abs(direct) > 0.3


def test_the_vreg_band_against_every_count_moved_at_once(data, rule, nominal, lowest):
    """Each count moved by its own supply gain times a small step, with the sign that adds up."""
    die, gain = nominal["ff"], curvature_rule.supply_gain(data, "ff")
    data_ = die_tables.readings(die, rule, lowest, die_tables.T2)
    _, sens = curvature_rule.count_sensitivities(die, rule, lowest)
    figures = curvature_rule.bounds(die, rule, lowest, gain)
    temps = curvature_rule.step_temps(lowest)
    step = 1e-7

    def factor(name):
        s, code = curvature_rule.count_of(name)
        g = gain("main" if code is None else "aux", temps[s], code)
        return math.exp(math.copysign(g * step, sens[name] * g))

    scale = []
    for s in range(3):
        scale += [factor(f"A{s}@{rule.pair[0]}")] * 2 + [factor(f"A{s}@{rule.pair[1]}")] * 2
    scale += [factor(f"A0@{c}") for c in rule.feature_codes] + [factor(f"M{s}") for s in range(3)]
    engine = calibrate.ENGINES["corrected"]
    base = engine.calibrate(data_, "period", min_t1=0.0, min_t2=0.0, rule=rule).temperature(die.m(die_tables.T2))
    moved = engine.calibrate(die_tables.readings(die, rule, lowest, die_tables.T2, scale), "period", min_t1=0.0, min_t2=0.0,
                             rule=rule).temperature(die.m(die_tables.T2))
    assert (moved - base) / step == pytest.approx(figures["vreg band"], rel=0.01)


def test_the_counter_holds_the_largest_count_with_a_bit_to_spare():
    assert curvature_rule.counter_bits(1e-3, 1.0) == 11
    assert curvature_rule.counter_bits(1e-3, 1.025) == 12


# SLIP
def test_the_slip_is_named_as_drawn(data):
    assert list(data.slipped) == ["nmos_0.42x2_nf1"]
    assert curvature_rule.slip_title("nmos_0.42x2_nf1") == "NMOS starver 0.42 by 2 um in one finger"


@pytest.mark.parametrize("t1", die_tables.T1S)
def test_the_slip_is_refused_and_would_read_more_than_2_c_wrong(data, rule, t1):
    die = curvature_rule.slipped_die(data, "nmos_0.42x2_nf1")
    guarded = die_tables.judge(die, rule, t1, die_tables.T2)
    free = die_tables.judge(die, dataclasses.replace(rule, margin=math.inf), t1, die_tables.T2)
    assert guarded.errors is None and "outside" in guarded.failure
    assert abs(die_tables.worst(free.errors)[0]) > 2.0
