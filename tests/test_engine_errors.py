import math
from pathlib import Path

import pytest

from embers import calibrate, ring_data
from embers.calibrate import KELVIN
from embers.ring_data import Record
from embers.studies import die_tables, engine_errors

ROOT = Path(__file__).resolve().parents[1]
DATA = ROOT / "design" / "calibration"
BETA = 1.4
FLAT = 60
CODES = tuple(range(0, 128, 8)) + (127,)


def ideal_die(name="tt", beta=BETA, main_bend=0.0):
    """A die whose period is linear in T and whose auxiliary ring keeps S T at beta: the ratio is exact."""
    records = []
    for t in ring_data.TEMPS:
        kelvin = t + KELVIN
        period_us = 3e-3 * (1 + 1.5e-3 * (t - 25) + main_bend * (t - 25) ** 2)
        records.append(Record("main", name, t, None, 0.8, 0.8, 0.5, 1 / period_us, 40.0))
        for c in CODES:
            mhz = 15 * kelvin / 298.15 * math.exp(beta * (c - FLAT) / kelvin)
            records.append(Record("aux", name, t, c, 0.8, 0.8, 8.0, mhz, 5.0))
    return die_tables.Die(name, ring_data.Table(records, "main", name), ring_data.Table(records, "aux", name))


PAIR = (FLAT, FLAT + ring_data.PAIR_STEP)
TEMPS = die_tables.CALIBRATIONS["60/80"]


# ENGINES ON DIES
def test_ratio_is_exact_on_an_ideal_die():
    outcome = engine_errors.evaluate(ideal_die(), "ratio", "period", "60/80", PAIR)
    assert outcome.failure is None
    assert abs(outcome.t_a1_error) < 1e-6 and abs(outcome.worst) < 1e-6


def test_counts_bend_where_the_period_is_straight():
    counts = engine_errors.evaluate(ideal_die(), "ratio", "counts", "60/80", PAIR)
    assert abs(counts.worst) > 0.1


def test_a_bent_main_code_reads_wrong_at_the_ends():
    outcome = engine_errors.evaluate(ideal_die(main_bend=1e-6), "ratio", "period", "60/80", PAIR)
    assert outcome.worst_at in (20, 80) and abs(outcome.worst) > 0.01


def test_engine_failure_is_reported_not_hidden():
    outcome = engine_errors.evaluate(ideal_die(), "ratio", "period", "60/80", (FLAT, FLAT))
    assert outcome.failure and math.isnan(outcome.worst)


@pytest.mark.parametrize("errors, expected", [
    ({20: 0.5, 50: 0.1, 80: -0.7}, (-0.7, 80)),
    ({20: -0.7, 50: 0.1, 80: 0.5}, (-0.7, 20)),
])
def test_worst_error_in_both_orders(errors, expected):
    assert die_tables.worst(errors) == expected


def _outcome(die, worst, engine="ratio", failure=None):
    return die_tables.Outcome(die, engine, "period", "60/80", 0.0, worst, 80, None, failure)


@pytest.mark.parametrize("found", [
    [_outcome("ss", 3.0), _outcome("ff", -4.0), _outcome("fs", math.nan, failure="runs off")],
    [_outcome("fs", math.nan, failure="runs off"), _outcome("ff", -4.0), _outcome("ss", 3.0)],
])
def test_worst_case_in_both_orders_counts_failures(found):
    case, failed = die_tables.worst_case(found)
    assert (case.die, failed) == ("ff", 1)


@pytest.mark.parametrize("first, second", [("ratio", "printed"), ("printed", "ratio")])
def test_best_case_skips_a_setting_that_fails_a_die(first, second):
    found = [_outcome("tt", 0.5, first), _outcome("ss", math.nan, first, "runs off"),
             _outcome("tt", 2.0, second), _outcome("ss", -3.0, second)]
    best = engine_errors.best_case(found)
    assert (best.engine, best.worst) == (second, -3.0)


def test_no_setting_that_calibrates_every_die_fails():
    with pytest.raises(engine_errors.StudyError, match="every die"):
        engine_errors.best_case([_outcome("tt", math.nan, failure="runs off")])


def test_no_errors_fail():
    with pytest.raises(die_tables.DieError):
        die_tables.worst({})


def test_trial_codes_need_runs_at_every_temperature():
    die = ideal_die()
    assert die_tables.trial_codes(die, TEMPS) == list(range(0, 128))
    with pytest.raises(die_tables.DieError, match="too few"):
        die_tables.trial_codes(die, (25, 60, 85))


# SENSITIVITIES BY HAND
def test_bias_of_step_one_by_hand_for_the_printed_check():
    """At a held code, moving the bias of step 1 by dV multiplies A1 by exp(beta dV / T1 / step)."""
    die = ideal_die()
    bias = engine_errors.bias_sensitivities("printed", die, TEMPS, PAIR, "period")["V1"]
    result = calibrate.ENGINES["printed"].calibrate(engine_errors.fixed_code_readings("printed", die, TEMPS, PAIR, "period"),
                                                    "period")
    t1 = TEMPS[1] + KELVIN
    d_t_a1 = result.t_a1 * BETA / t1 / (ring_data.CODE_STEP * 1e3)
    for t in (20, 80):
        share = (1 / die.m(t) - result.m0) / (result.m1 - result.m0)
        assert bias[t] == pytest.approx(share * d_t_a1, rel=1e-3)


