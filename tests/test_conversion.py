import numpy as np
import pytest

from gainstage.conversion import (check_steady, gain, input_offset_mv, larger_magnitude, step_gain,
                                  wake_errors)
from gainstage.waveform import MeasurementError


def test_gain_of_a_line_with_offset():
    vid = np.array([-0.15, -0.075, 0.0, 0.075, 0.15])
    assert gain(vid, 4.0 * vid + 0.003) == pytest.approx(4.0, rel=1e-12)


def test_gain_sign_follows_the_output():
    vid = np.array([-0.1, 0.0, 0.1])
    assert gain(vid, -2.0 * vid) == pytest.approx(-2.0)


def test_gain_needs_two_levels():
    with pytest.raises(MeasurementError):
        gain([0.1, 0.1], [0.4, 0.4])
    with pytest.raises(MeasurementError):
        gain([0.1], [0.4])


def test_offset_is_signed_and_referred_through_the_gain():
    assert input_offset_mv(-0.008, 4.0) == pytest.approx(-2.0)
    assert input_offset_mv(0.008, 2.0) == pytest.approx(4.0)


def test_offset_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        input_offset_mv(float("nan"), 4.0)
    with pytest.raises(MeasurementError):
        input_offset_mv(0.01, 0.0)


def settled(first_vod, first_vocm=0.9):
    vod = np.full(10, 1.0)
    vocm = np.full(10, 0.9)
    vod[0] = first_vod
    vocm[0] = first_vocm
    return vod, vocm


def test_first_conversion_two_tenths_of_a_percent_off_fails_the_limit():
    vod_pct, _ = wake_errors(*settled(1.002), first=0)
    assert vod_pct == pytest.approx(0.2)
    assert vod_pct > 0.1


def test_first_conversion_five_hundredths_of_a_percent_off_passes_the_limit():
    vod_pct, _ = wake_errors(*settled(0.9995), first=0)
    assert vod_pct == pytest.approx(0.05)
    assert vod_pct < 0.1


def test_common_mode_error_in_mv_either_side():
    assert wake_errors(*settled(1.0, 0.912), first=0)[1] == pytest.approx(12.0)
    assert wake_errors(*settled(1.0, 0.888), first=0)[1] == pytest.approx(12.0)


def test_reference_is_conversions_six_to_ten():
    vod = np.array([1.0, 5.0, 5.0, 5.0, 5.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    vocm = np.full(10, 0.9)
    assert wake_errors(vod, vocm, first=0)[0] == pytest.approx(0.0)


def test_too_few_conversions_fail():
    with pytest.raises(MeasurementError):
        wake_errors(np.ones(9), np.ones(9), first=0)
    with pytest.raises(MeasurementError):
        wake_errors(np.ones(10), np.ones(8), first=0)


def test_step_gain_is_the_reference_output_over_the_sampled_input():
    vid = np.full(10, 0.25)
    vod = np.full(10, 0.9951)
    vod[:5] = 0.5
    assert step_gain(vod, vid) == pytest.approx(3.9804)
    assert step_gain(-vod, vid) == pytest.approx(-3.9804)


def test_step_gain_rejects_a_zero_or_short_input():
    with pytest.raises(MeasurementError):
        step_gain(np.ones(10), np.zeros(10))
    with pytest.raises(MeasurementError):
        step_gain(np.ones(10), np.ones(9))


@pytest.mark.parametrize("values, larger", [([3.0, -4.0], -4.0), ([-4.0, 3.0], -4.0),
                                            ([5.0, -4.0], 5.0), ([-4.0, 5.0], 5.0)])
def test_larger_magnitude_keeps_its_sign(values, larger):
    assert larger_magnitude(values) == larger


def test_larger_magnitude_rejects_nothing_or_nan():
    with pytest.raises(MeasurementError):
        larger_magnitude([])
    with pytest.raises(MeasurementError):
        larger_magnitude([1.0, float("nan")])


def test_steady_window_refuses_pd_or_an_input_step_inside_it():
    t = np.array([0.0, 10.0, 10.001, 20.0])
    low = np.zeros(4)
    high_after_ten = np.array([0.0, 0.0, 1.8, 1.8])
    check_steady(t, high_after_ten, [low], 1.0, 9.9, 0.9, "window")
    with pytest.raises(MeasurementError, match="pd is high"):
        check_steady(t, high_after_ten, [low], 1.0, 10.1, 0.9, "window")
    with pytest.raises(MeasurementError, match="pd is high"):
        check_steady(t, high_after_ten[::-1], [low], 9.9, 19.0, 0.9, "window")
    with pytest.raises(MeasurementError, match="input changes"):
        check_steady(t, low, [low, high_after_ten * 1e-3], 1.0, 10.1, 0.9, "window")
    with pytest.raises(MeasurementError, match="outside"):
        check_steady(t, low, [low], 1.0, 21.0, 0.9, "window")
