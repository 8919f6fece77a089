"""Reading ngspice wrdata tables and sampling them."""

import numpy as np


class MeasurementError(RuntimeError):
    pass


def _read_rows(path):
    """Header names and a finite float array of a wrdata table."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error

    if not header:
        raise MeasurementError(f"{path} has no header line")
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds fewer than two rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} has a row that is not numeric: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return header, data


def read_table(path, columns):
    """Read a table written by wrdata with wr_vecnames and wr_singlescale set.

    Returns a dict of float arrays keyed by the header's names. Every name in
    columns must be present; a short, empty or non-numeric table is an error.
    """
    header, data = _read_rows(path)
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasurementError(f"{path} lacks columns {missing}; it has {header}")
    return {name: data[:, header.index(name)] for name in columns}


def sample(time, values, instants):
    """Linear interpolation of values at each instant, inside the record only."""
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError(
            f"sample instants {instants.min():.4g} to {instants.max():.4g} s lie outside "
            f"the record {time[0]:.4g} to {time[-1]:.4g} s")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time does not increase")
    return np.interp(instants, time, values)


def average(time, values, start, stop):
    """Time average of values over [start, stop], trapezoidal."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate((sample(time, values, start), values[inside], sample(time, values, stop)))
    return float(np.trapezoid(y, t) / (stop - start))


def crossings(time, values, level, rising):
    """Every crossing of level in the given sense, interpolated."""
    above = values > level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[edges]) / (values[edges + 1] - values[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def crossing(time, values, level, rising, after=None):
    """First crossing of level in the given sense after `after`."""
    found = crossings(time, values, level, rising)
    if after is not None:
        found = found[found > after]
    if found.size == 0:
        sense = "rising" if rising else "falling"
        raise MeasurementError(f"no {sense} crossing of {level:.4g} found")
    return float(found[0])


def read_ac_table(path, columns):
    """Read an ac table from wrdata, where each vector takes a real and an imaginary column."""
    header, data = _read_rows(path)
    if header[0] != "frequency":
        raise MeasurementError(f"{path} is not an ac table")
    names = header[1::2]
    if header[1::2] != header[2::2]:
        raise MeasurementError(f"{path} does not pair real and imaginary columns")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasurementError(f"{path} lacks columns {missing}; it has {names}")

    table = {"frequency": data[:, 0]}
    for name in columns:
        k = 1 + 2 * names.index(name)
        table[name] = data[:, k] + 1j * data[:, k + 1]
    return table
