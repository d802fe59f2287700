import numpy as np

from measure.table import MeasurementError


def line(x, y):
    """Least-squares slope and intercept of y against x."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) != len(y) or len(x) < 3:
        raise MeasurementError("a line needs three or more points of x and y")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def worst_deviation(x, y, relative=False):
    """Largest distance of a point from the least-squares line, absolute or as a share of y in percent."""
    slope, intercept = line(x, y)
    error = np.asarray(y, float) - (slope * np.asarray(x, float) + intercept)
    if relative:
        error = 100.0 * error / np.asarray(y, float)
    return float(np.max(np.abs(error)))


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, float)
    if values.size == 0:
        raise MeasurementError("no values to pick the worst from")
    return float(values[np.argmax(np.abs(values))])
