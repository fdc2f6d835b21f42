import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from embers import auxiliary, ldo, loop, sizing, spice
from embers.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ldo"
SWEEPS = ROOT / "design" / "ldo" / "devices.csv"
TRIM = ROOT / "design" / "ldo" / "reference.csv"
SIZING = ROOT / "design" / "sizing.toml"


@pytest.fixture(scope="module")
def data():
    return ldo.read(SWEEPS)


@pytest.fixture(scope="module")
def design(data):
    return ldo.design(data, sizing.read(SIZING)["ldo"], ldo.read_trim(TRIM))


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ldo_netlist")
    return auxiliary.netlist(sizing.read(SIZING), folder, "ember_ldo")


def ngspice(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=300)
    assert result.returncode == 0, result.stdout[-800:]
    figures = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                pass
    return figures


def circuit(netlist, process, temp, vin, load="0"):
    return [
        "ember_ldo at one point",
        spice.models("sky130A", process),
        f".include {netlist}",
        f".temp {temp}",
        f"vin vin 0 {vin}",
        f"iload vreg 0 {load}",
        "x1 vin vreg 0 ember_ldo",
        ".nodeset v(vreg)=1.8",
    ]


# SWEEPS
def test_committed_sweeps_read(data):
    for corner in ldo.CORNERS:
        assert data.current("pass", corner, 1.5) > data.current("pass", corner, 1.0) > 0
        assert 0.4 < data.vbe(corner, 100e-9) < 0.8


def test_missing_sweeps_fail():
    with pytest.raises(ldo.LdoError, match="cannot read"):
        ldo.read(CASES / "absent.csv")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[1:], "generator's line"),
    (lambda lines: lines[:2] + ["tt,pass,1,0.00,not-a-number"] + lines[3:], "not a number"),
    (lambda lines: lines[:2] + ["tt,pass,1"] + lines[3:], "garbled"),
    (lambda lines: [line for line in lines if not line.startswith("ss,pnp,")], "pnp sweep at ss"),
    (lambda lines: [line for line in lines if not line.startswith("ff,input,1,2.5")], "cut short"),
    (lambda lines: [line for line in lines if not line.startswith("tt,res_high_po_0p35")], "no res_high_po_0p35 at tt"),
])
def test_garbled_sweeps_fail(tmp_path, edit, message):
    path = tmp_path / "devices.csv"
    path.write_text("\n".join(edit(SWEEPS.read_text().splitlines())) + "\n")
    with pytest.raises(ldo.LdoError, match=message):
        ldo.read(path)


def test_current_outside_the_sweep_fails(data):
    highest = data.current("pass", "ss", ldo.GATE_STOP)
    assert data.drive("pass", "ss", highest * 0.999) < ldo.GATE_STOP
    with pytest.raises(ldo.LdoError, match="never carries"):
        data.drive("pass", "ss", highest * 1.001)


# DRIFT
def test_drift_of_a_known_curve():
    temps = np.arange(20, 81, 5.0)
    volts = 1.8 * (1 + 3e-6 * (temps - 50) + 0.05e-6 * (temps - 50) ** 2)
    slope, curvature, middle = ldo.drift(temps, volts)
    assert slope == pytest.approx(3.0, rel=1e-6)
    assert curvature == pytest.approx(0.05, rel=1e-6)
    assert middle == pytest.approx(1.8)


@pytest.mark.parametrize("temps, volts", [([20, 80], [1.8, 1.8]), ([20, 50, 80], [1.8, float("nan"), 1.8]),
                                          ([20, 50, 80], [1.8, 0.0, 1.8]), ([20, 50, 80], [1.8, 1.8])])
def test_drift_of_a_broken_run_fails(temps, volts):
    with pytest.raises(ldo.LdoError, match="three or more"):
        ldo.drift(temps, volts)


# TRIM
def test_trim_just_within_its_targets_reads():
    assert ldo.read_trim(CASES / "trim_within.csv") == (620.0, 1280.0)


