import math
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from embers import energy
from embers.studies import settling_tail
from embers.studies.settling_tail import STEP_AT, Case, Reading, Row, SettlingError

ROOT = Path(__file__).resolve().parents[1]
SETTLING = ROOT / "design" / "ldo" / "settling.csv"


def exponential(e0, tau, stop=60e-6, step=10e-9, offset=0.0):
    times = STEP_AT + offset + np.arange(round((stop - offset) / step) + 1) * step
    return times, e0 * np.exp(-(times - STEP_AT) / tau)


def by_hand(e0, tau, start, width):
    return e0 * tau / width * (math.exp(-start / tau) - math.exp(-(start + width) / tau))


def rows(tails=None):
    tails = tails or {}
    return [Row(c, 1.8, tails.get(c.name, 0.0), 0.0, 5e-6, 0.0) for c in settling_tail.cases()]


def run_folder(folder, times, volts, final):
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "tail.txt", np.column_stack([times, volts]), fmt="%.10e")
    return f"final_v = {final:.10e}\n"


# WINDOW MEANS
@pytest.mark.parametrize("e0", [-2000.0, 300.0])
def test_window_mean_of_an_exponential_tail(e0):
    times, errors = exponential(e0, 2e-6, offset=3e-9)
    found = settling_tail.window_mean(times, errors, STEP_AT + 3.35e-6, 3.82e-6)
    assert found == pytest.approx(by_hand(e0, 2e-6, 3.35e-6, 3.82e-6), rel=1e-4)


def test_window_just_past_the_waveform_fails():
    times, errors = exponential(100.0, 2e-6, stop=10e-6)
    settling_tail.window_mean(times, errors, STEP_AT + 6e-6, 4e-6)
    with pytest.raises(SettlingError, match="leaves"):
        settling_tail.window_mean(times, errors, STEP_AT + 6e-6, 4.001e-6)


def test_run_gives_both_windows_from_its_waveform(tmp_path):
    case = Case("tt", "ring", 27)
    final = 1.8
    times, errors = exponential(-1000.0, 2e-6, stop=settling_tail.STOP - STEP_AT)
    volts = final * (1 + errors * 1e-6)
    row = settling_tail.measured(case, run_folder(tmp_path, times, volts, volts[-1]), tmp_path)
    assert row.tail_ppm == pytest.approx(by_hand(-1000.0, 2e-6, case.settle, case.window), rel=1e-4)
    assert row.later_ppm == pytest.approx(by_hand(-1000.0, 2e-6, case.settle + 1e-6, case.window), rel=1e-4)
    assert row.settled == pytest.approx(2e-6 * math.log(1000e-6 * final / 1e-3), abs=20e-9)


@pytest.mark.parametrize("drift, fails", [(0.99, False), (1.01, True)])
def test_drift_just_past_its_limit_fails(tmp_path, drift, fails):
    times = STEP_AT + np.arange(100001) * 10e-9
    volts = np.full(times.size, 1.8)
    volts[-2] = 1.8 * (1 + drift * 1e-6)
    text = run_folder(tmp_path, times, volts, 1.8)
    if fails:
        with pytest.raises(SettlingError, match="still moves"):
            settling_tail.measured(Case("tt", "bench", 27), text, tmp_path)
    else:
        assert settling_tail.measured(Case("tt", "bench", 27), text, tmp_path).drift_ppm == pytest.approx(drift)


@pytest.mark.parametrize("text", ["", "final_v = nan\n", "final_v = 1.79e+00x\n"])
def test_run_without_a_final_vreg_fails(tmp_path, text):
    times, errors = exponential(10.0, 1e-6, stop=settling_tail.STOP - STEP_AT)
    run_folder(tmp_path, times, 1.8 + errors * 1e-6, 1.8)
    with pytest.raises(SettlingError):
        settling_tail.measured(Case("tt", "ring", 27), text, tmp_path)


def test_run_with_a_wide_step_after_the_load_step_fails(tmp_path):
    times = STEP_AT + np.arange(100001) * 10e-9
    times[5] += 5e-9
    text = run_folder(tmp_path, times, np.full(times.size, 1.8), 1.8)
    with pytest.raises(SettlingError, match="wider"):
        settling_tail.measured(Case("tt", "ring", 27), text, tmp_path)


# CASES AND FILES
def test_corners_are_those_of_the_limits_file():
    limits = tomllib.loads((ROOT / "signoff" / "ember_monitor.limits.toml").read_text())
    for corner in limits["corner"]:
        process, vin, temp, passives = settling_tail.SIGNOFF[corner["name"]]
        assert (process, vin, temp) == (corner["process"], corner["vdd"], corner["temp"])
        assert passives == corner.get("res", "nominal") == corner.get("cap", "nominal")
        assert energy.CORNER_VIN[corner["name"]] == vin


