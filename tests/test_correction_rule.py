import dataclasses
import math
import tomllib
from pathlib import Path

import pytest

from embers import calibrate, ring_data, sizing
from embers.__main__ import main
from embers.calibrate import KELVIN, CalibrationError, Rule
from embers.studies import correction_rule, die_tables
from test_engine_errors import ideal_die

ROOT = Path(__file__).resolve().parents[1]
DATA = ROOT / "design" / "calibration"
CASES = ROOT / "tests" / "cases" / "rule"
PAIR = (63, 83)


@pytest.fixture(scope="module")
def records():
    return ring_data.read_records(DATA / "rings.csv")


@pytest.fixture(scope="module")
def rule():
    return calibrate.read_rule(DATA / "rule.toml")


@pytest.fixture(scope="module")
def unseen():
    return {die.name: die for die in correction_rule.unseen_dies(ring_data.read_records(DATA / "unseen.csv"))}


# THE RULE BY HAND
def test_corrected_ratio_by_hand():
    """With T ln R = c (1 + e (T - T0)), the ratio reads T1 / (1 + e (T1 - T0)), and the correction undoes it."""
    t0, t1, drift = 298.15, 333.15, -4.7e-4
    raw = t1 / (1 + drift * (t1 - t0))
    assert raw == pytest.approx(338.7, abs=0.1)
    assert calibrate.corrected(raw, t0, drift) == pytest.approx(t1, rel=1e-12)
    assert calibrate.corrected(raw, t0, 0.0) == raw


def _rule(low=0.3, high=0.4):
    return Rule(PAIR, (47, 71), ("pair",), -0.001, (0.002,), (low,), (high,))


@pytest.mark.parametrize("value", [0.3 - 0.0099, 0.4 + 0.0099])
def test_rule_holds_just_inside_its_margin(value):
    assert _rule().drift({"pair": value}) == pytest.approx(-0.001 + 0.002 * value)


@pytest.mark.parametrize("value", [0.3 - 0.0101, 0.4 + 0.0101])
def test_rule_fails_just_outside_its_margin(value):
    with pytest.raises(CalibrationError, match="outside"):
        _rule().drift({"pair": value})


def test_rule_needs_its_features():
    with pytest.raises(CalibrationError, match="needs feature"):
        _rule().drift({"below": 0.3})


def test_fit_needs_more_dies_than_parameters():
    rows = [({"pair": 0.3, "below": 0.2}, 1e-4), ({"pair": 0.35, "below": 0.25}, 2e-4)]
    with pytest.raises(correction_rule.RuleError, match="cannot fit"):
        correction_rule.fit(rows, ("pair", "below"), PAIR)


def test_fit_recovers_a_linear_drift():
    rows = [({"pair": p, "below": b}, 1e-3 - 2e-3 * p + 5e-4 * b) for p, b in
            ((0.30, 0.20), (0.35, 0.26), (0.38, 0.21), (0.32, 0.29), (0.40, 0.24))]
    rule = correction_rule.fit(rows, ("pair", "below"), PAIR)
    assert rule.intercept == pytest.approx(1e-3) and rule.weights == pytest.approx((-2e-3, 5e-4))
    assert (rule.low, rule.high) == ((0.30, 0.20), (0.40, 0.29))


@pytest.mark.parametrize("case, message", [
    ("absent.toml", "cannot read"), ("garbled.toml", "not a correction rule"),
    ("no_weights.toml", "not a correction rule"), ("text_intercept.toml", "not a correction rule"),
])
def test_bad_rule_files_fail(case, message):
    with pytest.raises(CalibrationError, match=message):
        calibrate.read_rule(CASES / case)


# SEARCH
def test_an_ideal_die_reads_true_at_every_pair_and_current():
    die = ideal_die()
    found = die_tables.pair_search([die])
    assert found and all(abs(errors["tt"]) < 1e-6 for errors in found.values())
    assert correction_rule.constant_current(die, 13.5, 1.5) == pytest.approx(0.0, abs=1e-4)
    assert correction_rule.constant_current(die, 1.0, 2) is None


