"""Loop gain from Tian probes and its phase margin."""

import numpy as np

from .waveform import MeasurementError


def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain from the two probe runs.

    Run 1 drives the probe's series source (v1, i1 are the probe node voltage
    and series current), run 2 its shunt current source (v2, i2). Returns T
    such that the closed loop is stable for a positive margin at |T| = 1.
    """
    v1, i1, v2, i2 = (np.asarray(x, dtype=complex) for x in (v1, i1, v2, i2))
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin_deg(frequency, loop_gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain.

    The margin is taken at the first crossing of |loop_gain| through unity.
    A negative-feedback loop gain has a phase near 0 degrees at the lowest
    frequency; one that does not, that starts below unity or that never falls
    to unity, is an error.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 2 or frequency.size != loop_gain.size:
        raise MeasurementError("phase margin needs matching frequency and loop-gain arrays")
    if not np.all(np.isfinite(loop_gain)):
        raise MeasurementError("the loop gain holds a value that is not finite")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasurementError("the loop gain is below unity at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasurementError("the loop gain never falls to unity")

    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    if abs(phase[0]) > 45:
        raise MeasurementError(
            f"the loop gain starts at {phase[0]:.0f} degrees, so it is not a negative-feedback loop gain")

    k = below[0]
    lm0, lm1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    fraction = lm0 / (lm0 - lm1)
    crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    log_f = np.log10(frequency[k - 1]) + fraction * (np.log10(frequency[k]) - np.log10(frequency[k - 1]))
    return float(180.0 + crossing_phase), float(10 ** log_f)
