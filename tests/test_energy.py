import math

import pytest

from embers import energy, tdc


def test_conversion_follows_the_energy_equation():
    found = energy.conversion(15, 100.0, -0.002, 20e-6, 0.0, corner="tt", window=2e-6)
    periods = 100e6 * 2e-6
    charge = (20e-6 + energy.QUIESCENT["tt"]) * (energy.SETTLE["tt"] + 2e-6)
    charge += 2 * energy.FLIP_FLOP * 1.8 * periods + 2 * 16 * energy.LATCH * 1.8
    assert found.nj == pytest.approx(3.3 * charge * 1e9)


def test_a_20_ua_ring_outweighs_the_core_charges():
    found = energy.conversion(15, 60.0, -0.002, 20e-6, 1e-15)
    assert found.ring_nj > found.core_nj
    assert found.window == pytest.approx(tdc.window(15, -0.002, 60.0))


def test_short_circuit_charge_runs_through_settle_and_window():
    base = energy.conversion(15, 60.0, -0.002, 20e-6, 0.0)
    shorted = energy.conversion(15, 60.0, -0.002, 20e-6, 1e-15)
    running = 60e6 * (base.settle + base.window)
    assert shorted.nj - base.nj == pytest.approx(3.3 * 1e-15 * running * 1e9)


def test_each_corner_takes_its_own_settling_and_vin():
    slow = energy.conversion(15, 60.0, -0.002, 20e-6, 0.0, corner="ss_cold")
    fast = energy.conversion(15, 60.0, -0.002, 20e-6, 0.0, corner="ff_hot")
    assert (slow.vin, slow.settle) == (3.0, energy.SETTLE["ss_cold"])
    assert (fast.vin, fast.quiescent) == (3.6, energy.QUIESCENT["ff_hot"])


@pytest.mark.parametrize("arguments", [
    dict(corner="nocorner"),
    dict(ring_amps=math.nan),
    dict(ring_amps=-1e-6),
    dict(window=0.0),
    dict(window=math.inf),
    dict(mhz=math.nan),
    dict(short_per_period=-1e-15),
    dict(vin=0.0),
    dict(vin=math.nan),
    dict(stages=14, window=2e-6),
    dict(tc=0.0, window=2e-6),
])
def test_garbled_input_fails(arguments):
    values = dict(stages=15, mhz=60.0, tc=-0.002, ring_amps=20e-6, short_per_period=0.0)
    values.update(arguments)
    with pytest.raises((energy.EnergyError, tdc.TdcError)):
        energy.conversion(**values)
