import numpy as np

from measure.table import MeasurementError


def margins(frequency, gain):
    """Low-frequency loop gain in dB, unity-gain frequency and phase margin of a loop gain T(f).

    The loop gain is the return ratio, whose phase starts at 0 degrees for negative feedback.
    """
    frequency = np.asarray(frequency, float)
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)

    below = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if magnitude[0] < 0 or len(below) == 0:
        raise MeasurementError("the loop gain does not cross 0 dB in the swept range")
    i = below[0]
    share = magnitude[i] / (magnitude[i] - magnitude[i + 1])
    log_unity = np.log10(frequency[i]) + share * (np.log10(frequency[i + 1]) - np.log10(frequency[i]))
    phase_unity = phase[i] + share * (phase[i + 1] - phase[i])

    return float(magnitude[0]), float(10**log_unity), float(180.0 + phase_unity)