def test_file_reads_back(tmp_path):
    path = tmp_path / "settling.csv"
    written = rows({"tt_ring": -12.5, "ff_hot_bench": 40.25})
    settling_tail.write(path, written)
    assert [(r.case, r.tail_ppm) for r in settling_tail.read(path)] == [(r.case, r.tail_ppm) for r in written]


def test_missing_file_fails(tmp_path):
    with pytest.raises(SettlingError, match="cannot read"):
        settling_tail.read(tmp_path / "settling.csv")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[1:], "is not a file of load steps"),
    (lambda lines: lines[:3] + [lines[3].replace(",1.8", ",1.8.", 1)] + lines[4:], "garbled"),
    (lambda lines: lines[:3] + [lines[3] + ",1"] + lines[4:], "has 15 fields"),
    (lambda lines: lines[:3] + lines[4:], "no case tt_ring"),
    (lambda lines: lines + [lines[2]], "repeated"),
    (lambda lines: lines[:2] + [lines[2].replace(",27,", ",25,")] + lines[3:], "does not agree"),
])
def test_garbled_file_fails(tmp_path, edit, message):
    path = tmp_path / "settling.csv"
    settling_tail.write(path, rows())
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(SettlingError, match=message):
        settling_tail.read(path)


# READING ERRORS
def test_reading_errors_by_hand():
    found = settling_tail.reading_errors(rows({"tt_ring_20c": 100.0, "tt_ring_80c": 40.0, "ss_cold_ring": 50.0}),
                                         -0.54e-3, -0.18)
    named = {r.case.name: r for r in found}
    assert named["ss_cold_ring"].single_c == pytest.approx(50.0 * -0.54e-3)
    assert named["tt_ring_50c"].summed_c == -0.18
    assert named["ss_cold_ring"].summed_c is None
    assert settling_tail.tail_slope(rows({"tt_ring_20c": 100.0, "tt_ring_80c": 40.0})) == pytest.approx(-1.0)


def test_reading_errors_without_the_sweep_fail():
    with pytest.raises(SettlingError, match="at 80 C"):
        settling_tail.reading_errors([r for r in rows() if r.case.temp != 80], 0.59e-3, 0.0)


def _summed(held, tails, gain=1.3):
    die, rule = held
    return settling_tail.summed_error(die, rule, 70, rows(tails), lambda temp: gain)


@pytest.mark.parametrize("change, expected", [({20: -0.3, 80: 0.2}, (-0.3, 20)), ({20: 0.2, 80: -0.3}, (-0.3, 80)),
                                              ({80: 0.2, 20: -0.3}, (-0.3, 20)), ({50: 0.1, 20: -0.1}, (-0.1, 20))])
def test_the_largest_change_is_picked_in_either_order(change, expected):
    assert settling_tail.largest(change) == expected


def test_no_change_gives_no_largest():
    with pytest.raises(SettlingError, match="no temperature"):
        settling_tail.largest({})


def test_a_constant_tail_in_every_main_count_cancels(held):
    found, _ = _summed(held, {"tt_ring_20c": 1500.0, "tt_ring_50c": 1500.0, "tt_ring_80c": 1500.0})
    assert abs(found) < 1e-6


def test_the_summed_error_scales_with_the_tails_slope_and_sign(held):
    falling = _summed(held, {"tt_ring_20c": 1900.0, "tt_ring_50c": 1700.0, "tt_ring_80c": 1500.0})
    doubled = _summed(held, {"tt_ring_20c": 2300.0, "tt_ring_50c": 1900.0, "tt_ring_80c": 1500.0})
    rising = _summed(held, {"tt_ring_20c": 1500.0, "tt_ring_50c": 1700.0, "tt_ring_80c": 1900.0})
    assert abs(falling[0]) > 1e-3
    assert doubled[0] == pytest.approx(2 * falling[0], rel=0.02)
    assert rising[0] == pytest.approx(-falling[0], rel=0.02)


@pytest.mark.parametrize("first, second", [(-0.3, 0.2), (0.2, -0.3)])
def test_worst_takes_the_largest_size_in_either_order(first, second):
    ring = Case("tt", "ring", 27)
    readings = [Reading(ring, 0, 0, first, None), Reading(replace(ring, corner="ff_hot", temp=80), 0, 0, second, None),
                Reading(Case("tt", "bench", 27), 0, 0, 1.0, None)]
    assert settling_tail.worst(readings).single_c == -0.3


# NGSPICE
def test_tt_ring_case_repeats_the_committed_row(tmp_path, ldo_netlist):
    case = Case("tt", "ring", 27)
    text, place = settling_tail.run({case.name: settling_tail.deck(case, ldo_netlist)}, tmp_path, 1)[case.name]
    fresh = settling_tail.measured(case, text, place)
    committed = {r.case: r for r in settling_tail.read(SETTLING)}[case]
    assert fresh.final == pytest.approx(committed.final, abs=1e-8)
    assert fresh.tail_ppm == pytest.approx(committed.tail_ppm, abs=0.01)
