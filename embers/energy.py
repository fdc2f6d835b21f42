import math
from dataclasses import dataclass

from embers import sizing, tdc

VIN = 3.3

# LDO SETTLING
# t_s is the time ember_ldo takes to settle within 1 mV after the 0 to 50 uA step, and I_q its current from
# VIN with no load, from the ldo_step and ldo_iq benches on its schematic at each corner.
SETTLE = {"tt": 3.35e-6, "ss_cold": 7.76e-6, "ff_hot": 7.27e-6}
QUIESCENT = {"tt": 1.156e-6, "ss_cold": 1.026e-6, "ff_hot": 1.517e-6}
CORNER_VIN = {"tt": 3.3, "ss_cold": 3.0, "ff_hot": 3.6}

# CORE CHARGES
# Estimates until ember_core is drawn: a static toggle flip-flop switches about 20 fF a clock period and
# the ripple's later bits add as much again, and each latch of the two banks switches about 5 fF when it
# takes its node. Each ring node also carries about 1.5 fF of latch and multiplexer input.
FLIP_FLOP = 20e-15
LATCH = 5e-15
NODE_LOAD_FF = 1.5


class EnergyError(Exception):
    pass


@dataclass(frozen=True)
class Conversion:
    vin: float
    settle: float
    quiescent: float
    window: float
    ring: float
    short: float
    counter: float
    latch: float

    @property
    def ring_nj(self):
        return self.vin * self.ring * (self.settle + self.window) * 1e9

    @property
    def ldo_nj(self):
        return self.vin * self.quiescent * (self.settle + self.window) * 1e9

    @property
    def core_nj(self):
        return self.vin * (self.short + self.counter + self.latch) * 1e9

    @property
    def nj(self):
        return self.ring_nj + self.ldo_nj + self.core_nj


def conversion(stages, mhz, tc, ring_amps, short_per_period, resolution=tdc.DESIGN_LSB, corner="tt", vin=None,
               window=None, vreg=sizing.VREG):
    """E = VIN [(I_ring + I_q)(t_s + T_w) + Q_counter + Q_latch + Q_short], with T_w set for the resolution
    unless given. short_per_period is the ring's short-circuit charge a period in C."""
    if corner not in SETTLE:
        raise EnergyError(f"no LDO settling figure at corner {corner!r}")
    for name, value in (("ring current", ring_amps), ("short-circuit charge", short_per_period), ("frequency", mhz)):
        if not (math.isfinite(value) and value >= 0):
            raise EnergyError(f"the {name} {value!r} is not a usable figure")
    vin = CORNER_VIN[corner] if vin is None else vin
    if not (math.isfinite(vin) and vin > 0):
        raise EnergyError(f"VIN {vin!r} is not a usable supply")
    settle = SETTLE[corner]
    ideal = tdc.window(stages, tc, mhz, resolution)
    window = ideal if window is None else window
    if not (math.isfinite(window) and window > 0):
        raise EnergyError(f"the window {window!r} must be positive and finite")
    periods = mhz * 1e6 * window
    running = mhz * 1e6 * (settle + window)
    return Conversion(vin, settle, QUIESCENT[corner], window, ring_amps,
                      short_per_period * running, 2 * FLIP_FLOP * vreg * periods, 2 * (stages + 1) * LATCH * vreg)
