import re

import numpy as np

from measure import fit, waveform
from measure.benches import BIAS_UP
from measure.table import MeasurementError


def clock_edges(time, clk, vdd, start=BIAS_UP):
    """Falling and rising edges of clk after start, beginning with a falling edge (the release)."""
    falls = waveform.crossings(time, clk, vdd / 2, "fall")
    rises = waveform.crossings(time, clk, vdd / 2, "rise")
    return falls[falls >= start], rises[rises >= start]


def sawtooth(data, vdd, cycles=3, start=BIAS_UP):
    """Ramp slope, capacitance, window and the fixed times of each period, averaged over whole cycles.

    A cycle runs from one release (clk falls) to the next. The ramp's straight part, between a fifth
    and four fifths of the window, is fitted by a line. Its value at the release, less v0, is the step
    from which the ramp restarts, and its crossing of VH is where the trip delay begins.
    """
    time = data["time"]
    ramp, v0, threshold = data["v(ramp)"], data["v(v0)"], data["v(threshold)"]
    falls, rises = clock_edges(time, data["v(clk)"], vdd, start)
    if len(falls) < cycles + 1:
        raise MeasurementError(f"{max(len(falls) - 1, 0)} whole sawtooth cycles after {start:.3g} s, "
                               f"{cycles} needed")

    figures = {name: [] for name in ("slope", "ib2", "ib3", "v0", "vh", "restart", "trip", "reset",
                                     "discharge", "period", "ib2_level", "ib3_level")}
    for release, following in zip(falls[:cycles], falls[1:cycles + 1]):
        trips = rises[(rises > release) & (rises < following)]
        if len(trips) != 1:
            raise MeasurementError(f"cycle at {release:.4g} s has {len(trips)} trips")
        trip = trips[0]

        ramping = (time > release + 0.2 * (trip - release)) & (time < trip - 0.1 * (trip - release))
        pedestal = float(np.mean(v0[ramping]))
        top = float(np.mean(threshold[ramping]))
        window = top - pedestal
        if window <= 0:
            raise MeasurementError(f"cycle at {release:.4g} s: threshold {top:.4g} V is not above v0")

        straight = (time > release) & (time < trip) & (ramp > pedestal + 0.2 * window) \
            & (ramp < pedestal + 0.8 * window)
        if np.count_nonzero(straight) < 10:
            raise MeasurementError(f"cycle at {release:.4g} s: too few points on the ramp")
        slope, intercept = fit.line(time[straight], ramp[straight])
        if slope <= 0:
            raise MeasurementError(f"cycle at {release:.4g} s: the ramp does not rise")

        after_trip = (time > trip) & (time < following)
        low = np.nonzero(after_trip & (ramp < pedestal + 0.1 * window))[0]
        if len(low) == 0:
            raise MeasurementError(f"cycle at {release:.4g} s: the ramp is not reset")

        grid = np.linspace(release + 0.2 * (trip - release), trip - 0.1 * (trip - release), 2001)
        figures["slope"].append(slope)
        figures["ib2"].append(np.mean(np.interp(grid, time, data["i(vib2)"])))
        figures["ib3"].append(np.mean(np.interp(grid, time, data["i(vib3)"])))
        figures["ib2_level"].append(np.mean(np.interp(grid, time, data["v(ib2)"])))
        figures["ib3_level"].append(np.mean(np.interp(grid, time, data["v(ib3)"])))
        figures["v0"].append(pedestal)
        figures["vh"].append(top)
        figures["restart"].append(slope * release + intercept - pedestal)
        figures["trip"].append(trip - (top - intercept) / slope)
        figures["reset"].append(following - trip)
        figures["discharge"].append(time[low[0]] - trip)
        figures["period"].append(following - release)

    result = {name: float(np.mean(values)) for name, values in figures.items()}
    result["window"] = result["vh"] - result["v0"]
    result["c"] = result["ib3"] / result["slope"]
    result["r2"] = result["window"] / result["ib2"]
    return result


