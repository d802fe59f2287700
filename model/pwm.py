from dataclasses import dataclass, field

import numpy as np


@dataclass
class Parameters:
    c: float                # ramp capacitor, F
    r2: float               # window resistor, ohm
    ib2: float              # window current at the nominal setting, A
    ib3: float              # integrator current at the nominal setting, A
    v0: float               # pedestal, V
    restart: float          # step of the ramp above v0 as the switch opens, V
    reset: float            # switch closed, s
    enable: float           # switch opening to pwm rising, s
    ea_gain: float          # error amplifier open-loop gain, V/V
    ea_offset: float        # error amplifier input offset, V
    trip_slopes: np.ndarray = field(default_factory=lambda: np.ones(1))        # ramp slopes, V/s
    trip_delays: np.ndarray = field(default_factory=lambda: np.zeros(1))       # ramp at VH to the switch closing, s
    comparator_levels: np.ndarray = field(default_factory=lambda: np.zeros(1))
    comparator_offset: np.ndarray = field(default_factory=lambda: np.zeros(1))  # trip level less ea_out, V
    comparator_delay: np.ndarray = field(default_factory=lambda: np.zeros(1))   # s

    @property
    def window(self):
        return self.ib2 * self.r2

    @property
    def slope(self):
        return self.ib3 / self.c


def trip(p, slope):
    """The Schmitt trigger's trip delay, interpolated in 1/slope between the measured settings."""
    order = np.argsort(1 / p.trip_slopes)
    return np.interp(1 / np.asarray(slope, float), (1 / p.trip_slopes)[order], p.trip_delays[order])


def period(p, ib2=None, ib3=None):
    """T = C·(IB2·R2 − restart)/IB3 + trip delay + reset."""
    ib2 = p.ib2 if ib2 is None else np.asarray(ib2, float)
    ib3 = p.ib3 if ib3 is None else np.asarray(ib3, float)
    return p.c * (ib2 * p.r2 - p.restart) / ib3 + trip(p, ib3 / p.c) + p.reset


def frequency(p, ib2=None, ib3=None):
    return 1.0 / period(p, ib2, ib3)


def ea_out(p, control):
    """The error amplifier as a follower: A/(1 + A)·(control + offset)."""
    return p.ea_gain / (1 + p.ea_gain) * (np.asarray(control, float) + p.ea_offset)


def duty(p, control):
    """Duty in percent at a control voltage on the follower's input, at the nominal setting.

    pwm rises as the switch opens and falls once the ramp, restarting at v0 plus its step and rising
    at IB3/C, reaches ea_out plus the comparator's offset and the comparator has decided. pwm is held
    low while the switch is closed, which caps the duty.
    """
    level = ea_out(p, control)
    offset = np.interp(level, p.comparator_levels, p.comparator_offset)
    delay = np.interp(level, p.comparator_levels, p.comparator_delay)
    high = (level + offset - p.v0 - p.restart) / p.slope + delay - p.enable
    t = period(p)
    return 100 * np.clip(high / t, 0, 1 - p.reset / t)
