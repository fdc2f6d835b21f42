import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from embers import loop

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "loop"

# The known loop's DC gain is gain * rl / (rs + rl) = 25/3 in both directions, with poles at 1 and 20 kHz.
KNOWN_GAIN = 25 / 3
KNOWN_POLES_HZ = (1e3, 20e3)


def known_gain(frequency):
    s = 2j * np.pi * np.asarray(frequency)
    return KNOWN_GAIN / np.prod([1 + s / (2 * np.pi * pole) for pole in KNOWN_POLES_HZ], axis=0)


def crossing(dc, a, b):
    """Where dc / |(1 + jf/a)(1 + jf/b)| falls to 1."""
    return math.sqrt(np.roots([1 / (a * a * b * b), 1 / a**2 + 1 / b**2, 1 - dc**2]).real.max())


def known_loop(folder, amplifier, rs, rl):
    deck = "\n".join([
        "known loop",
        f".include {CASES / 'known_loop.cir'}",
        f"x1 0 known_loop gain={amplifier} rs={rs} rl={rl}",
        loop.injection("x1.fb", "x1.fbp"),
        ".end",
    ])
    return loop.simulate(deck, folder, "x1.fb", "x1.fbp")


# KNOWN LOOP
@pytest.mark.parametrize("amplifier, rs, rl, tv_dc, ti_dc", [
    (10, "1k", "5k", 10 + 1 / 5, 11 * 5),
    (50, "5k", "1k", 50 + 5, 51 / 5),
])
def test_known_loop_from_either_side(tmp_path, amplifier, rs, rl, tv_dc, ti_dc):
    frequency, tv, ti = known_loop(tmp_path, amplifier, rs, rl)
    exact = known_gain(frequency)
    measured = loop.loop_gain(tv, ti)

    assert tv[0].real == pytest.approx(tv_dc, rel=1e-6)
    assert ti[0].real == pytest.approx(ti_dc, rel=1e-6)
    assert np.abs(np.abs(measured / exact) - 1).max() < 0.01
    assert np.degrees(np.abs(np.angle(measured / exact))).max() < 1

    # Tv alone is well off
    assert np.abs(np.abs(tv / exact) - 1).max() > 0.2

    a, b = KNOWN_POLES_HZ
    ugf = crossing(KNOWN_GAIN, a, b)
    result = loop.margins(frequency, measured)
    assert result.pm_deg == pytest.approx(180 - math.degrees(math.atan(ugf / a) + math.atan(ugf / b)), abs=1)
    assert result.ugf_hz == pytest.approx(ugf, rel=0.01)
    assert result.gain_db == pytest.approx(20 * math.log10(KNOWN_GAIN), rel=0.01)


def test_loop_gain_of_a_loaded_amplifier():
    """An amplifier of gain a drives fb through zs, and the gate on fbp loads it with zl."""
    a, zs, zl = 40 - 3j, 2 + 1j, 7 - 5j
    tv = a + zs / zl
    ti = (1 + a) * zl / zs
    assert loop.loop_gain(tv, ti) == pytest.approx(a * zl / (zs + zl))


def test_current_run_must_hold_the_probe(tmp_path):
    known_loop(tmp_path, 10, "1k", "5k")
    voltage = tmp_path / loop.RAWS[0]
    with pytest.raises(loop.LoopError, match="probe carried AC"):
        loop.ratios(voltage, voltage, "x1.fb", "x1.fbp")


@pytest.mark.parametrize("case", ["garbled.raw", "empty.raw", "absent.raw"])
def test_unreadable_result_fails(tmp_path, case):
    known_loop(tmp_path, 10, "1k", "5k")
    with pytest.raises(loop.LoopError, match="not a readable"):
        loop.ratios(CASES / case, tmp_path / loop.RAWS[1], "x1.fb", "x1.fbp")


def test_failed_simulation_fails(tmp_path):
    deck = "\n".join(["no loop", "r1 a 0 1k", loop.injection("x1.fb", "x1.fbp"), ".end"])
    with pytest.raises(loop.LoopError, match="ngspice failed"):
        loop.simulate(deck, tmp_path, "x1.fb", "x1.fbp")


# MARGINS
FREQUENCY = np.logspace(-4, 9, 521)


def poles(frequency, dc, *poles_hz):
    s = 2j * np.pi * frequency
    return dc / np.prod([1 + s / (2 * np.pi * pole) for pole in poles_hz], axis=0)


def test_margins_of_two_poles():
    result = loop.margins(FREQUENCY, poles(FREQUENCY, 1000, 10, 1e5))
    ugf = crossing(1000, 10, 1e5)
    assert result.ugf_hz == pytest.approx(ugf, rel=1e-3)
    assert result.pm_deg == pytest.approx(180 - math.degrees(math.atan(ugf / 10) + math.atan(ugf / 1e5)), abs=0.05)
    assert result.gain_db == pytest.approx(60)


@pytest.mark.parametrize("lean", [1e-3, -1e-3])
def test_negative_dc_gain_reads_from_minus_180(lean):
    """T = -K / ((1 - s/w1)(1 + s/w2)) is stable in closed loop for w1 < w2, with PM = atan(wc/w1) - atan(wc/w2)."""
    s = 2j * np.pi * FREQUENCY
    gain = -2000 / ((1 - s / (2 * np.pi * 3)) * (1 + s / (2 * np.pi * 5e4)))
    gain = gain.real + 1j * (gain.imag + lean * np.abs(gain))
    result = loop.margins(FREQUENCY, gain)
    ugf = crossing(2000, 3, 5e4)
    assert result.ugf_hz == pytest.approx(ugf, rel=1e-3)
    assert result.pm_deg == pytest.approx(math.degrees(math.atan(ugf / 3) - math.atan(ugf / 5e4)), abs=0.05)


