import math

DESIGN_LSB = 0.1
LIMIT_LSB = 0.5

# The calibration's window, from attempt 2 of the calibration study on the matched ring.
T_CAL = 5.51e-3


class TdcError(Exception):
    pass


def _check(stages, tc):
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 3 or stages % 2 == 0:
        raise TdcError("the stage count must be an odd whole number of 3 or more")
    if not (math.isfinite(tc) and tc != 0):
        raise TdcError(f"the ring's TC {tc!r} cannot set a resolution")


def codes(stages, periods):
    """Codes in a window of the given periods: 2N a period."""
    return 2 * stages * periods


def lsb(stages, periods, tc):
    """The calibrated LSB in C, 1 / (2 N n |TC|), with TC the fractional change of frequency per C."""
    _check(stages, tc)
    if not periods > 0:
        raise TdcError("a window needs a positive count of periods")
    return 1 / (codes(stages, periods) * abs(tc))


def periods_for(stages, tc, resolution=DESIGN_LSB):
    """The fewest periods whose LSB is resolution or finer."""
    _check(stages, tc)
    if not resolution > 0:
        raise TdcError("the resolution must be positive")
    return 1 / (2 * stages * resolution * abs(tc))


def window(stages, tc, mhz, resolution=DESIGN_LSB):
    """T_w in s for the resolution at a ring frequency in MHz."""
    if not mhz > 0:
        raise TdcError("the ring's frequency must be positive")
    return periods_for(stages, tc, resolution) / (mhz * 1e6)


def truncations(stages, periods, tc):
    """The two truncations of a reading, in C: the start phase and the end phase each lose up to one code,
    so the reading is off by less than one LSB either way, with an rms of one LSB over the root of six."""
    step = lsb(stages, periods, tc)
    return {"worst": step, "rms": step / math.sqrt(6)}


def counter_bits(periods):
    """Bits of a counter that holds the periods of one window, and one bit of margin."""
    if not periods > 0:
        raise TdcError("a window needs a positive count of periods")
    return math.ceil(math.log2(math.floor(periods) + 1)) + 1
