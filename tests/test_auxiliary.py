import math
from pathlib import Path

import numpy as np
import pytest

from embers import auxiliary

CASES = Path(__file__).resolve().parents[1] / "tests" / "cases" / "aux_ring"


class Trace:
    def __init__(self, values):
        self.values = values

    def get_wave(self):
        return self.values


class Raw:
    """A raw file's traces, made of a square wave of known frequency and a known supply current."""

    def __init__(self, mhz, edges, ua=12.0, step=10e-12):
        period = 1e-6 / mhz
        time = np.arange(0, (edges + 0.3) * period, step)
        phase = (time / period) % 1
        wave = np.where(phase > 0.5, auxiliary.VREG, 0.0)
        self.traces = {"time": time, "v(a14)": wave, "i(vreg)": np.full(time.size, -ua * 1e-6)}

    def get_trace(self, name):
        return Trace(self.traces[name])


def test_measure_by_hand():
    mhz, ua = auxiliary.measure(Raw(37.0, 30))
    assert mhz == pytest.approx(37.0, rel=1e-3)
    assert ua == pytest.approx(12.0, rel=1e-9)


def test_measure_needs_enough_edges():
    with pytest.raises(auxiliary.TooFewEdges):
        auxiliary.measure(Raw(37.0, auxiliary.SKIP + auxiliary.PERIODS - 1))


def test_rising_edges_by_hand():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 0.6, 1.2, 0.0, 1.8])
    assert auxiliary.rising(time, wave) == pytest.approx([1.5, 3.5])


def test_a_dip_on_a_slow_edge_counts_once():
    """The edge of sf_seed238 at 40 C, code 96, rises through 0.9 V, dips to 0.8994 V and rises again."""
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0])
    wave = np.array([0.2, 0.8942, 0.9002, 0.8994, 0.9084, 1.6, 0.2, 1.6])
    edges = auxiliary.rising(time, wave)
    assert len(edges) == 2 and edges[1] == pytest.approx(6.5)
    assert len(auxiliary.rising(time, wave, rearm=0.0)) == 1


# FLATNESS
def points(mhz):
    return [auxiliary.Point("tt", t, f, 1.0) for t, f in zip((20, 25, 50, 60, 80), mhz)]


def test_flatness_of_a_proportional_ring():
    f = auxiliary.flatness(points([293.15, 298.15, 323.15, 333.15, 353.15]))
    assert (f.bow, f.ratio, f.t_a1_error) == pytest.approx((0, 0, 0), abs=1e-12)


def test_flatness_by_hand():
    f = auxiliary.flatness(points([293.15, 298.15, 323.15 * 1.01, 333.15 * 1.02, 353.15 * 1.03]))
    assert f.bow == pytest.approx(1.01 / 1.015 - 1)
    assert f.ratio == pytest.approx(0.03)
    assert f.t_a1_error == pytest.approx(333.15 * 0.02)


def test_flatness_needs_every_temperature():
    with pytest.raises(auxiliary.RingError, match="60"):
        auxiliary.flatness([p for p in points([1, 2, 3, 4, 5]) if p.temp != 60])


# FLAT POINT
@pytest.mark.parametrize("offsets, ratios", [
    ([0.0, -0.1], [-0.02, 0.02]),
    ([-0.1, 0.0], [0.02, -0.02]),
])
def test_flat_offset_in_both_orders(offsets, ratios):
    assert auxiliary.flat_offset(offsets, ratios) == pytest.approx(-0.05)


def test_flat_offset_of_a_rising_ratio():
    assert auxiliary.flat_offset([0.0, 0.1, 0.2], [-0.03, -0.01, 0.01]) == pytest.approx(0.15)


def test_flat_offset_without_a_crossing_fails():
    with pytest.raises(auxiliary.RingError, match="does not cross"):
        auxiliary.flat_offset([0.0, -0.1], [0.01, 0.02])
    with pytest.raises(auxiliary.RingError, match="two or more"):
        auxiliary.flat_offset([0.0], [0.01])


def test_along_code_moves_both_biases_so_both_starvers_conduct_more():
    vbp, vbn = auxiliary.along_code(0.82, 0.78, 0.01)
    assert vbp == pytest.approx(0.81)
    assert vbn == pytest.approx(0.79)


# RECORDS
def test_records_read():
    records = auxiliary.read_records(CASES / "records.csv")
    figures = auxiliary.flatness_by_case(records)
    assert list(figures) == [("ring:solved", "tt")]