@pytest.mark.parametrize("first, second", [(0.5, -0.8), (-0.8, 0.5)])
def test_searched_pair_in_both_orders(monkeypatch, first, second):
    monkeypatch.setattr(die_tables, "pair_search", lambda dies: {8: {"tt": first, "ss": 0.1},
                                                                 16: {"tt": second, "ss": -0.2}})
    assert die_tables.searched_pair([]) == ((8, 28) if abs(first) < abs(second) else (16, 36))


def test_no_searchable_pair_fails(monkeypatch):
    monkeypatch.setattr(die_tables, "pair_search", lambda dies: {})
    with pytest.raises(die_tables.DieError, match="no pair"):
        die_tables.searched_pair([])


@pytest.mark.parametrize("worst, name", [((0.4, 0.9), "design pair"), ((0.9, 0.4), "searched pair")])
def test_choose_the_attempt_of_least_leave_one_out_error(monkeypatch, worst, name):
    fitted = dict(zip(("design pair", "searched pair"), worst))
    monkeypatch.setattr(correction_rule, "fit_rule", lambda train, pair: (pair, fitted[train], {}))
    assert correction_rule.choose({n: (n, n, None) for n in fitted})[0] == name


def test_dies_missing_from_a_data_set_fail(records):
    with pytest.raises(die_tables.DieError, match="lack ss_seed9"):
        die_tables.dies_of(["tt", "ss_seed9"], records, records, "calibration data")


# THE ENGINE
def test_engine_needs_a_rule(records):
    die = correction_rule.training_dies(records)[0]
    with pytest.raises(CalibrationError, match="needs a correction rule"):
        calibrate.ENGINES["corrected"].calibrate(correction_rule.readings(die, PAIR), "period")


def test_engine_needs_the_rules_feature_codes(records):
    die = correction_rule.training_dies(records)[0]
    data = correction_rule.readings(die, PAIR)
    calibrate.ENGINES["corrected"].calibrate(data, "period", rule=_rule())
    del data.aux[0][71]
    with pytest.raises(CalibrationError, match="besides the pair"):
        calibrate.ENGINES["corrected"].calibrate(data, "period", rule=_rule())


def test_engine_needs_the_rules_pair(records, rule):
    die = correction_rule.training_dies(records)[0]
    with pytest.raises(CalibrationError, match="is not the rule's"):
        calibrate.ENGINES["corrected"].calibrate(correction_rule.readings(die, PAIR), "period", rule=rule)


# THE COMMITTED RULE
@pytest.fixture(scope="module")
def attempts():
    return correction_rule.attempts(DATA)


def test_the_committed_rule_is_the_searched_pairs(attempts, rule):
    chosen, fitted = correction_rule.choose(attempts)
    assert chosen == "searched pair" and fitted[chosen][0].matches(rule)
    assert rule.pair == (104, 124) and rule.names == ("main",)


@pytest.mark.parametrize("field", ["intercept", "weights", "low", "high"])
def test_rule_comparison_takes_a_last_bit_move_and_refuses_a_real_one(rule, field):
    def moved(by):
        value = getattr(rule, field)
        value = value * (1 + by) if field == "intercept" else (value[0] * (1 + by), *value[1:])
        return dataclasses.replace(rule, **{field: value})

    for first, second in ((rule, moved(1e-12)), (moved(1e-12), rule)):
        assert first.matches(second)
    for first, second in ((rule, moved(1e-6)), (moved(1e-6), rule)):
        assert not first.matches(second)


def test_study_takes_the_committed_rule_within_the_refit_tolerance(rule):
    moved = dataclasses.replace(rule, intercept=rule.intercept * (1 + 1e-12))
    assert "## Starver slips through the chosen rule, tt" in correction_rule.report(DATA, moved)
    with pytest.raises(correction_rule.RuleError, match="run embers fit-rule"):
        correction_rule.report(DATA, dataclasses.replace(rule, intercept=rule.intercept * (1 + 1e-6)))


