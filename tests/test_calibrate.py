import pytest

from embers import calibrate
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
