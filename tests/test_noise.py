import numpy as np
import pytest

from gainstage.noise import integrated_rms, sampled_ktc_uv
from gainstage.waveform import MeasurementError


def test_white_density_over_a_band():
    f = np.linspace(0, 1e6, 1001)
    assert integrated_rms(f, np.full(f.size, 100e-9)) == pytest.approx(100e-9 * 1e3)


def test_single_pole_density_gives_the_noise_bandwidth():
    # 1 uV/sqrt(hz) through a 1 khz pole integrates to pi/2 * 1 khz
    f = np.linspace(0, 1e8, 2_000_001)
    density = 1e-6 / np.sqrt(1 + (f / 1e3) ** 2)
    assert integrated_rms(f, density) == pytest.approx(1e-6 * np.sqrt(np.pi / 2 * 1e3), rel=1e-3)


def test_ktc_of_the_summing_node():
    # sqrt(2 k 300.15 K 3 pF) / 2 pF is 78.8 uV
    assert sampled_ktc_uv(27.0, 3e-12, 2e-12) == pytest.approx(78.8, abs=0.1)
    assert sampled_ktc_uv(27.0, 0.5e-12, 2e-12) == pytest.approx(32.2, abs=0.1)


def test_four_times_the_cap_halves_the_noise():
    assert sampled_ktc_uv(27.0, 4e-12, 2e-12) == pytest.approx(2 * sampled_ktc_uv(27.0, 1e-12, 2e-12))


def test_bad_inputs_fail():
    with pytest.raises(MeasurementError):
        integrated_rms([1.0, 0.5], [1.0, 1.0])
    with pytest.raises(MeasurementError):
        integrated_rms([1.0, 2.0], [1.0, np.nan])
    with pytest.raises(MeasurementError):
        sampled_ktc_uv(27.0, 0.0, 2e-12)
