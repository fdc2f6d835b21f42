import math
from pathlib import Path

import pytest

from embers import calibrate, ring_data
from embers.calibrate import KELVIN
from embers.studies import die_tables, engine_errors

DATA = Path(__file__).resolve().parents[1] / "design" / "calibration"


@pytest.fixture(scope="module")
def records():
    return ring_data.read_records(DATA / "rings.csv")


@pytest.fixture(scope="module")
def dies(records):
    return {die.name: die for die in die_tables.dies(records)}


@pytest.fixture(scope="module")
def design():
    return ring_data.read_codes(DATA / "codes.toml")["design"]


# CONVERGENCE
def test_every_checked_frequency_moves_less_than_3e_6_at_half_step(records):
    rows = engine_errors.convergence(records, ring_data.read_records(DATA / "convergence.csv"))
    assert {(r[0], r[1]) for r in rows} == {(ring, c) for ring in ring_data.RINGS for c in ring_data.CORNERS}
    for ring, variant, temp, code, step, half, moved in rows:
        assert half == pytest.approx(step / 2, rel=1e-3)
        assert abs(moved) < 3e-6, (ring, variant)


# INTERPOLATION
@pytest.mark.parametrize("corner", ring_data.CORNERS)
def test_the_table_interpolates_within_a_tenth_of_a_code_near_the_flat_point(dies, corner):
    centre = engine_errors.centre_code(dies[corner], ring_data.read_codes(DATA / "codes.toml"))
    errors = [e for e in engine_errors.midpoint_errors(dies[corner], ring_data.read_records(DATA / "midpoints.csv"))
              if abs(e[1] - centre) <= engine_errors.NEAR]
    assert len(errors) >= len(ring_data.TEMPS)
    assert max(abs(e[3]) for e in errors) < die_tables.DAC_TENTH


# ONE SENSITIVITY BY A SECOND CALCULATION
def test_ratio_a1_sensitivity_on_ring_data_by_hand(dies, design):
    """Reading = T0 + share (T_A1 - T0), T_A1 = T0 ln R0 / ln R1, so d reading / d ln A1 = -share T_A1 / ln R1."""
    die = dies["tt"]
    pair = (design, design + ring_data.PAIR_STEP)
    temps = die_tables.CALIBRATIONS["60/80"]
    sens = engine_errors.reading_sensitivities("ratio", die, temps, pair, "period")[f"A1@{pair[1]}"]
    data = engine_errors.ratio_readings(die, temps, pair)
    result = engine_errors.run("ratio", data, "period")
    ln_r1 = math.log(data.aux[1][pair[1]][0] / data.aux[1][pair[0]][0])
    for t in (20, 50, 80):
        share = (1 / die.m(t) - result.m0) / (result.m1 - result.m0)
        assert sens[ring_data.TEMPS.index(t)] == pytest.approx(-share * result.t_a1 / ln_r1, rel=1e-4)
    assert sens[ring_data.TEMPS.index(80)] < -1000


# SUPPLY GAIN BY A SECOND STEP
def test_supply_gain_holds_for_a_step_the_other_way(records):
    high = die_tables.supply_gain(records, ring_data.read_records(DATA / "supply.csv"))
    low = die_tables.supply_gain(records, ring_data.read_records(DATA / "supply_low.csv"), -ring_data.SUPPLY_STEP)
    assert len(low) == 2
    for key, gain in low.items():
        assert gain == pytest.approx(high[key], rel=0.05), key


# FIGURES ON RING DATA
def test_ratio_t_a1_at_tt_from_the_four_runs(records, dies, design):
    runs = {(r.temp, r.code): r.mhz for r in records if r.ring == "aux" and r.variant == "tt"}
    ln_r = [math.log(runs[(t, design + ring_data.PAIR_STEP)] / runs[(t, design)]) for t in (25, 60)]
    by_hand = (25 + KELVIN) * ln_r[0] / ln_r[1] - (60 + KELVIN)
    assert die_tables.ratio_t_a1_error(dies["tt"], (design, design + ring_data.PAIR_STEP)) == pytest.approx(by_hand)
    outcome = engine_errors.evaluate(dies["tt"], "ratio", "period", "60/80", (design, design + ring_data.PAIR_STEP))
    assert outcome.t_a1_error == pytest.approx(by_hand)


def test_the_engine_guard_is_reported_beside_the_figure(dies, design):
    outcome = engine_errors.evaluate(dies["fs"], "ratio", "period", "60/80", (design, design + ring_data.PAIR_STEP))
    assert outcome.failure is None and "closer than" in outcome.guard
    with pytest.raises(calibrate.CalibrationError, match="closer than"):
        calibrate.ENGINES["ratio"].calibrate(engine_errors.ratio_readings(dies["fs"], die_tables.CALIBRATIONS["60/80"],
                                                                          (design, design + ring_data.PAIR_STEP)), "period")


# REPORT
@pytest.mark.parametrize("missing", ["supply.csv", "midpoints.csv"])
def test_the_report_fails_without_a_data_file(tmp_path, missing):
    for path in DATA.iterdir():
        if path.name != missing:
            (tmp_path / path.name).write_text(path.read_text())
    with pytest.raises(ring_data.DataError, match="cannot read"):
        engine_errors.report(tmp_path, DATA.parents[0] / "devices")
