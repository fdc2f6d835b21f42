from pathlib import Path

import pytest

from embers import ring_model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "main_ring"
DESIGN = ROOT / "design" / "main_ring"


# CANDIDATES
@pytest.mark.parametrize("fields, message", [
    (("nofl", "starved", 0.42, 0.5, 15), "flavour"),
    (("lvt", "starving", 0.42, 0.5, 15), "cell"),
    (("lvt", "starved", 0.41, 0.5, 15), "width"),
    (("lvt", "starved", 0.42, 0.3, 15), "length"),
    (("lvt", "starved", 0.42, 0.5, 14), "odd"),
    (("lvt", "starved", 0.42, 0.5, 1), "odd"),
])
def test_a_ring_outside_the_kit_fails(fields, message):
    with pytest.raises(ring_model.RingError, match=message):
        ring_model.Ring(*fields)


def test_shortest_standard_length_is_allowed():
    assert ring_model.Ring("svt", "inverter", 0.42, 0.15, 15).name == "svt_inverter_w0.42_l0.15_n15"


@pytest.mark.parametrize("cell, devices", [("starved", 4), ("inverter", 2)])
def test_netlist_holds_the_cell_and_the_nand(cell, devices):
    text = ring_model.netlist(ring_model.Ring("lvt", cell, 0.42, 0.5, 9))
    stage = text.split(".subckt ring_stage")[1].split(".ends")[0]
    assert stage.count("sky130_fd_pr__") == devices
    assert text.startswith(".subckt ember_ring_main EN T8 T7 T6 T5 T4 T3 T2 T1 T0 VREG VSS")
    assert text.count("ring_stage\n") == 8
    assert "x0 EN T8 T0 VREG VSS ring_nand" in text
    assert "W=0.84" in stage and "W=0.42" in stage


def test_grid_holds_both_flavours_cells_and_stage_counts():
    rings = ring_model.grid()
    assert {r.flavour for r in rings} == set(ring_model.FLAVOURS)
    assert {r.cell for r in rings} == set(ring_model.CELLS)
    assert {r.stages for r in rings} == {9, 15, 21}
    assert len(set(rings)) == len(rings)


# DRIVE SWEEPS
def test_one_drive_sweep_reads():
    tables = ring_model.read_drive(CASES / "drive_one.csv")
    assert list(tables) == [("nfet_01v8", "single", 0.15, 0.9)]
    assert tables[("nfet_01v8", "single", 0.15, 0.9)].shape == (len(ring_model.DRIVE_GATES), len(ring_model.DRIVE_TEMPS))


@pytest.mark.parametrize("case, message", [
    ("absent.csv", "cannot read"),
    ("drive_incomplete.csv", "incomplete"),
    ("drive_negative.csv", "not positive"),
    ("drive_garbled.csv", "not numeric"),
    ("drive_no_header.csv", "not a drive sweep file"),
    ("drive_unknown_device.csv", "no swept device"),
    ("drive_empty.csv", "not a drive sweep file"),
])
def test_bad_drive_sweep_fails(case, message):
    with pytest.raises(ring_model.RingError, match=message):
        ring_model.read_drive(CASES / case)


def test_drive_law_returns_the_swept_currents():
    tables = ring_model.read_drive(DESIGN / "drive.csv")
    drive = ring_model.Drive(tables, "nfet_01v8_lvt", "stack", 0.5)
    table = tables[("nfet_01v8_lvt", "stack", 0.5, 0.9)]
    row = ring_model.DRIVE_GATES.index(1.8)
    for column, temp in enumerate(ring_model.DRIVE_TEMPS):
        assert drive.current(1.8, 0.9, temp) == pytest.approx(table[row, column], rel=0.01)


@pytest.mark.parametrize("gate, drain, temp, inside", [
    (0.7, 0.7, 20, True), (1.9, 2.0, 80, True),
    (0.69, 0.9, 50, False), (1.91, 0.9, 50, False), (1.8, 0.69, 50, False), (1.8, 2.01, 50, False),
    (1.8, 0.9, 19.9, False), (1.8, 0.9, 80.1, False),
])
def test_drive_just_outside_the_sweeps_fails(gate, drain, temp, inside):
    drive = ring_model.Drive(ring_model.read_drive(DESIGN / "drive.csv"), "pfet_01v8", "single", 0.5)
    if inside:
        assert drive.current(gate, drain, temp) > 0
    else:
        with pytest.raises(ring_model.RingError, match="outside"):
            drive.current(gate, drain, temp)


def test_drive_without_its_sweep_fails():
    with pytest.raises(ring_model.RingError, match="no drive sweep"):
        ring_model.Drive(ring_model.read_drive(CASES / "drive_one.csv"), "nfet_01v8", "single", 0.15)


# PERIOD BEND
def quadratic(kappa, temps=ring_model.GRID_TEMPS, slope=1e-3):
    return {t: 1 / (1 + slope * ((t - ring_model.T0) + kappa * (t - ring_model.T0) ** 2)) for t in temps}


@pytest.mark.parametrize("kappa", [2e-4, -1e-4])
def test_bend_of_a_quadratic_period(kappa):
    errors = ring_model.bend(quadratic(kappa))
    for t, error in errors.items():
        d, d1 = t - ring_model.T0, ring_model.T1 - ring_model.T0
        assert error == pytest.approx(kappa * d * (d - d1) / (1 + kappa * d1), abs=1e-9)
    assert ring_model.kappa(errors) == pytest.approx(kappa, rel=1e-6)


def test_a_straight_period_has_no_bend():
    assert all(abs(e) < 1e-9 for e in ring_model.bend(quadratic(0.0)).values())