def test_a_gain_that_never_crosses_fails():
    with pytest.raises(loop.LoopError, match="never crosses 1"):
        loop.margins(FREQUENCY, poles(FREQUENCY, 0.5, 10))
    with pytest.raises(loop.LoopError, match="never crosses 1"):
        loop.margins(FREQUENCY, np.full(FREQUENCY.size, 1e4 + 0j))


def test_two_crossings_fail():
    gain = poles(FREQUENCY, 100, 10) * (1 + 2j * np.pi * FREQUENCY / (2 * np.pi * 1e4)) ** 2
    with pytest.raises(loop.LoopError, match="crosses 1 2 times"):
        loop.margins(FREQUENCY, gain)


def test_a_gain_that_rises_through_one_fails():
    with pytest.raises(loop.LoopError, match="rises through 1"):
        loop.margins(FREQUENCY, 0.5 * (1 + 1j * FREQUENCY / 1e3))


def test_a_sweep_that_misses_dc_fails():
    with pytest.raises(loop.LoopError, match="does not reach DC"):
        loop.margins(FREQUENCY[200:], poles(FREQUENCY[200:], 1e4, 1e-3))


@pytest.mark.parametrize("bad", [np.nan, np.inf, 0])
def test_a_gain_that_is_not_finite_fails(bad):
    gain = poles(FREQUENCY, 1000, 10)
    gain[300] = bad
    with pytest.raises(loop.LoopError, match="not finite"):
        loop.margins(FREQUENCY, gain)


def test_empty_gain_fails():
    with pytest.raises(loop.LoopError, match="two or more points"):
        loop.margins([], [])


# NETLIST
def test_split_moves_only_the_gate():
    text = loop.split_gate((CASES / "one.spice").read_text())
    lines = text.splitlines()
    assert [line.split()[:5] for line in lines if line.startswith("XMN3")] == [["XMN3", "d3", "fbp", "tail", "VSS"]]
    assert "+ pd=" not in text and "nrd='0.29 / W'" in text
    assert "XMX fb d3 VSS VSS" in text
    assert "XRB fb VSS VSS" in text and "XCF VREG fb" in text
    assert "XMN9 d9 fb tail VSS" in text
    assert loop.ports(text) == ["VIN", "VREG", "VSS"]


def test_split_moves_every_finger():
    text = loop.split_gate((CASES / "fingers.spice").read_text())
    assert "X0 d3 fbp tail VSS" in text and "X1 tail fbp d3 VSS" in text
    assert "C0 fb VSS" in text


@pytest.mark.parametrize("case, message", [
    ("none.spice", "no transistor of ember_ldo has its gate on fb"),
    ("two.spice", r"2 transistors .* \(XMN3, XMN5\)"),
    ("missing.spice", "0 definitions of .subckt ember_ldo"),
    ("taken.spice", "already has a net fbp"),
])
def test_split_refuses(case, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.split_gate((CASES / case).read_text())


# BENCH
@pytest.mark.parametrize("text, amperes", [("0", 0), ("50u", 50e-6), ("50uA", 50e-6), ("5e-05", 5e-5),
                                           ("1.5m", 1.5e-3), ("2meg", 2e6), (" 3 ", 3)])
def test_load_current(text, amperes):
    assert loop.amperes(text) == pytest.approx(amperes)


@pytest.mark.parametrize("text", ["", "fifty", "50 u", "-1u"])
def test_load_current_refuses(text):
    with pytest.raises(loop.LoopError):
        loop.amperes(text)


def bench(tmp_path, netlist, **settings):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(CASES / "header.spice"),
                    "SIGNOFF_NETLIST": str(CASES / netlist), "SIGNOFF_VDD": "3.3", "SIGNOFF_ILOAD": "50u"}
    environment |= {f"SIGNOFF_{key.upper()}": value for key, value in settings.items()}
    return subprocess.run([sys.executable, "-m", "embers.loop"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_bench_on_a_stand_in(tmp_path):
    """The stand-in regulates VREG to 1.8 V with a loop gain of gm * rdrain * 2 / 2 = 12 and one pole at 1.59 kHz."""
    done = bench(tmp_path, "stand_in_ldo.spice")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(figures) == ["pm_deg", "ugf_hz", "gain_db"]
    dc = 12
    assert float(figures["gain_db"]) == pytest.approx(20 * math.log10(dc), abs=0.05)
    assert float(figures["ugf_hz"]) == pytest.approx(1591.5 * math.sqrt(dc**2 - 1), rel=0.01)
    assert float(figures["pm_deg"]) == pytest.approx(180 - math.degrees(math.atan(math.sqrt(dc**2 - 1))), abs=1)
    assert "x1 vreg vin 0 ember_ldo" in (tmp_path / "loop.sp").read_text()


@pytest.mark.parametrize("netlist, settings, message", [
    ("missing.spice", {}, "definitions of .subckt ember_ldo"),
    ("stand_in_ldo.spice", {"iload": ""}, "SIGNOFF_ILOAD is not set"),
    ("stand_in_ldo.spice", {"header": str(CASES / "absent.spice")}, "ngspice failed"),
    ("stand_in_ldo.spice", {"vdd": "2.0"}, "VREG sits at 1.56"),
])
def test_bench_fails_loudly(tmp_path, netlist, settings, message):
    done = bench(tmp_path, netlist, **settings)
    assert done.returncode == 1
    assert message in done.stderr and done.stdout == ""
