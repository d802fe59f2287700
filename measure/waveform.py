import numpy as np

from measure.table import MeasurementError


def crossings(time, value, level, edge):
    """Times at which value crosses level, by linear interpolation; edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(time, value, level, start=0.0, stop=np.inf):
    """Periods between consecutive rising edges that lie within start and stop."""
    rises = crossings(time, value, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    return np.diff(rises)


def frequency(time, value, level, start=0.0, stop=np.inf, cycles=2):
    """Mean frequency over whole cycles between start and stop."""
    rises = crossings(time, value, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < cycles + 1:
        raise MeasurementError(f"{len(rises) - 1} whole cycles found, {cycles} needed")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def duty_cycles(time, value, level, start=0.0, stop=np.inf):
    """Duty of each whole cycle from one rising edge to the next, in percent, with the cycle's start time."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]

    starts, duties = [], []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if len(inside) != 1:
            raise MeasurementError(f"cycle at {begin:.4g} s has {len(inside)} falling edges")
        starts.append(begin)
        duties.append(100.0 * (inside[0] - begin) / (end - begin))
    return np.array(starts), np.array(duties)


def steady_duty(time, value, level, start, stop, cycles=2):
    """Mean duty over the whole cycles between start and stop; a waveform with no edge there is 0 or 100%."""
    if start >= stop or stop > time[-1] or start < time[0]:
        raise MeasurementError(f"no waveform between {start:.4g} and {stop:.4g} s")
    starts, duties = duty_cycles(time, value, level, start, stop)
    if len(duties) >= cycles:
        return float(np.mean(duties))

    inside = (time > start) & (time < stop)
    window = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    if np.all(window > level):
        return 100.0
    if np.all(window <= level):
        return 0.0
    raise MeasurementError(f"{len(duties)} whole cycles between {start:.4g} and {stop:.4g} s, {cycles} needed")


def mean_over_cycles(time, value, marker, level, start, cycles):
    """Mean of value over a whole number of marker cycles, counted from the first rising edge after start."""
    rises = crossings(time, marker, level, "rise")
    rises = rises[rises >= start]
    if len(rises) < cycles + 1:
        raise MeasurementError(f"{len(rises) - 1} whole cycles after {start:.4g} s, {cycles} needed")
    begin, end = rises[0], rises[cycles]

    grid = np.linspace(begin, end, 20001)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (end - begin))


def amplitude_at(time, value, frequency, start, periods):
    """Peak amplitude of the component at frequency over a whole number of its periods."""
    stop = start + periods / frequency
    if stop > time[-1] + 1e-15:
        raise MeasurementError(f"the waveform ends before {periods} periods at {frequency:.4g} Hz")
    grid = np.linspace(start, stop, 200 * periods, endpoint=False)
    sample = np.interp(grid, time, value)
    phase = 2 * np.pi * frequency * (grid - start)
    return float(2 * abs(np.mean(sample * np.exp(-1j * phase))))


def sine_phase(time, value, frequency, start, periods):
    """Phase in radians of a sine at frequency, value = A sin(2 pi f t + phase), over a whole number of
    its periods from start."""
    grid = start + np.arange(200 * periods) / (200 * frequency)
    if grid[-1] > time[-1]:
        raise MeasurementError(f"the waveform ends before {periods} periods at {frequency:.4g} Hz")
    sample = np.interp(grid, time, value)
    return float(np.angle(np.mean(sample * np.exp(-2j * np.pi * frequency * grid))) + np.pi / 2)


def edges_per_period(time, value, marker, level, start, stop):
    """Rising edges of value in each whole period of marker, from one rising edge of marker to the
    next, between start and stop."""
    bounds = crossings(time, marker, level, "rise")
    bounds = bounds[(bounds >= start) & (bounds <= stop)]
    rises = crossings(time, value, level, "rise")
    return np.array([np.count_nonzero((rises > begin) & (rises <= end))
                     for begin, end in zip(bounds[:-1], bounds[1:])], dtype=int)


def high_share(time, value, marker, level, start, stop):
    """Share of time, in percent, that value spends above level over the whole periods of marker
    between start and stop, so that a period with no pulse counts as 0%."""
    bounds = crossings(time, marker, level, "rise")
    bounds = bounds[(bounds >= start) & (bounds <= stop)]
    if len(bounds) < 2:
        raise MeasurementError(f"no whole period between {start:.4g} and {stop:.4g} s")
    grid = np.linspace(bounds[0], bounds[-1], 200001)
    return float(100.0 * np.mean(np.interp(grid, time, value) > level))