@pytest.mark.parametrize("temps", [(20, 25, 40, 80), (20, 40, 70, 80)])
def test_bend_needs_t0_and_t1(temps):
    with pytest.raises(ring_model.RingError, match="to place the period's line"):
        ring_model.bend(quadratic(1e-4, temps=temps))


def test_kappa_needs_three_temperatures():
    with pytest.raises(ring_model.RingError, match="curvature"):
        ring_model.kappa({})


@pytest.mark.parametrize("errors", [{20: 0.1, 80: -0.2}, {20: -0.2, 80: 0.1}])
def test_worst_takes_the_larger_size_in_either_order(errors):
    assert ring_model.worst(errors) == -0.2


def test_worst_of_nothing_fails():
    with pytest.raises(ring_model.RingError):
        ring_model.worst({})


# RUN FILES
def test_one_ring_reads():
    runs = ring_model.read_runs(CASES / "grid_one.csv")
    assert len(runs) == 7
    assert {r.ring for r in runs} == {ring_model.Ring("lvt", "inverter", 0.42, 0.35, 15)}


@pytest.mark.parametrize("case, message", [
    ("absent.csv", "cannot read"),
    ("grid_garbled.csv", "garbled"),
    ("grid_negative.csv", "no usable"),
    ("grid_no_header.csv", "not a ring run file"),
    ("grid_repeated.csv", "repeats"),
    ("grid_truncated.csv", "fields"),
    ("grid_unknown_flavour.csv", "garbled"),
    ("grid_nan_temperature.csv", "no usable"),
    ("grid_empty.csv", "not a ring run file"),
])
def test_bad_run_file_fails(case, message):
    with pytest.raises(ring_model.RingError, match=message):
        ring_model.read_runs(CASES / case)


def test_write_then_read_round_trip(tmp_path):
    runs = ring_model.read_runs(CASES / "grid_one.csv")
    ring_model.write_runs(tmp_path / "runs.csv", runs, "a test")
    assert ring_model.read_runs(tmp_path / "runs.csv") == sorted(runs, key=lambda r: r.temp)


# SURROGATE
def test_surrogate_returns_the_grid_at_its_own_points():
    runs = ring_model.read_runs(DESIGN / "grid.csv")
    surrogate = ring_model.Surrogate(runs)
    table = ring_model.bends(runs)
    for candidate in (ring_model.Ring("lvt", "starved", 0.42, 0.7, 15), ring_model.Ring("svt", "inverter", 0.84, 1.4, 15)):
        for corner, errors in surrogate.errors(candidate).items():
            for temp, error in errors.items():
                assert error == pytest.approx(table[(candidate, corner)][temp], abs=1e-9)


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_surrogate_worst_takes_the_larger_corner_in_either_order(monkeypatch, order):
    surrogate = ring_model.Surrogate(ring_model.read_runs(DESIGN / "grid.csv"))
    errors = {order[0]: {80: 0.1}, order[1]: {80: -0.25}}
    monkeypatch.setattr(surrogate, "errors", lambda candidate: errors)
    assert surrogate.worst(ring_model.Ring("lvt", "starved", 0.42, 0.7, 15)) == 0.25


def test_surrogate_with_a_temperature_missing_fails():
    runs = [r for r in ring_model.read_runs(DESIGN / "grid.csv") if not (r.ring.length == 1.0 and r.temp == 40)]
    with pytest.raises(ring_model.RingError, match="temperatures"):
        ring_model.Surrogate(runs)


def test_surrogate_without_enough_rings_fails():
    runs = [r for r in ring_model.read_runs(DESIGN / "grid.csv") if not (r.ring.flavour == "svt" and r.ring.cell == "starved")]
    with pytest.raises(ring_model.RingError, match="too few"):
        ring_model.Surrogate(runs)


def test_surrogate_with_a_corner_missing_fails():
    runs = [r for r in ring_model.read_runs(DESIGN / "grid.csv") if not (r.ring.length == 0.5 and r.variant == "sf")]
    with pytest.raises(ring_model.RingError, match="at sf"):
        ring_model.Surrogate(runs)


# RING MODEL
@pytest.fixture(scope="module")
def model():
    return ring_model.Model(ring_model.read_drive(DESIGN / "drive.csv"), ring_model.thresholds(ROOT / "design" / "devices"))


@pytest.mark.parametrize("length, inside", [(0.35, True), (1.4, True), (1.41, False)])
def test_model_length_just_outside_the_sweeps_fails(model, length, inside):
    candidate = ring_model.Ring("lvt", "starved", 0.42, length, 15)
    if inside:
        assert all(current > 0 for current in model.currents(candidate, 50))
    else:
        with pytest.raises(ring_model.RingError, match="outside"):
            model.currents(candidate, 50)


def test_model_without_a_capacitance_fit_fails(model):
    with pytest.raises(ring_model.RingError, match="capacitance fit"):
        model.mhz(ring_model.Ring("lvt", "starved", 0.42, 0.7, 15), 50)


def test_capacitance_fit_needs_three_rings(model):
    runs = [r for r in ring_model.read_runs(DESIGN / "grid.csv") if r.ring.length == 0.35]
    with pytest.raises(ring_model.RingError, match="too few"):
        ring_model.fit_capacitance(model, runs, "lvt", "starved")


@pytest.mark.parametrize("length, nearest", [(0.7, 0.5), (0.75, 1.0), (1.4, 1.0), (1.45, 2.0)])
def test_threshold_takes_the_nearest_swept_length_either_side(model, length, nearest):
    assert model.threshold("nfet_01v8_lvt", length, 25) == model.thresholds[("nfet_01v8_lvt", nearest)].vth(25 + 273.15)
