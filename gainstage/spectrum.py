"""THD and SNDR from coherently sampled records."""

import math

import numpy as np

from .waveform import MeasurementError


def _spectrum(samples, cycles):
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 8:
        raise MeasurementError(f"{count} samples are too few for a spectrum")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("a sample is not finite")
    if not 0 < cycles < count / 2 or math.gcd(int(cycles), count) != 1:
        raise MeasurementError(
            f"{cycles} cycles in {count} samples is not coherent (cycles and count must be coprime)")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    if np.argmax(power[1:]) + 1 != cycles:
        raise MeasurementError(f"the largest tone is not at bin {cycles}")
    return power


def harmonic_bins(count, cycles, harmonics):
    """Bins of harmonics 2..harmonics, folded into the first Nyquist zone."""
    bins = []
    for order in range(2, harmonics + 1):
        k = (order * cycles) % count
        if k > count // 2:
            k = count - k
        if k not in (0, cycles):
            bins.append(k)
    return bins


def thd_db(samples, cycles, harmonics=10):
    """Total harmonic distortion in dB, harmonics 2 to `harmonics` folded."""
    power = _spectrum(samples, cycles)
    distortion = sum(power[k] for k in harmonic_bins(len(samples), cycles, harmonics))
    if distortion <= 0:
        raise MeasurementError("no harmonic power at all, which no real record gives")
    return float(10 * np.log10(distortion / power[cycles]))


def sndr_db(samples, cycles):
    """Signal to noise and distortion ratio in dB, DC excluded."""
    power = _spectrum(samples, cycles)
    rest = power[1:].sum() - power[cycles]
    if rest <= 0:
        raise MeasurementError("no noise or distortion power at all, which no real record gives")
    return float(10 * np.log10(power[cycles] / rest))
