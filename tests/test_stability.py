import numpy as np
import pytest

from gainstage.stability import phase_margin_deg, tian_loop_gain
from gainstage.waveform import MeasurementError

f = np.logspace(0, 9, 901)
s = 2j * np.pi * f


def two_pole(a0, p1, p2):
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def test_one_pole_loop_has_90_degrees():
    margin, unity = phase_margin_deg(f, 1000 / (1 + s / (2 * np.pi * 1e3)))
    assert margin == pytest.approx(90.0, abs=0.2)
    assert unity == pytest.approx(1e6, rel=0.01)


def test_second_pole_at_unity_frequency_gives_45_degrees():
    # a0 p1 = 1e6 with p2 = 1e6 puts the crossing near 786 khz, where the margin is 51.8 degrees
    margin, unity = phase_margin_deg(f, two_pole(1000, 1e3, 1e6))
    expected_unity = 1e6 * np.sqrt((np.sqrt(5) - 1) / 2)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(expected_unity / 1e6)), abs=0.2)


def test_lower_second_pole_gives_less_margin():
    high, _ = phase_margin_deg(f, two_pole(1000, 1e3, 10e6))
    low, _ = phase_margin_deg(f, two_pole(1000, 1e3, 1e6))
    assert high > low


def test_tian_of_a_unilateral_loop_returns_its_gain():
    # driver of zero output impedance, load of infinite input impedance:
    # run 1 gives v = 1/(1+A), i = 0; run 2 gives v = 0, i = 1
    a = two_pole(1000, 1e3, 1e6)
    loop = tian_loop_gain(1 / (1 + a), np.zeros_like(a), np.zeros_like(a), np.ones_like(a))
    assert np.allclose(loop, a, rtol=1e-9)


def test_positive_feedback_is_rejected():
    with pytest.raises(MeasurementError):
        phase_margin_deg(f, -two_pole(1000, 1e3, 1e6))


def test_loop_below_unity_or_never_crossing_fails():
    with pytest.raises(MeasurementError):
        phase_margin_deg(f, 0.5 / (1 + s / 1e3))
    with pytest.raises(MeasurementError):
        phase_margin_deg(f, np.full(f.size, 10.0 + 0j))
    with pytest.raises(MeasurementError):
        phase_margin_deg(f[:5], two_pole(1000, 1e3, 1e6))
