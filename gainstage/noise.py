"""Noise estimate of the sampled stage."""

import numpy as np

from .waveform import MeasurementError

BOLTZMANN = 1.380649e-23


def integrated_rms(frequency, density):
    """RMS value of a noise density in V/sqrt(Hz) over the given frequencies."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.size != density.size:
        raise MeasurementError("noise integration needs matching frequency and density arrays")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasurementError("noise density must be finite, non-negative and on rising frequencies")
    return float(np.sqrt(np.trapezoid(density ** 2, frequency)))


def sampled_ktc_uv(temperature_c, sampled_cap, signal_cap):
    """Differential input-referred kT/C noise in uV.

    The charge sqrt(kT C) frozen on sampled_cap in each half is referred to
    the input through signal_cap, and the two halves add in power.
    """
    if sampled_cap <= 0 or signal_cap <= 0:
        raise MeasurementError("capacitances must be positive")
    kelvin = temperature_c + 273.15
    charge = np.sqrt(BOLTZMANN * kelvin * sampled_cap)
    return float(np.sqrt(2) * charge / signal_cap * 1e6)
