import math
from pathlib import Path

import numpy as np
import pytest

from embers import auxiliary, ring_data
from embers.ring_data import DataError, Point, Record

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "calibration"


class Trace:
    def __init__(self, values):
        self.values = values

    def get_wave(self):
        return self.values


class Raw:
    """A sine at a known frequency on the last ring node, with a known supply current."""

    def __init__(self, mhz, periods, node="a14", ua=7.0, points=4000):
        period = 1e-6 / mhz
        time = np.linspace(0, periods * period, int(points * periods))
        wave = ring_data.VREG / 2 * (1 - np.cos(2 * np.pi * time / period))
        self.traces = {"time": time, f"v({node})": wave, "i(vreg)": np.full(time.size, -ua * 1e-6)}

    def get_trace(self, name):
        return Trace(self.traces[name])

    def get_trace_names(self):
        return list(self.traces)

    def enabled_at(self, seconds):
        time = self.traces["time"]
        self.traces["v(en)"] = np.where(time >= seconds, ring_data.VREG, 0.0)
        return self


# CODES AND VARIANTS
def test_sized_biases_sit_at_the_sized_code():
    assert ring_data.code_biases(ring_data.SIZED_CODE, 0.822, 0.776) == (0.822, 0.776)


def test_a_higher_code_lowers_vbiasp_and_raises_vbiasn():
    vbp, vbn = ring_data.code_biases(ring_data.SIZED_CODE + 4, 0.822, 0.776)
    assert vbp == pytest.approx(0.812) and vbn == pytest.approx(0.786)


@pytest.mark.parametrize("code", [-1, ring_data.CODES])
def test_codes_past_the_range_fail(code):
    with pytest.raises(DataError, match="outside"):
        ring_data.code_biases(code, 0.822, 0.776)


def test_code_range_spans_about_320_mv():
    top = ring_data.code_biases(0, 0.822, 0.776)[0]
    bottom = ring_data.code_biases(ring_data.CODES - 1, 0.822, 0.776)[0]
    assert top - bottom == pytest.approx(0.3175)


@pytest.mark.parametrize("variant, section, seed", [
    ("ss", "ss", None), ("seed3", "tt_mm", 3), ("extracted", "tt", None), ("fs_seed12", "fs_mm", 12),
])
def test_variants_pick_their_model_section(variant, section, seed):
    assert ring_data.library(variant) == (section, seed)


@pytest.mark.parametrize("variant", ["nokit", "seed", "seedx", "nokit_seed9", "ss_seed", "ssseed9"])
def test_unknown_variants_fail(variant):
    with pytest.raises(DataError, match="no variant"):
        ring_data.library(variant)


# DECKS
def ring_file(folder, cell="ember_ring_aux", stages=15):
    taps = " ".join(f"T[{k}]" for k in range(stages - 1, -1, -1))
    path = folder / "ring.spice"
    path.write_text(f".subckt {cell} EN {taps}\n+ VREG VSS\n.ends\n")
    return path


def test_mismatch_deck_carries_its_seed_and_tolerances(tmp_path, monkeypatch):
    library = tmp_path / "kits" / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.touch()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kits"))
    runs = [(0.8, 0.8, 1e-11, 2e-7), (0.79, 0.81, 2e-11, 3e-7)]
    deck = ring_data.session("aux", ring_file(tmp_path), "seed5", 40, runs)
    assert ".options seed=5" in deck and ring_data.TOLERANCES in deck and "tt_mm" in deck
    assert deck.count("tran ") == 2 and "write run1.raw v(a14) i(vreg)" in deck
    assert "alter vbp dc=0.79" in deck and "tran 2.0000e-11 3.0000e-07 0 2.0000e-11" in deck


def test_corner_deck_has_no_seed_and_estimates_have_no_tight_tolerances(tmp_path):
    netlist = ring_file(tmp_path, "ember_ring_main", 21)
    deck = ring_data.session("main", netlist, "ff", 20, [(0.8, 0.8, None, 4e-8)], precise=False)
    assert ".options seed" not in deck and ring_data.TOLERANCES not in deck
    assert "xmain en m20 m19" in deck and ".save v(m20) i(vreg)" in deck


@pytest.mark.parametrize("text", ["* no ring here\n", ".subckt ember_ring_main EN T[1] T[0] VREG VSS\n"])
def test_a_netlist_without_a_ring_of_three_taps_fails(tmp_path, text):
    (tmp_path / "ring.spice").write_text(text)
    with pytest.raises(ring_data.DataError):
        ring_data.stages(tmp_path / "ring.spice")