def crossing(x, y, level):
    """The one x at which y crosses level, by linear interpolation; none or several is an error."""
    above = y > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    if len(index) != 1:
        raise MeasurementError(f"{len(index)} crossings of {level:.4g}, 1 expected")
    i = index[0]
    return float(x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def follower(control, output, points):
    """Gain and offset of a unity-gain follower from its dc transfer, fitted over the control points.

    The follower gives out = A/(1 + A)·(in + offset), so the fitted slope g gives A = g/(1 − g).
    """
    levels = np.interp(points, control, output)
    slope, intercept = fit.line(points, levels)
    if not 0 < slope < 1:
        raise MeasurementError(f"follower slope {slope:.6g} is not between 0 and 1")
    return {"gain": slope / (1 - slope), "offset": intercept / slope, "levels": levels}


def comparator_timing(data, vdd, start=BIAS_UP, skip=1):
    """Delays of pwm's edges over the whole cycles of a comparator run.

    enable is from clk falling to pwm rising. decision is from the ramp crossing ea_out to pwm falling,
    and holds the offset's share offset/slope as well as the delay.
    """
    time, pwm = data["time"], data["v(pwm)"]
    falls, _ = clock_edges(time, data["v(clk)"], vdd, start)
    difference = data["v(ramp)"] - data["v(level)"]
    pwm_rises = waveform.crossings(time, pwm, vdd / 2, "rise")
    pwm_falls = waveform.crossings(time, pwm, vdd / 2, "fall")
    ramp_crossings = waveform.crossings(time, difference, 0.0, "rise")

    enable, decision = [], []
    for release, following in zip(falls[skip:-1], falls[skip + 1:]):
        inside = lambda edges: edges[(edges > release) & (edges < following)]
        rise, fall, cross = inside(pwm_rises), inside(pwm_falls), inside(ramp_crossings)
        if len(rise) != 1 or len(fall) != 1 or len(cross) != 1:
            raise MeasurementError(f"comparator cycle at {release:.4g} s has {len(rise)} rising and "
                                   f"{len(fall)} falling pwm edges and {len(cross)} ramp crossings")
        enable.append(rise[0] - release)
        decision.append(fall[0] - cross[0])
    if not enable:
        raise MeasurementError(f"no whole comparator cycles after {start:.3g} s")
    return {"enable": float(np.mean(enable)), "decision": float(np.mean(decision))}


def input_noise(frequency, output, input_referred, low):
    """Input-referred rms noise over a block's own bandwidth, and the gain that refers it: the output
    noise integrated over the sweep from low up, divided by the gain at low, which is the output over
    the input density there."""
    frequency = np.asarray(frequency, float)
    output = np.asarray(output, float)
    keep = frequency >= low
    if np.count_nonzero(keep) < 10:
        raise MeasurementError(f"fewer than ten noise points above {low:.3g} Hz")
    if np.any(output[keep] <= 0) or np.any(np.asarray(input_referred)[keep] <= 0):
        raise MeasurementError("a noise density is not positive")
    gain = output[keep][0] / np.asarray(input_referred, float)[keep][0]
    power = np.trapezoid(output[keep] ** 2, frequency[keep])
    return float(np.sqrt(power) / gain), float(gain)


def charge_noise(frequency, density, duration, low):
    """rms charge that a current noise of the given one-sided density puts on a capacitor over one
    charging time: the power density weighted by |sin(pi f T)/(pi f)|^2 and integrated from low up.

    The weight oscillates ever faster above 1/T, so it is taken exactly on a fine grid up to 20/T and
    by its mean, 1/(2 pi^2 f^2), on the sweep's own points above.
    """
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    keep = frequency >= low
    if np.count_nonzero(keep) < 10:
        raise MeasurementError(f"fewer than ten noise points above {low:.3g} Hz")
    if np.any(density[keep] <= 0):
        raise MeasurementError("a noise density is not positive")
    if not duration > 0:
        raise MeasurementError(f"charging time {duration:.3g} s is not positive")
    frequency, power = frequency[keep], density[keep] ** 2

    split = min(20 / duration, frequency[-1])
    fine = np.linspace(frequency[0], split, int(40 * (split - frequency[0]) * duration) + 2)
    fine_power = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(power)))
    weight = (np.sin(np.pi * fine * duration) / (np.pi * fine)) ** 2
    variance = np.trapezoid(fine_power * weight, fine)

    above = frequency >= split
    if np.count_nonzero(above) > 1:
        variance += np.trapezoid(power[above] / (2 * np.pi ** 2 * frequency[above] ** 2), frequency[above])
    return float(np.sqrt(variance))


def printed(log, name):
    """The one value that ngspice's print wrote for a vector; none, several or a garbled one is an error."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} values of {name} printed, 1 expected")
    try:
        return float(found[0])
    except ValueError:
        raise MeasurementError(f"unreadable value {found[0]} of {name}") from None


def check_level(log, name, expected, tolerance):
    """A printed operating point that must lie within tolerance of the level that the block sees."""
    value = printed(log, name)
    if abs(value - expected) > tolerance:
        raise MeasurementError(f"{name} is {value:.4g} V at the noise operating point, "
                               f"{expected:.4g} V expected")
    return value


TOTAL = re.compile(r"^\s*onoise_total_(r\.\S+?)_thermal\s*=\s*(\S+)\s*$", re.M)


def resistor_noise(log, groups):
    """Integrated thermal output noise of each group of resistors, from the per-device totals that
    ngspice prints; a group with no resistor found, or with one that makes no noise, is an error."""
    totals = {}
    for name, value in TOTAL.findall(log):
        try:
            totals[name] = float(value)
        except ValueError:
            raise MeasurementError(f"unreadable noise total {value} of {name}") from None

    result = {}
    for group, pattern in groups.items():
        found = {name: value for name, value in totals.items() if re.fullmatch(pattern, name)}
        if not found:
            raise MeasurementError(f"no noise total of {group} in the log")
        silent = [name for name, value in found.items() if not value > 0]
        if silent:
            raise MeasurementError(f"{group} makes no noise: {', '.join(silent)}")
        result[group] = float(np.sqrt(np.sum(np.square(list(found.values())))))
    return result
