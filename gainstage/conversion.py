"""Conversion results of the stage: gain, offset and wake-up errors."""

import numpy as np

from .waveform import MeasurementError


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


def wake_errors(vod, vocm, first, reference=(5, 10)):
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
