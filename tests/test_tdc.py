import math

import pytest

from embers import tdc


# RESOLUTION
def test_lsb_is_one_over_codes_and_tc():
    assert tdc.lsb(15, 1000 / 6, -0.002) == pytest.approx(0.1)


def test_window_holds_the_design_lsb():
    window = tdc.window(15, -0.002, 50.0)
    assert tdc.lsb(15, 50e6 * window, -0.002) == pytest.approx(tdc.DESIGN_LSB)
    assert window == pytest.approx(1 / (30 * 0.1 * 0.002) / 50e6)


def test_a_window_just_short_misses_the_lsb():
    periods = tdc.periods_for(15, 0.002)
    assert tdc.lsb(15, periods * 0.999, 0.002) > tdc.DESIGN_LSB
    assert tdc.lsb(15, periods * 1.001, 0.002) < tdc.DESIGN_LSB


def test_sign_of_tc_does_not_matter():
    assert tdc.lsb(9, 100, 0.003) == tdc.lsb(9, 100, -0.003)


def test_two_truncations_stay_within_one_lsb():
    figures = tdc.truncations(15, 200, -0.002)
    step = tdc.lsb(15, 200, -0.002)
    assert figures["worst"] == pytest.approx(step)
    assert figures["rms"] == pytest.approx(step / math.sqrt(6))


# COUNTER
@pytest.mark.parametrize("periods, bits", [(1, 2), (255, 9), (256, 10), (256.9, 10)])
def test_counter_bits_hold_the_window_and_a_margin(periods, bits):
    assert tdc.counter_bits(periods) == bits


# INPUTS
@pytest.mark.parametrize("call", [
    lambda: tdc.lsb(14, 100, 0.002),
    lambda: tdc.lsb(1, 100, 0.002),
    lambda: tdc.lsb(True, 100, 0.002),
    lambda: tdc.lsb(15, 100, 0.0),
    lambda: tdc.lsb(15, 100, math.nan),
    lambda: tdc.lsb(15, 0, 0.002),
    lambda: tdc.window(15, 0.002, 0.0),
    lambda: tdc.periods_for(15, 0.002, 0.0),
    lambda: tdc.counter_bits(0),
])
def test_garbled_input_fails(call):
    with pytest.raises(tdc.TdcError):
        call()