def test_ratio_is_blind_to_a_common_bias_step_when_s_t_is_constant():
    bias = engine_errors.bias_sensitivities("ratio", ideal_die(), TEMPS, PAIR, "period")
    assert all(abs(v) < 1e-6 for values in bias.values() for v in values.values())


def test_vreg_slope_against_a_second_die():
    """A main-ring supply gain g and a VREG slope a shift ln f by g a (T - 25): the same as a die built so."""
    die = ideal_die()
    gain = 0.4
    gains = {("main", "tt", t, None): gain for t in ring_data.TEMPS}
    gains.update({("aux", "tt", t, c): 0.0 for t in ring_data.TEMPS for c in CODES})
    slope = engine_errors.vreg_sensitivities("ratio", die, TEMPS, PAIR, "period", gains)["slope"]

    moved = ideal_die()
    for key in list(moved.main.points):
        moved.main.points[key] *= math.exp(gain * die_tables.VREG_SLOPE * (key[0] - 25))
    base = calibrate.ENGINES["ratio"].calibrate(engine_errors.ratio_readings(die, TEMPS, PAIR), "period")
    other = calibrate.ENGINES["ratio"].calibrate(engine_errors.ratio_readings(moved, TEMPS, PAIR), "period")
    for t in (20, 50, 80):
        by_hand = (other.temperature(moved.m(t)) - base.temperature(die.m(t))) / (die_tables.VREG_SLOPE * 1e6)
        assert slope[t] == pytest.approx(by_hand, rel=1e-6, abs=1e-9)
    assert abs(slope[80]) > 1e-4


# INTERPOLATION
def test_an_exponential_interpolates_within_a_hundredth_of_a_code():
    records = []
    for c in ring_data.COARSE_CODES + (60, 68):
        records.append(Record("aux", "tt", 25, c, 0.8, 0.8, 8.0, 10 * math.exp(0.009 * c), 5.0))
    die = die_tables.Die("tt", None, ring_data.Table(records, "aux", "tt"))
    rows = engine_errors.interpolation_errors(die)
    assert [r[1] for r in rows] == [60, 68]
    assert all(abs(r[3]) < 0.01 for r in rows)


def test_a_bump_between_coarse_codes_shows_in_codes():
    records = []
    for c in ring_data.COARSE_CODES + (60,):
        mhz = 10 * math.exp(0.009 * c) * (1.0009 if c == 60 else 1)
        records.append(Record("aux", "tt", 25, c, 0.8, 0.8, 8.0, mhz, 5.0))
    die = die_tables.Die("tt", None, ring_data.Table(records, "aux", "tt"))
    (row,) = engine_errors.interpolation_errors(die)
    assert row[3] == pytest.approx(-0.1, rel=0.05)


def test_a_midpoint_error_in_codes_by_hand():
    die = ideal_die()
    mhz = die.aux.mhz(25, 4) * math.exp(0.05 * BETA / (25 + KELVIN))
    (row,) = engine_errors.midpoint_errors(die, [Record("aux", "tt", 25, 4, 0.8, 0.8, 8.0, mhz, 5.0)])
    assert row[3] == pytest.approx(-0.05, rel=1e-3)


def test_a_midpoint_already_in_the_table_fails():
    with pytest.raises(engine_errors.StudyError, match="already in the table"):
        engine_errors.midpoint_errors(ideal_die(), [Record("aux", "tt", 25, 8, 0.8, 0.8, 8.0, 16.0, 5.0)])


@pytest.mark.parametrize("bends, code", [((0.02, 0.01), 16), ((0.01, 0.02), 8)])
def test_centre_code_without_a_flat_point_in_both_orders(bends, code):
    die = ideal_die(name="fs")
    for c in CODES:
        ratio = {8: bends[0], 16: bends[1]}.get(c, 0.1)
        die.aux.points[(80, c)] = die.aux.points[(20, c)] * (80 + KELVIN) / (20 + KELVIN) * (1 - ratio)
    assert engine_errors.centre_code(die, {"tt": 60}) == code
    assert engine_errors.centre_code(die, {"fs": 40}) == 40


def test_centre_code_needs_runs_at_20_and_80():
    with pytest.raises(engine_errors.StudyError, match="20 and 80"):
        engine_errors.centre_code(die_tables.Die("fs", None, ring_data.Table(
            [Record("aux", "fs", 25, 8, 0.8, 0.8, 8.0, 16.0, 5.0)], "aux", "fs")), {})


def test_convergence_needs_its_grid_run():
    check = Record("main", "tt", 50, None, 0.8, 0.8, 0.25, 300.0, 40.0)
    with pytest.raises(engine_errors.StudyError, match="no grid run"):
        engine_errors.convergence([], [check])
