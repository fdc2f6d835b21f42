import math
from pathlib import Path

import pytest

from embers import calibrate
from embers.__main__ import main
from embers.calibrate import KELVIN, CalibrationError, trim_check

# Residual main-ring curvature of 0.3 C at 80 C against a 25/60 C calibration line
BUDGET_CURVATURE = 0.3 / ((80 - 25) * (80 - 60))


def test_equations_on_an_ideal_pair():
    t_a1 = calibrate.t_a1(1000, 1000 * (60 + KELVIN) / (25 + KELVIN), 25 + KELVIN)
    assert t_a1 == pytest.approx(60 + KELVIN)
    assert calibrate.reading(3, 1, 2, 25 + KELVIN, t_a1) == pytest.approx(95 + KELVIN)


def test_ideal_rings_calibrate_exactly():
    t_a1, read = trim_check(25, 60, 75)
    assert t_a1 - KELVIN == pytest.approx(60, abs=1e-9)
    assert read(80) == pytest.approx(80, abs=1e-9)


def test_small_curvature_matches_first_order_factor():
    k = BUDGET_CURVATURE / 20
    t_a1, _ = trim_check(25, 60, 75, curvature_k=k)
    first_order = k * (60 + KELVIN) * (60 - 25)
    assert t_a1 - (60 + KELVIN) == pytest.approx(first_order, rel=0.01)


def test_check_error_does_not_depend_on_t2():
    errors = [trim_check(25, 60, t2, curvature_k=BUDGET_CURVATURE)[0] for t2 in (70, 75, 80)]
    assert max(errors) - min(errors) < 1e-6


def test_one_auxiliary_count_in_4000_moves_the_reading_two_degrees():
    _, read = trim_check(25, 60, 75, a2_counts=4000)
    assert read(80) - 80 == pytest.approx(-2.1, abs=0.05)


@pytest.mark.xfail(strict=True, reason="budget miss: 0.3 C of residual curvature costs 5.8 C at 80 C through the trim check")
def test_budget_curvature_fits_its_allocation():
    _, read = trim_check(25, 60, 75, curvature_k=BUDGET_CURVATURE)
    assert abs(read(80) - 80) <= 0.3 + 0.5


@pytest.mark.xfail(strict=True, reason="budget miss: one count in 4000 of A2 costs 2.1 C at 80 C through the trim check")
def test_budget_auxiliary_counts_fit_their_allocation():
    _, read = trim_check(25, 60, 75, a2_counts=4000)
    assert abs(read(80) - 80) <= 0.15


@pytest.mark.parametrize("temperatures", [(25, 25, 75), (25, 60, 60), (60, 25, 75)])
def test_unordered_temperatures_fail(temperatures):
    with pytest.raises(CalibrationError):
        trim_check(*temperatures)


def test_equal_main_counts_fail():
    with pytest.raises(CalibrationError):
        calibrate.t_m2(5, 5, 7, 298.15, 333.15)


def test_non_positive_auxiliary_count_fails():
    with pytest.raises(CalibrationError):
        calibrate.t_a1(0, 10, 298.15)


# THE ENGINE
READINGS = Path(__file__).resolve().parents[1] / "tests" / "cases" / "readings"
T0, T1, T2 = 25 + KELVIN, 60 + KELVIN, 80 + KELVIN


def die(aux, codes, main_counts=lambda t: 60000 - 100 * (t - T0), temps=(T0, T1, T2), interleaved=False):
    """Readings of a synthetic die, aux(t, code) giving the auxiliary count."""
    counts, sequence = {}, {}
    for step, t in enumerate(temps):
        order = [codes[0], codes[1], codes[1], codes[0]] if interleaved else list(codes)
        counts[step] = {}
        for code in order:
            counts[step].setdefault(code, []).append(aux(t, code))
        sequence[step] = order
    return calibrate.Readings(temps[0], tuple(main_counts(t) for t in temps), counts, sequence)


def test_equations_5_to_7_by_hand():
    t_a1 = calibrate.t_a1(1000, 1100, 298.15)
    assert t_a1 == pytest.approx(327.965)
    assert calibrate.t_m2(5000, 4500, 4200, 298.15, t_a1) == pytest.approx(298.15 + 1.6 * 29.815)
    assert calibrate.reading(4200, 5000, 4500, 298.15, t_a1) == pytest.approx(345.854)


def test_r15_an_offset_in_a_leaves_the_check_blind():
    def aux(t, code):
        return 10.0 * (t + 5.0 * (code - 3))

    readings = die(aux, [1, 2, 3, 4, 5])
    residuals = calibrate.PrintedCheck().residuals(readings)
    assert max(abs(r) for r in residuals.values()) < 1e-12
    for code in (1, 5):
        d = 5.0 * (code - 3)
        single = die(aux, [code])
        result = calibrate.PrintedCheck().calibrate(single)
        assert result.t_a1 == pytest.approx(T0 * (T1 + d) / (T0 + d), abs=1e-9)
        assert result.t_a1 - T1 == pytest.approx(d * (T0 - T1) / (T0 + d), abs=1e-9)


def test_printed_check_finds_the_proportional_code():
    def aux(t, code):
        return 10.0 * t * (1 + 1e-3 * (code - 3) * (t - T0))

    result = calibrate.PrintedCheck().calibrate(die(aux, [1, 2, 3, 4, 5]))
    assert result.trim == 3
    assert result.t_a1 == pytest.approx(T1)
    assert result.temperature(60000 - 100 * 55) == pytest.approx(80, abs=1e-9)


def ratio_die(drift):
    """Counts exp(S V) with S T = 30 (1 + drift (T - T0)), at codes 0 and 1 a step of 50 mV apart."""
    def aux(t, code):
        return 1000 * math.exp(30 * (1 + drift * (t - T0)) / t * 0.05 * code)

    return die(aux, [0, 1], interleaved=True)


