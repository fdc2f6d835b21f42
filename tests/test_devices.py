from pathlib import Path

import numpy as np
import pytest

from embers import devices, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "devices"
SWEEPS = ROOT / "design" / "devices"
GRID = devices.gate_grid()
KELVINS = np.array(devices.TEMPS) + devices.KELVIN


def synthetic(model):
    return model.current(GRID[:, None], KELVINS[None, :])


# SWEEP FILES
def test_committed_sweeps_read():
    table = devices.read(devices.sweep_path(SWEEPS, "pfet_01v8_lvt"))
    assert set(table) == {(c, l) for c in devices.CORNERS for l in devices.lengths("pfet_01v8_lvt")}
    assert table[("tt", 2.0)].shape == (GRID.size, len(devices.TEMPS))


def test_one_block_reads():
    table = devices.read(CASES / "one_block.csv")
    assert list(table) == [("tt", 0.35)]


@pytest.mark.parametrize("case, message", [
    ("absent.csv", "cannot read"),
    ("truncated.csv", "incomplete"),
    ("garbled.csv", "fields"),
    ("no_header.csv", "generator's line"),
    ("negative.csv", "not positive"),
])
def test_bad_sweep_fails(case, message):
    with pytest.raises(devices.DeviceError, match=message):
        devices.read(CASES / case)


def test_write_then_read_round_trip(tmp_path):
    model = devices.Model(1.4, 0.5, 1.2e-3, 1.6, 2e-7)
    table = {("ss", 1.0): synthetic(model)}
    devices.write(tmp_path / "x.csv", table)
    back = devices.read(tmp_path / "x.csv")
    assert np.allclose(back[("ss", 1.0)], table[("ss", 1.0)], rtol=1e-6)


# FIT
def test_fit_recovers_known_parameters():
    model = devices.Model(1.4, 0.5, 1.2e-3, 1.6, 2e-7)
    fit = devices.fit(GRID, devices.TEMPS, synthetic(model))
    got = fit.model
    assert got.n == pytest.approx(1.4, rel=1e-4)
    assert got.vth0 == pytest.approx(0.5, abs=1e-5)
    assert got.alpha_v == pytest.approx(1.2e-3, rel=1e-4)
    assert got.alpha_mu == pytest.approx(1.6, rel=1e-4)
    assert got.i0 == pytest.approx(2e-7, rel=1e-4)
    assert fit.rms < 1e-6


def test_fit_reports_its_residual():
    model = devices.Model(1.4, 0.5, 1.2e-3, 1.6, 2e-7)
    currents = synthetic(model) * (1 + 0.01 * np.cos(np.arange(GRID.size)))[:, None]
    fit = devices.fit(GRID, devices.TEMPS, currents)
    assert 0.003 < fit.rms < 0.011
    assert fit.rms <= fit.worst < 0.02


def test_fit_refuses_a_sweep_of_the_wrong_shape():
    with pytest.raises(devices.DeviceError, match="expected"):
        devices.fit(GRID, devices.TEMPS, np.ones((GRID.size, 3)))


def test_fit_refuses_a_sweep_outside_its_window():
    with pytest.raises(devices.DeviceError, match="fit window"):
        devices.fit(GRID, devices.TEMPS, np.full((GRID.size, len(devices.TEMPS)), 1e-3))


# NGSPICE
def test_sweep_netlist_runs_and_matches_the_committed_file(tmp_path):
    raw = spice.run(devices.sweep_netlist("pfet_01v8_lvt", 2.0, "tt"), tmp_path)
    fresh = devices._currents(raw, devices.TEMPS)
    committed = devices.read(devices.sweep_path(SWEEPS, "pfet_01v8_lvt"))[("tt", 2.0)]
    assert np.allclose(fresh, committed, rtol=1e-5)


def test_a_failing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run("broken\nxm d g 0 0 sky130_fd_pr__nofet w=1 l=1\n.op\n.end\n", tmp_path)


def test_no_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.NGspiceSimulator, "is_available", classmethod(lambda cls: False))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(devices.sweep_netlist("pfet_01v8_lvt", 2.0, "tt"), tmp_path)


def test_unknown_kit_fails(monkeypatch):
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.models("nokit", "tt")


def test_reuse_runs_again_over_an_unreadable_raw_file(tmp_path, monkeypatch):
    netlist = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.op\n.end\n"
    tmp_path.joinpath("run.sp").write_text(netlist)
    tmp_path.joinpath("run.raw").write_text("Title: cut short\n")
    monkeypatch.setattr(spice, "reuse", True)
    raw = spice.run(netlist, tmp_path)
    assert float(raw.get_trace("v(b)").get_wave()[0]) == pytest.approx(0.75)
