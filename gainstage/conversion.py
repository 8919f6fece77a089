"""Conversion results of the stage: gain, offset and wake-up errors."""

import numpy as np

from .waveform import MeasurementError, sample

# conversions 6 to 10 after the first one
REFERENCE = (5, 10)


def gain(input_levels, output_levels):
    """Slope of a least-squares line through output against input."""
    x = np.asarray(input_levels, dtype=float)
    y = np.asarray(output_levels, dtype=float)
    if x.size < 2 or x.size != y.size:
        raise MeasurementError("gain needs two or more pairs of levels")
    if np.ptp(x) == 0:
        raise MeasurementError("gain needs two different input levels")
    slope, _ = np.polyfit(x, y, 1)
    return float(slope)


def input_offset_mv(vod, stage_gain):
    """Signed input-referred offset in mV from a zero-input conversion."""
    if stage_gain == 0 or not np.isfinite(vod):
        raise MeasurementError("offset needs a finite output and a non-zero gain")
    return float(vod / stage_gain * 1e3)


def wake_errors(vod, vocm, first, reference=REFERENCE):
    """Errors of conversion `first` against the mean of a later reference.

    vod and vocm hold one value per conversion. reference is a slice, by
    default conversions 6 to 10 counted from first as conversion 1. Returns the
    differential error in percent of the reference and the common-mode error
    in mV, both as magnitudes.
    """
    vod = np.asarray(vod, dtype=float)
    vocm = np.asarray(vocm, dtype=float)
    lo, hi = first + reference[0], first + reference[1]
    if vod.size != vocm.size or hi > vod.size or first < 0:
        raise MeasurementError(
            f"wake errors need conversions {first + 1} to {hi}, and {vod.size} were given")
    vod_ref = vod[lo:hi].mean()
    if vod_ref == 0:
        raise MeasurementError("the reference output is zero, so a relative error has no meaning")
    vod_pct = abs(vod[first] - vod_ref) / abs(vod_ref) * 100
    vocm_mv = abs(vocm[first] - vocm[lo:hi].mean()) * 1e3
    return float(vod_pct), float(vocm_mv)


def step_gain(vod, vid, reference=REFERENCE):
    """Mean differential output over the reference conversions divided by the mean sampled input there."""
    vod = np.asarray(vod, dtype=float)
    vid = np.asarray(vid, dtype=float)
    lo, hi = reference
    if vod.size != vid.size or hi > vod.size:
        raise MeasurementError(f"the step gain needs conversions {lo + 1} to {hi}, and {vod.size} were given")
    vin = vid[lo:hi].mean()
    if vin == 0 or not np.isfinite(vin):
        raise MeasurementError("the sampled input of the step is zero")
    return float(vod[lo:hi].mean() / vin)


def larger_magnitude(values):
    """The value farthest from zero, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to compare")
    return float(values[np.argmax(np.abs(values))])


def check_steady(time, pd, inputs, start, stop, threshold, name, tolerance=1e-4):
    """Refuse a window in which pd reaches threshold or any input moves by more than tolerance."""
    span = f"{name} ({start * 1e6:.3f} to {stop * 1e6:.3f} us)"
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"{span} lies outside the record")
    inside = (time > start) & (time < stop)

    def within(values):
        return np.concatenate((sample(time, values, [start, stop]), values[inside]))

    if within(pd).max() >= threshold:
        raise MeasurementError(f"pd is high in {span}")
    for values in inputs:
        if np.ptp(within(values)) > tolerance:
            raise MeasurementError(f"the input changes in {span}")