@pytest.mark.parametrize("case, message", [
    ("absent.csv", "cannot read"),
    ("no_header.csv", "not a ring record"),
    ("garbled.csv", "not numeric"),
])
def test_bad_records_fail(case, message):
    with pytest.raises(auxiliary.RingError, match=message):
        auxiliary.read_records(CASES / case)


def test_truncated_records_fail_when_judged():
    with pytest.raises(auxiliary.RingError, match="80"):
        auxiliary.flatness_by_case(auxiliary.read_records(CASES / "truncated.csv"))


def test_records_round_trip(tmp_path):
    records = auxiliary.read_records(CASES / "records.csv")
    auxiliary.write_records(tmp_path / "r.csv", records, "a test")
    assert auxiliary.read_records(tmp_path / "r.csv") == records


def fake_ratios(shape):
    calls = []

    def ratios(cases, offsets, folder, temps=(20, 80), threads=None):
        calls.append(folder)
        return {name: [shape[name](o) for o in offsets[name]] for name in cases}

    return ratios, calls


def test_find_flat_closes_in_on_a_bent_ratio(monkeypatch):
    shape = {"bent": lambda o: np.exp(-40 * (o + 0.07)) - 1, "straight": lambda o: 0.5 * (o + 0.12)}
    ratios, calls = fake_ratios(shape)
    monkeypatch.setattr(auxiliary, "ratios_along_code", ratios)
    found = auxiliary.find_flat({"bent": None, "straight": None}, "unused")
    assert found["bent"] == pytest.approx(-0.07, abs=1e-5)
    assert found["straight"] == pytest.approx(-0.12, abs=1e-3)
    assert len(calls) <= 1 + auxiliary.REFINE


def test_find_flat_widens_its_grid_only_where_needed(monkeypatch):
    shape = {"far": lambda o: o + 0.27, "near": lambda o: o + 0.02}
    ratios, calls = fake_ratios(shape)
    monkeypatch.setattr(auxiliary, "ratios_along_code", ratios)
    found = auxiliary.find_flat({"far": None, "near": None}, "unused")
    assert found == pytest.approx({"far": -0.27, "near": -0.02}, abs=1e-6)
    assert any(str(c).endswith("wider") for c in calls)


def test_find_flat_fails_without_a_crossing(monkeypatch):
    ratios, _ = fake_ratios({"never": lambda o: 0.01 + o * 0})
    monkeypatch.setattr(auxiliary, "ratios_along_code", ratios)
    with pytest.raises(auxiliary.RingError, match="does not cross"):
        auxiliary.find_flat({"never": None}, "unused")


def test_find_flat_leaves_out_a_ring_that_stops(monkeypatch):
    shape = {"slow": lambda o: math.nan if o < -0.12 else o + 0.07}
    ratios, _ = fake_ratios(shape)
    monkeypatch.setattr(auxiliary, "ratios_along_code", ratios)
    assert auxiliary.find_flat({"slow": None}, "unused")["slow"] == pytest.approx(-0.07, abs=1e-6)


def test_a_ring_that_stops_everywhere_fails(monkeypatch):
    ratios, _ = fake_ratios({"stopped": lambda o: math.nan})
    monkeypatch.setattr(auxiliary, "ratios_along_code", ratios)
    with pytest.raises(auxiliary.RingError, match="does not cross"):
        auxiliary.find_flat({"stopped": None}, "unused")


def test_a_ring_too_slow_for_every_window(monkeypatch):
    windows = []

    def run_all(jobs, folder, threads=None):
        windows.append(folder)
        return {name: Raw(0.5, 3) for name in jobs}

    monkeypatch.setattr(auxiliary.spice, "run_all", run_all)
    monkeypatch.setattr(auxiliary.spice, "models", lambda kit, corner: "* models")
    runs = {"slow": ("ring.spice", "tt", 20, 0.9, 0.7)}
    with pytest.raises(auxiliary.RingError, match="too few edges"):
        auxiliary.simulate(runs, "unused")
    assert len(windows) == 1 + auxiliary.LONGER
    assert auxiliary.simulate(runs, "unused", allow_slow=True) == {"slow": None}


def test_find_flat_may_leave_out_a_ring_without_a_flat_point(monkeypatch):
    ratios, _ = fake_ratios({"never": lambda o: 0.01 + o * 0, "near": lambda o: o + 0.02})
    monkeypatch.setattr(auxiliary, "ratios_along_code", ratios)
    assert auxiliary.find_flat({"never": None, "near": None}, "unused", allow_missing=True) == pytest.approx(
        {"near": -0.02}, abs=1e-6)
