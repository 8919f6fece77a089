import numpy as np
import pytest

from gainstage.settling import quiescent_level, settling_time
from gainstage.waveform import MeasurementError


def first_order(tau, final=1.0, start=1e-6, stop=20e-6, points=20001):
    t = np.linspace(0, stop, points)
    y = np.where(t < start, 0.0, final * (1 - np.exp(-(t - start) / tau)))
    return t, y


def test_first_order_step_settles_at_ln1000_tau():
    tau = 0.4e-6
    t, y = first_order(tau)
    assert settling_time(t, y, 1e-6, 1e-3) == pytest.approx(np.log(1000) * tau, rel=2e-3)


def test_a_slower_step_takes_twice_as_long():
    t, fast = first_order(0.3e-6)
    _, slow = first_order(0.6e-6)
    assert settling_time(t, slow, 1e-6, 1e-3) == pytest.approx(2 * settling_time(t, fast, 1e-6, 1e-3), rel=5e-3)


def test_negative_step_gives_the_same_time():
    t, y = first_order(0.4e-6)
    assert settling_time(t, -y, 1e-6, 1e-3) == pytest.approx(settling_time(t, y, 1e-6, 1e-3))


def test_a_late_excursion_sets_the_time():
    t, y = first_order(0.2e-6)
    y = y.copy()
    glitch = (t > 9e-6) & (t < 9.2e-6)
    y[glitch] += 0.01
    assert settling_time(t, y, 1e-6, 1e-3) == pytest.approx(8.2e-6, abs=0.01e-6)


def test_explicit_final_value_is_used():
    t, y = first_order(0.4e-6)
    # a final value 1% high puts the whole record outside a 0.1% band at its end
    with pytest.raises(MeasurementError):
        settling_time(t, y, 1e-6, 1e-3, final=1.01)


def test_record_that_never_settles_fails():
    t, y = first_order(5e-6, stop=6e-6)
    with pytest.raises(MeasurementError):
        settling_time(t, y + 0.01 * np.sin(t * 1e7), 1e-6, 1e-3)


def test_start_outside_record_fails():
    t, y = first_order(0.4e-6)
    with pytest.raises(MeasurementError):
        settling_time(t, y, 30e-6, 1e-3)


def test_garbled_arrays_fail():
    with pytest.raises(MeasurementError):
        settling_time([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, 1e-3)


def alternating_probe(level=5e-6, swing=0.03, step_at=10e-6, points=4001):
    """A probe that reads alternately high and low by `swing` around `level`, then drops at the step."""
    t = np.linspace(0, 12e-6, points)
    y = level * (1 + swing * np.where(np.arange(points) % 2, 1.0, -1.0))
    return t, np.where(t < step_at, y, 0.2 * level)


def test_quiescent_level_is_the_mean_of_an_alternating_probe():
    t, y = alternating_probe()
    assert quiescent_level(t, y, 10e-6) == pytest.approx(5e-6, rel=1e-3)
    assert quiescent_level(t, 2 * y, 10e-6) == pytest.approx(10e-6, rel=1e-3)


def test_quiescent_level_ends_before_the_step():
    t, y = alternating_probe(step_at=9.95e-6)
    assert quiescent_level(t, y, 9.95e-6) == pytest.approx(5e-6, rel=1e-3)


def test_quiescent_window_outside_the_record_or_too_sparse_fails():
    t, y = alternating_probe()
    with pytest.raises(MeasurementError):
        quiescent_level(t, y, 1e-6)
    with pytest.raises(MeasurementError):
        quiescent_level(t[::1000], y[::1000], 10e-6)
    with pytest.raises(MeasurementError):
        quiescent_level(t, y, 10e-6, window=0)