# MEASUREMENT
def test_measure_against_a_known_frequency():
    mhz, ua = ring_data.measure(Raw(15.3, 3.3), "a14")
    assert mhz == pytest.approx(15.3, rel=1e-6)
    assert ua == pytest.approx(7.0, rel=1e-9)


def test_measure_needs_three_edges():
    with pytest.raises(auxiliary.TooFewEdges):
        ring_data.measure(Raw(15.3, 1.9), "a14")


def test_edges_before_a_saved_en_do_not_count():
    period = 1e-6 / 15.3
    assert ring_data.measure(Raw(15.3, 5.3).enabled_at(1.7 * period), "a14")[0] == pytest.approx(15.3, rel=1e-6)
    with pytest.raises(auxiliary.TooFewEdges):
        ring_data.measure(Raw(15.3, 5.3).enabled_at(3.3 * period), "a14")
    with pytest.raises(auxiliary.TooFewEdges):
        ring_data.measure(Raw(15.3, 5.3).enabled_at(9 * period), "a14")


def test_a_ramped_start_powers_up_before_en(tmp_path):
    deck = ring_data.session("aux", ring_file(tmp_path), "tt", 25, [(0.8, 0.8, 1e-11, 2e-7)], ramp=True)
    assert "vreg vreg 0 pwl(0 0 500p 1.8)" in deck
    assert "ven en 0 pulse(0 1.8 20n 100p 100p 1 2)" in deck
    assert ".save v(a14) i(vreg) v(en)" in deck and "write run0.raw v(a14) i(vreg) v(en)" in deck
    plain = ring_data.session("aux", ring_file(tmp_path), "tt", 25, [(0.8, 0.8, 1e-11, 2e-7)])
    assert "vreg vreg 0 1.8" in plain and "pulse(0 1.8 1n 100p" in plain and "v(en)" not in plain


# RECORDS
def _records():
    return [Record("main", "tt", 20, None, 0.822, 0.776, 0.5, 330.1234567, 43.2),
            Record("aux", "seed2", 25, 63, 0.864, 0.734, 8.1, 15.312345678, 4.6)]


def test_records_round_trip(tmp_path):
    path = tmp_path / "rings.csv"
    ring_data.write_records(path, _records(), "a test")
    assert ring_data.read_records(path) == sorted(_records(), key=lambda r: r.ring)


@pytest.mark.parametrize("case, message", [
    ("rings_garbled.csv", "garbled"),
    ("rings_truncated.csv", "fields"),
    ("rings_no_code.csv", "no usable frequency or code"),
    ("rings_no_header.csv", "not a calibration data file"),
    ("rings_missing.csv", "cannot read"),
])
def test_bad_record_files_fail(case, message):
    with pytest.raises(DataError, match=message):
        ring_data.read_records(CASES / case)


def test_codes_file_needs_a_design_code(tmp_path):
    path = tmp_path / "codes.toml"
    path.write_text("tt = 63\n")
    with pytest.raises(DataError, match="no design code"):
        ring_data.read_codes(path)
    path.write_text("design = sixty\n")
    with pytest.raises(DataError, match="not a code"):
        ring_data.read_codes(path)


# TABLES
def _ptat_records(s_t=1.2, flat=60.0, codes=(0, 16, 32, 48, 64, 80)):
    """A/T rising with temperature below the flat code and falling above it."""
    records = []
    for t in (20, 80):
        for c in codes:
            kelvin = t + ring_data.KELVIN
            mhz = kelvin / 293.15 * math.exp(s_t * 0.01 * c) * (1 + 1e-3 * (flat - c) * (t - 20) / 60)
            records.append(Record("aux", "tt", t, c, 0.8, 0.8, 1.0, mhz, 1.0))
    return records


def test_spline_between_codes_follows_an_exponential():
    table = ring_data.Table(_ptat_records(), "aux", "tt")
    exact = 293.15 / 293.15 * math.exp(1.2 * 0.01 * 40) * (1 + 1e-3 * 20 * 0)
    assert table.mhz(20, 40) == pytest.approx(exact, rel=1e-6)


def test_codes_outside_the_runs_fail():
    table = ring_data.Table(_ptat_records(), "aux", "tt")
    with pytest.raises(DataError, match="outside"):
        table.mhz(20, 81)


def test_two_runs_at_one_point_fail():
    records = _ptat_records()
    with pytest.raises(DataError, match="two runs"):
        ring_data.Table(records + records[:1], "aux", "tt")


