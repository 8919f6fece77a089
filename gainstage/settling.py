"""Settling time of a step."""

import numpy as np

from .waveform import MeasurementError, average


def settling_time(time, values, start, tolerance, final=None, hold=0.25):
    """Time from start until values stay within tolerance * |final| of final.

    final defaults to the last value of the record. The band edge is
    interpolated between points. A record that is not inside the band for at
    least the fraction `hold` of its length after start is still moving, and
    gives an error rather than a figure.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size:
        raise MeasurementError("settling record needs matching time and value arrays")
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"step start {start:.4g} s lies outside the record")
    if tolerance <= 0:
        raise MeasurementError("tolerance must be positive")

    keep = time >= start
    t = time[keep]
    y = values[keep]
    if final is None:
        final = y[-1]
    band = tolerance * abs(final)
    if band == 0:
        raise MeasurementError("final value is zero, so a relative band has no width")

    error = np.abs(y - final)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == y.size - 1:
        raise MeasurementError("the record ends outside the settling band")

    e0, e1 = error[last], error[last + 1]
    fraction = (e0 - band) / (e0 - e1)
    settled = t[last] + fraction * (t[last + 1] - t[last])
    if t[-1] - settled < hold * (t[-1] - start):
        raise MeasurementError("the record is still moving near its end, so it gives no settling time")
    return float(settled - start)


def quiescent_level(time, values, start, window=2e-6, lead=0.1e-6):
    """Mean of values over `window` that ends `lead` before start.

    A probe that alternates from one time point to the next reads high or low at
    any single point, so the level before a step is taken as a time average.
    """
    time = np.asarray(time, dtype=float)
    if window <= 0 or lead < 0:
        raise MeasurementError("the quiescent window needs a positive length and a lead of zero or more")
    stop = start - lead
    begin = stop - window
    if np.count_nonzero((time >= begin) & (time <= stop)) < 10:
        raise MeasurementError("fewer than ten time points in the quiescent window")
    return average(time, np.asarray(values, dtype=float), begin, stop)