@pytest.mark.parametrize("change", [{"pair": (104, 128)}, {"feature_codes": (88, 116)}, {"names": ("pair",)},
                                    {"margin": 0.2}, {"weights": (-0.003, 0.001)}])
def test_rule_comparison_refuses_another_pair_feature_or_margin(rule, change):
    assert not rule.matches(dataclasses.replace(rule, **change))


def test_rule_reproduces_its_committed_training_predictions(attempts, rule):
    committed = tomllib.loads((DATA / "rule.toml").read_text())["predictions"]
    pair, train, _ = attempts["searched pair"]
    assert sorted(committed) == sorted(correction_rule.TRAINING)
    for die in train:
        assert rule.drift(correction_rule.die_features(die, pair)) == pytest.approx(committed[die.name],
                                                                                    rel=calibrate.REFIT_TOLERANCE)


def test_a_reading_at_80_c_by_hand_from_the_counts(attempts, rule):
    die = {d.name: d for d in attempts["searched pair"][2]}["fs_seed11"]
    low, high = rule.pair
    a = {(t, c): die.a(0, t, c) for t in (25, 60) for c in rule.pair}
    drift = rule.intercept + rule.weights[0] * math.log(die.m(25) / a[(25, low)])
    t0 = 25 + KELVIN
    raw = t0 * math.log(a[(25, high)] / a[(25, low)]) / math.log(a[(60, high)] / a[(60, low)])
    t_a1 = raw * (1 - drift * t0) / (1 - drift * raw)
    period = {t: 1 / die.m(t) for t in (25, 60, 80)}
    by_hand = t0 + (period[80] - period[25]) / (period[60] - period[25]) * (t_a1 - t0) - KELVIN

    result = calibrate.ENGINES["corrected"].calibrate(correction_rule.readings(die, rule.pair), "period", rule=rule)
    assert result.temperature(die.m(80)) == pytest.approx(by_hand, abs=1e-9)
    assert by_hand - 80 == pytest.approx(WORST_UNSEEN[1], abs=1e-3)


# UNSEEN DIES
# The worst unseen die and its error in C, from embers correction-study on the committed data.
WORST_UNSEEN = ("fs_seed11", -1.2307905202249003)


def test_the_worst_unseen_die_holds_its_committed_error(attempts, rule):
    case, failed = die_tables.worst_case([correction_rule.judge(d, rule) for d in attempts["searched pair"][2]])
    assert failed == 0 and case.die == WORST_UNSEEN[0]
    assert case.worst == pytest.approx(WORST_UNSEEN[1], rel=calibrate.REFIT_TOLERANCE)


@pytest.mark.parametrize("errors, worst", [((0.4, -1.2), "b"), ((-1.2, 0.4), "a")])
def test_the_worst_unseen_pick_in_both_orders(errors, worst):
    found = [die_tables.Outcome(name, "corrected", "period", "60/80", 0.0, e, 80, None)
             for name, e in zip("ab", errors)]
    assert die_tables.worst_case(found)[0].die == worst


MISSES = {"tt_seed12", "ss_seed11", "sf_seed11", "fs_seed11", "fs_seed12"}


@pytest.mark.parametrize("name", [
    pytest.param(n, marks=pytest.mark.xfail(strict=True, reason="the rule leaves more than the PTAT line's 0.5 C"))
    if n in MISSES else n for n in ring_data.unseen_variants()])
def test_unseen_die_within_the_ptat_allocation(attempts, rule, name):
    die = {d.name: d for d in attempts["searched pair"][2]}[name]
    outcome = correction_rule.judge(die, rule)
    assert abs(outcome.t_a1_error) * (80 - 25) / (60 - 25) <= 0.5


def test_a_main_code_straight_in_period_reads_true_alone():
    assert correction_rule.main_only(ideal_die())[0] == pytest.approx(0.0, abs=1e-9)
    value, temp = correction_rule.main_only(ideal_die(main_bend=1e-6))
    assert temp in (20, 80) and abs(value) > 0.01