@pytest.mark.parametrize("flat", [23.0, 57.0])
def test_flat_code_found_on_the_falling_crossing(flat):
    assert ring_data.Table(_ptat_records(flat=flat), "aux", "tt").flat_code() == pytest.approx(flat, abs=0.5)


def test_a_rising_crossing_is_not_the_flat_point():
    records = [Record(r.ring, r.variant, r.temp, r.code, r.vbp, r.vbn, r.step_ps,
                      r.mhz * (1 + 2e-3 * (r.code - 30) * (r.temp - 20) / 60 if r.code < 20 else 1), r.ua)
               for r in _ptat_records(flat=60.0)]
    assert ring_data.Table(records, "aux", "tt").flat_code() == pytest.approx(60.0, abs=0.5)


def test_no_flat_point_fails():
    with pytest.raises(DataError, match="does not fall through zero"):
        ring_data.Table(_ptat_records(flat=200.0), "aux", "tt").flat_code()


# ESTIMATES
def _estimates(ratios, variant="fs"):
    estimates = {}
    for code, ratio in ratios.items():
        low = 10.0
        estimates[Point("aux", variant, 20, code, 0.8, 0.8)] = (low, 1.0, None)
        estimates[Point("aux", variant, 80, code, 0.8, 0.8)] = (low * (1 + ratio) * 353.15 / 293.15, 1.0, None)
    return estimates


@pytest.mark.parametrize("ratios, code", [
    ({16: -0.10, 32: -0.03, 48: -0.05}, 32),
    ({16: -0.05, 32: -0.03, 48: -0.10}, 32),
    ({16: -0.02, 32: -0.03, 48: -0.10}, 16),
    ({16: -0.10, 32: -0.03, 48: -0.02}, 48),
])
def test_flattest_code_without_a_flat_point(ratios, code):
    estimates = _estimates(ratios)
    assert ring_data.estimated_flat(estimates, "fs") is None
    assert ring_data.flattest_code(estimates, "fs") == code


def test_a_corner_without_a_flat_point_gets_codes_four_apart():
    estimates = {**_estimates({c: (60 - c) / 1000 for c in ring_data.COARSE_CODES}, "tt"),
                 **_estimates({c: -0.02 - abs(c - 48) / 1000 for c in ring_data.COARSE_CODES}, "fs")}
    points, design = ring_data.plan(estimates, (0.822, 0.776), ["tt", "fs"])
    every = {}
    for variant in ("tt", "fs"):
        runs = [{p.code for p in points if p.ring == "aux" and p.variant == variant and p.temp == t}
                for t in ring_data.TEMPS]
        every[variant] = sorted(set.intersection(*runs))
    assert design == 60
    assert every == {"tt": [52, 60, 68, 80], "fs": [40, 44, 48, 52, 56, 60, 80]}


def test_period_estimate_between_temperatures():
    estimates = {Point("main", "tt", 20, None, 0.8, 0.8): (300.0, 40.0, None),
                 Point("main", "tt", 80, None, 0.8, 0.8): (270.0, 40.0, None)}
    period = ring_data.estimated_period(estimates, Point("main", "tt", 50, None, 0.8, 0.8))
    assert period == pytest.approx(1e-6 / math.sqrt(300.0 * 270.0))


def test_frequency_estimated_between_temperatures_that_reach_the_code():
    records = [Record("aux", "tt", t, c, 0.8, 0.8, 8.0, mhz, 5.0)
               for t, c, mhz in ((60, 96, 20.0), (60, 112, 25.0), (70, 55, 12.0), (70, 63, 14.0),
                                 (80, 96, 22.0), (80, 112, 28.0))]
    table = ring_data.Table(records, "aux", "tt")
    assert ring_data.estimated_mhz(table, 70, 104) == pytest.approx(math.sqrt(table.mhz(60, 104) * table.mhz(80, 104)))
    assert ring_data.estimated_mhz(table, 70, 60) == pytest.approx(table.mhz(70, 60))
    with pytest.raises(DataError, match="both sides"):
        ring_data.estimated_mhz(table, 80, 60)


@pytest.mark.parametrize("line, expected", [("pmos", (0.812, 1.8)), ("nmos", (0.0, 0.786))])
def test_one_starver_on_the_line_and_the_other_fully_on(line, expected):
    assert ring_data.line_biases(line, ring_data.SIZED_CODE + 4, 0.822, 0.776) == pytest.approx(expected)


def test_an_unknown_starver_line_fails():
    with pytest.raises(DataError, match="no starver line"):
        ring_data.line_biases("both", 80, 0.822, 0.776)