@pytest.mark.parametrize("case, message", [
    ("trim_slope_past.csv", "not trimmed"),
    ("trim_curvature_past.csv", "not trimmed"),
    ("trim_garbled.csv", "garbled"),
    ("trim_no_base.csv", "no base run"),
    ("trim_no_header.csv", "generator's line"),
    ("absent.csv", "cannot read"),
])
def test_bad_trim_fails(case, message):
    with pytest.raises(ldo.LdoError, match=message):
        ldo.read_trim(CASES / case)


def test_committed_trim_is_the_sized_one():
    sizes = sizing.read(SIZING)["ldo"]
    assert (sizes["output_xhigh"]["l"], sizes["output_high"]["l"]) == ldo.read_trim(TRIM)


# DESIGN
def test_pass_device_meets_its_margin_and_no_more(data, design):
    load = ldo.MARGIN * ldo.LOAD
    width = design.sizes["pass"]["w"]
    assert design.pass_current >= load
    narrower = data.current("pass", "ss", design.drive, ldo.SWEEPS["pass"][3][0]) * (width - 0.1)
    assert narrower < load


def test_divider_draws_its_limit_at_most(design):
    assert design.divider <= ldo.DIVIDER_MAX * 1.0001
    assert design.divider > 0.95 * ldo.DIVIDER_MAX


def test_budget_stays_within_the_quiescent_row(design):
    assert sum(design.budget.values()) < 2e-6
    assert set(design.budget) == {"reference", "cascode bias", "amplifier", "follower", "bleeder", "divider"}


def test_loop_is_faster_and_its_output_pole_moves_two_decades_with_load(design):
    idle, loaded = design.loops[0.0], design.loops[ldo.LOAD]
    assert loaded.unity > 10 * idle.unity
    assert loaded.output_pole > 10 * idle.output_pole
    assert idle.margin > 45 and loaded.margin > 45


def test_loop_without_a_crossing_fails(data, design):
    sizes = {**design.sizes, "miller": {"w": 1e-6, "l": 1e-6}}
    with pytest.raises(ldo.LdoError, match="never crosses unity"):
        ldo.loop(data, sizes, 0.0)


def test_size_fails_without_an_ldo_table(tmp_path, capsys):
    edited = tmp_path / "sizing.toml"
    edited.write_text(SIZING.read_text().split("\n[ldo]")[0] + "\n")
    assert main(["ldo", "--sizing", str(edited)]) == 1
    assert "no [ldo] table" in capsys.readouterr().err


def test_sizing_refuses_a_bad_ldo_entry(tmp_path):
    edited = tmp_path / "sizing.toml"
    edited.write_text(SIZING.read_text().replace('pass = { model = "pfet_g5v0d10v5", w',
                                                 'pass = { model = "pfet_g5v0d10v5", w = -1, x'))
    with pytest.raises(sizing.SizingError, match=r"\[ldo\]"):
        sizing.read(edited)


# AGAINST NGSPICE
def test_quiescent_current_within_20_percent_of_ngspice(netlist, design, tmp_path):
    deck = circuit(netlist, "tt", 27, 3.3) + [".control", "set num_threads=1", "op",
                                                "let iq = -i(vin)", "print iq", ".endc", ".end", ""]
    simulated = ngspice("\n".join(deck), tmp_path)["iq"]
    assert sum(design.budget.values()) == pytest.approx(simulated, rel=0.2)


def test_reference_within_5_mv_of_ngspice(netlist, design, tmp_path):
    deck = circuit(netlist, "tt", 27, 3.3) + [".control", "set num_threads=1", "op",
                                                "let vref = v(x1.vref)", "print vref", ".endc", ".end", ""]
    assert ngspice("\n".join(deck), tmp_path)["vref"] == pytest.approx(design.vref["tt"], abs=5e-3)