def test_bias_bound_by_the_chain_rule_matches_a_shifted_die(records):
    train = correction_rule.training_dies(records)
    rule, _, _ = correction_rule.fit_rule(train, PAIR)
    die = train[0]
    figures = correction_rule.bounds(die, rule, ring_data.Table(records, "aux", "tt"))
    for step in range(3):
        moved = []
        for sign in (1, -1):
            die.shift = {step: sign * 0.2}
            try:
                moved.append(correction_rule.reading_at(die, rule))
            finally:
                die.shift = None
        direct = (moved[0] - moved[1]) / (0.4 * ring_data.CODE_STEP * 1e3)
        assert figures[f"bias {step}"] == pytest.approx(direct, rel=0.02, abs=1e-4)
    assert abs(figures["bias 1"]) > 0.1


def test_calibrate_command_with_the_committed_rule(tmp_path, capsys, attempts, rule):
    die = {d.name: d for d in attempts["searched pair"][2]}["tt_seed9"]
    data = correction_rule.readings(die, rule.pair)
    path = tmp_path / "die.csv"
    path.write_text(calibrate.readings_text(data))
    expected = calibrate.ENGINES["corrected"].calibrate(data, "period", rule=rule).t_a1 - KELVIN
    assert main(["calibrate", str(path), "--engine", "corrected", "--rule", str(DATA / "rule.toml")]) == 0
    assert f"T_A1 {expected:.3f} C" in capsys.readouterr().out
    assert main(["calibrate", str(path), "--engine", "corrected", "--rule", str(CASES / "absent.toml")]) == 1


def test_vreg_step_after_calibration_by_hand(attempts, rule):
    """Reading = T0 + (P - P0) / (P1 - P0) (T_A1 - T0) on the period P, so a main count scaled by
    exp(g d) moves it by -(P / (P1 - P0)) (T_A1 - T0) g d."""
    pair, train, _ = attempts["searched pair"]
    die = train[0]
    records = ring_data.read_records(DATA / "rings.csv")
    gains = die_tables.supply_gain(records, ring_data.read_records(DATA / "supply.csv"))
    figures = correction_rule.vreg_bounds(die, rule, gains)
    result = calibrate.ENGINES["corrected"].calibrate(correction_rule.readings(die, pair), "period", rule=rule)
    period = {t: 1 / die.m(t) for t in (25, 60, 80)}
    by_hand = -period[80] / (period[60] - period[25]) * (result.t_a1 - result.t0) * gains[("main", "tt", 80, None)]
    assert figures["VREG step"] * 1e6 == pytest.approx(by_hand, rel=1e-3)


def test_corner_leave_one_out_picks_the_feature_that_carries_the_drift():
    dies = []
    for k, bend in enumerate((-4e-4, -2e-4, 0.0, 2e-4, 4e-4)):
        die = ideal_die(name=f"c{k}")
        for (t, c) in list(die.aux.points):
            die.aux.points[(t, c)] *= math.exp(bend * (t - 25) * (c - 60) / 40)
        for t in ring_data.TEMPS:
            die.main.points[(t, None)] *= math.exp(0.05 * k)
        dies.append(die)
    name, worst = correction_rule.corner_leave_one_out(dies, PAIR)
    assert name == "main" and worst < 1e-6


def test_the_slips_are_the_planted_faults_groundwork():
    sizes = sizing.read(ROOT / "design" / "sizing.toml")
    assert set(correction_rule.SLIPS) == {n for n, s in die_tables.slip_candidates(sizes).items() if s}


@pytest.mark.parametrize("slip", ["nmos_tenth", "nmos_tenfold"])
def test_a_slipped_starver_is_refused_and_would_read_more_than_2_c_wrong(attempts, rule, slip):
    tt = attempts["searched pair"][1][0]
    data = ring_data.read_records(DATA / f"slipped_{slip}.csv")
    die = die_tables.Die(slip, tt.main, ring_data.Table(data, "aux", "tt"))
    assert "outside" in correction_rule.judge(die, rule).failure
    assert abs(correction_rule.judge(die, dataclasses.replace(rule, margin=math.inf)).worst) > 2.0