def test_ratio_is_exact_for_constant_s_t():
    result = calibrate.TwoCodeRatio().calibrate(ratio_die(0.0))
    assert result.t_a1 == pytest.approx(T1, abs=1e-9)
    assert result.trim == (0, 1)


def test_ratio_error_follows_the_drift_of_s_t():
    drift = 1e-4
    result = calibrate.TwoCodeRatio().calibrate(ratio_die(drift))
    assert result.t_a1 - T1 == pytest.approx(T1 / (1 + drift * (T1 - T0)) - T1, rel=1e-9)


@pytest.mark.parametrize("residuals, code", [
    ({1: 0.02, 2: -0.003, 3: -0.01}, 2),
    ({1: -0.01, 2: 0.003, 3: 0.02}, 2),
    ({1: 0.004, 2: -0.002, 3: -0.03}, 2),
    ({1: -0.03, 2: -0.002, 3: 0.004}, 2),
])
def test_best_code_pick_in_both_orders(residuals, code):
    assert calibrate.best_code(residuals) == code


@pytest.mark.parametrize("residuals", [{1: 0.03, 2: 0.02, 3: 0.01}, {1: -0.01, 2: -0.02, 3: -0.03}])
def test_search_running_off_the_code_range_fails(residuals):
    with pytest.raises(CalibrationError, match="runs off the code range"):
        calibrate.best_code(residuals)


@pytest.mark.parametrize("t1, t2, message", [
    (T0 + 20.01, T0 + 30.02, None),
    (T0 + 19.99, T0 + 40, "T1 lies"),
    (T0 + 30, T0 + 40.01, None),
    (T0 + 30, T0 + 39.99, "T2 lies"),
])
def test_separations_just_inside_and_just_past(t1, t2, message):
    readings = die(lambda t, code: 10.0 * t, [3], temps=(T0, t1, t2))
    if message is None:
        calibrate.PrintedCheck().calibrate(readings)
    else:
        with pytest.raises(CalibrationError, match=message):
            calibrate.PrintedCheck().calibrate(readings)


def test_t1_on_t0_fails():
    readings = die(lambda t, code: 10.0 * t, [3], main_counts=lambda t: 5000.0)
    with pytest.raises(CalibrationError, match="T1 lies on T0"):
        calibrate.PrintedCheck().calibrate(readings)


def test_readings_file_calibrates():
    readings = calibrate.read_readings(READINGS / "ratio.csv")
    result = calibrate.TwoCodeRatio().calibrate(readings, "period")
    assert result.t_a1 - KELVIN == pytest.approx(298.15 * math.log(2) / math.log(1.859535) - KELVIN)
    assert result.t_a1 - KELVIN == pytest.approx(60, abs=0.001)


def test_readings_written_as_text_read_back_the_same():
    readings = calibrate.read_readings(READINGS / "ratio.csv")
    again = calibrate.parse(calibrate.readings_text(readings).splitlines())
    assert again == readings


def test_calibrate_command(capsys):
    assert main(["calibrate", str(READINGS / "ratio.csv"), "--engine", "ratio"]) == 0
    assert "T_A1 60.000 C" in capsys.readouterr().out


@pytest.mark.parametrize("case, message", [
    ("absent.csv", "cannot read"),
    ("garbled.csv", "not numeric"),
    ("truncated.csv", "lacks"),
    ("step_back.csv", "goes back"),
    ("wrong_columns.csv", "columns"),
    ("no_t0.csv", "no T0"),
])
def test_bad_readings_fail(case, message):
    with pytest.raises(CalibrationError, match=message):
        calibrate.read_readings(READINGS / case)


def test_counts_out_of_order_fail(capsys):
    readings = calibrate.read_readings(READINGS / "not_interleaved.csv")
    with pytest.raises(CalibrationError, match="out of order"):
        calibrate.TwoCodeRatio().calibrate(readings)
    assert main(["calibrate", str(READINGS / "not_interleaved.csv"), "--engine", "ratio"]) == 1
    assert "out of order" in capsys.readouterr().err


def test_codes_out_of_order_fail():
    readings = die(lambda t, code: 10.0 * t, [3, 2, 4])
    with pytest.raises(CalibrationError, match="out of order"):
        calibrate.PrintedCheck().calibrate(readings)


def test_a1_sensitivity_against_a_finite_step_by_hand():
    def aux(t, code):
        return 10.0 * t * (1 + 1e-3 * (code - 3) * (t - T0))

    def main_counts(t_c):
        return 60000 - 100 * (t_c + KELVIN - T0)

    readings = die(aux, [1, 2, 3, 4, 5], main_counts=lambda t: main_counts(t - KELVIN))
    found = calibrate.sensitivities(calibrate.PrintedCheck(), readings, main_counts, [80])
    # A1 up by a fraction e moves T_A1 by T_A1 e, and the reading at 80 C by 55/35 of that.
    assert found["A1@3"][0] == pytest.approx(55 / 35 * T1, rel=1e-4)
    assert found["A0@3"][0] == pytest.approx(-55 / 35 * T1, rel=1e-4)
    assert found["A2@3"][0] == pytest.approx(0, abs=1e-6)


def test_ratio_sensitivity_carries_the_one_over_ln_r_gain():
    readings = ratio_die(0.0)
    found = calibrate.sensitivities(calibrate.TwoCodeRatio(), readings, lambda t: 60000 - 100 * (t - 25), [80])
    ln_r1 = 30 / T1 * 0.05
    assert found["A1@1"][0] == pytest.approx(-55 / 35 * T1 / ln_r1, rel=1e-3)