def test_output_pole_within_half_and_double_of_ngspice(netlist, design, tmp_path):
    deck = circuit(netlist, "tt", 27, 3.3) + [".control", "set num_threads=1", "op", "let gate = v(x1.gate)",
                                                "let amp = v(x1.amp)", "print gate amp", ".endc", ".end", ""]
    point = ngspice("\n".join(deck), tmp_path / "op")
    forced = circuit(netlist, "tt", 27, 3.3) + [
        f"vgate x1.gate 0 dc {point['gate']:.6f} ac 1",
        f"vamp x1.amp 0 dc {point['amp']:.6f}",
        ".control", "set num_threads=1", "ac dec 50 1 1e8", "let g = abs(v(vreg))",
        "meas ac g0 find g at=1", "let g3 = g0 / sqrt(2)", "meas ac pole when g=g3 fall=1", ".endc", ".end", ""]
    simulated = ngspice("\n".join(forced), tmp_path / "ac")["pole"]
    assert 1 / 1.5 < design.loops[0.0].output_pole / simulated < 1.5


def test_pass_current_at_the_drive_within_10_percent_of_ngspice(design, tmp_path):
    entry = design.sizes["pass"]
    deck = [
        "pass device at the reachable drive",
        spice.models("sky130A", "ss"),
        ".temp 20",
        f"vd d 0 {ldo.VREG - ldo.VIN_LOW}",
        f"vg g 0 {-design.drive:.4f}",
        f"xm d g 0 0 sky130_fd_pr__{entry['model']} w={entry['w']} l={entry['l']} nf={entry['nf']}",
        ".control", "set num_threads=1", "op", "let id = i(vd)", "print id", ".endc", ".end", ""]
    simulated = ngspice("\n".join(deck), tmp_path)["id"]
    assert design.pass_current == pytest.approx(simulated, rel=0.1)
    assert simulated > ldo.LOAD
    assert math.isclose(ldo.MARGIN * ldo.LOAD, 62.5e-6)


# SCHEMATIC
def test_schematic_is_its_generator_output(tmp_path):
    script = tmp_path / "ember_ldo.py"
    script.write_text((ROOT / "xschem" / "ember_ldo.py").read_text())
    subprocess.run(["python3", str(script)], check=True, capture_output=True)
    assert (tmp_path / "ember_ldo.sch").read_text() == (ROOT / "xschem" / "ember_ldo.sch").read_text()


def test_schematic_netlists_every_ldo_size(netlist):
    text = Path(netlist).read_text()
    sizes = sizing.read(SIZING)["ldo"]
    assert f"sky130_fd_pr__pfet_g5v0d10v5 L={sizes['pass']['l']} W={sizes['pass']['w']} " in text
    assert f"m={sizes['pnp_ratio']} " in text and f"m={sizes['decoupling']['count']}" in text
    assert "tcleval" not in text and "?" not in text


def test_unity_gain_within_half_and_double_of_ngspice(netlist, design, tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(spice.models("sky130A", "tt") + "\n.temp 27\n")
    for name, value in (("DIR", tmp_path), ("HEADER", header), ("NETLIST", netlist), ("VDD", "3.3"), ("ILOAD", "0")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    simulated = loop.bench()
    assert 1 / 1.5 < design.loops[0.0].unity / simulated.ugf_hz < 1.5
    assert simulated.pm_deg > 45


# DECK RUNNER
def test_printed_number_reads_the_one_value():
    assert ldo.printed_number("Circuit: ldo\nvreg = 1.80125\n", "here") == pytest.approx(1.80125)


@pytest.mark.parametrize("text, message", [
    ("Circuit: ldo\n", "printed 0 numbers"),
    ("vreg = 1.8\nvref = 1.2\n", "printed 2 numbers"),
    ("vreg = 1.8V?\n", "printed '1.8V\\?'"),
])
def test_printed_number_refuses_none_two_or_garbled(text, message):
    with pytest.raises(ldo.LdoError, match=message):
        ldo.printed_number(text, "here")


def test_deck_runner_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ldo.LdoError, match="not on PATH"):
        ldo.run_decks({"one": "* empty\n.end\n"}, tmp_path, ldo.printed_number, threads=1)


def test_deck_runner_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(ldo.LdoError, match="ngspice failed"):
        ldo.run_decks({"one": "* bad\nX1 a b nosuchcell\n.end\n"}, tmp_path, ldo.printed_number, threads=1)
