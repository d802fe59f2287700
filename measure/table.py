import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def read_table(path, columns):
    """Read a table written by ngspice's wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two rows of data")

    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")

    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasurementError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path}: a value is not finite")

    return {name: rows[:, header.index(name)] for name in [header[0], *columns]}


def read_complex(path, column):
    """Read an AC table, where wrdata writes each complex vector as a real and an imaginary column."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two rows of data")
    header = lines[0]
    if header.count(column) != 2 or header[header.index(column) + 1] != column:
        raise MeasurementError(f"{path}: no complex column {column}")

    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header) or not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path}: garbled rows")

    index = header.index(column)
    return rows[:, 0], rows[:, index] + 1j * rows[:, index + 1]


def report(figures):
    """Print figures as signoff reads them; a figure that is not a finite number is an error."""
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"figure {name} has no value")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
