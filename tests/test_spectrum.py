import numpy as np
import pytest

from gainstage.spectrum import harmonic_bins, sndr_db, thd_db
from gainstage.waveform import MeasurementError

N = 64
CYCLES = 3
n = np.arange(N)
tone = np.sin(2 * np.pi * CYCLES * n / N)


def test_known_second_and_third_harmonics():
    # -60 dB and -66 dB harmonics add to -59.03 dB
    record = 0.6 * tone + 0.6e-3 * np.sin(2 * np.pi * 2 * CYCLES * n / N) \
        + 0.6 * 10 ** (-66 / 20) * np.sin(2 * np.pi * 3 * CYCLES * n / N)
    expected = 10 * np.log10(10 ** -6 + 10 ** -6.6)
    assert thd_db(record, CYCLES) == pytest.approx(expected, abs=0.01)


def test_twice_the_harmonic_is_6_db_worse():
    h = np.sin(2 * np.pi * 3 * CYCLES * n / N)
    assert thd_db(tone + 2e-3 * h, CYCLES) - thd_db(tone + 1e-3 * h, CYCLES) == pytest.approx(6.02, abs=0.01)


def test_folded_harmonic_is_counted():
    # the 11th harmonic of bin 3 is bin 33, which folds to bin 31
    assert 31 in harmonic_bins(N, CYCLES, 11)
    record = tone + 1e-3 * np.cos(2 * np.pi * 11 * CYCLES * n / N)
    assert thd_db(record, CYCLES, harmonics=11) == pytest.approx(-60, abs=0.01)


def test_sndr_of_a_tone_with_white_noise():
    rng = np.random.default_rng(7)
    noise = rng.normal(0, 1e-3, N)
    noise -= noise.mean()
    signal_power = np.sum((0.5 * tone) ** 2)
    noise_power = np.sum(noise ** 2) - np.abs(np.fft.rfft(noise)[CYCLES]) ** 2 * 2 / N
    expected = 10 * np.log10(signal_power / noise_power)
    assert sndr_db(0.5 * tone + noise, CYCLES) == pytest.approx(expected, abs=0.2)


def test_dc_is_excluded_from_sndr():
    rng = np.random.default_rng(3)
    noise = rng.normal(0, 1e-3, N)
    assert sndr_db(tone + noise + 0.4, CYCLES) == pytest.approx(sndr_db(tone + noise, CYCLES), abs=1e-9)


def test_non_coherent_record_fails():
    with pytest.raises(MeasurementError):
        thd_db(np.sin(2 * np.pi * 4 * n / N), 4)


def test_wrong_bin_fails():
    with pytest.raises(MeasurementError):
        thd_db(tone, 5)


def test_garbled_record_fails():
    record = tone.copy()
    record[10] = np.nan
    with pytest.raises(MeasurementError):
        thd_db(record, CYCLES)
    with pytest.raises(MeasurementError):
        sndr_db(tone[:4], CYCLES)
