import math

import numpy as np
import pytest

from gainstage import model
from gainstage.waveform import MeasurementError


def test_fit_returns_the_transfer_it_was_given():
    gain, cubic, offset = 3.9939, -0.0048, 1.2e-5
    outputs = [model.transfer(level, gain, cubic, offset) for level in (0.25, 0.0625, 0.0)]
    assert model.fit_transfer(*outputs) == pytest.approx((gain, cubic, offset), rel=1e-9, abs=1e-12)


def test_transfer_is_the_gain_at_the_step():
    assert model.transfer(0.25, 3.99, -0.01, 0.0) == pytest.approx(0.9975)


def test_fit_refuses_outputs_no_transfer_reaches():
    with pytest.raises(MeasurementError):
        model.fit_transfer(float("nan"), 0.25, 0.0)
    with pytest.raises(MeasurementError):
        model.fit_transfer(1.0, 0.0, 0.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_slew_rate_is_the_steeper_of_two_ramps(sign):
    # 1.5 V/us for 0.4 us, then half that rate
    t = np.linspace(0, 5e-6, 5001)
    vod = np.where(t < 0.4e-6, 1.5e6 * t, 0.6 + 0.75e6 * (t - 0.4e-6))
    assert model.slew_rate(t, sign * vod, 0.0) == pytest.approx(1.5e6, rel=1e-3)


def test_slew_rate_reads_after_its_start_only():
    t = np.linspace(0, 5e-6, 5001)
    vod = np.where(t < 1e-6, 3e6 * t, 3.0 + 1e6 * (t - 1e-6))
    assert model.slew_rate(t, vod, 1.5e-6) == pytest.approx(1e6, rel=1e-3)


def test_deck_gets_the_header_and_absolute_includes():
    deck = model.spice_deck("model_step.sp", "/run/header.spice", "/run/cells.spice").splitlines()
    assert deck[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    includes = [line for line in deck if line.startswith(".include")]
    assert includes[2] == f".include {model.ROOT / 'circuit' / 'gs_stage.sp'}"


def run(tmp_path, parameters, stimulus):
    return model.run_model(tmp_path, "case", parameters, stimulus)


def test_model_settles_to_its_transfer(tmp_path):
    parameters = {"GAIN": 3.99, "CUBIC_PER_V2": -0.005, "OFFSET_V": 1e-4}
    vod = run(tmp_path, parameters, [(0.25, 1), (0.25, 0), (0.0625, 0), (-0.25, 0)])
    assert vod[0] == 0.0
    expected = [model.transfer(level, 3.99, -0.005, 1e-4) for level in (0.25, 0.0625, -0.25)]
    # the default loop leaves about 5 uV of its step at the sampling instant
    assert vod[1:] == pytest.approx(expected, abs=1e-5)


def test_gain_pins_pick_the_setting(tmp_path):
    parameters = {"GAIN_1": 0.998, "GAIN_2": 1.997, "GAIN": 3.99, "GAIN_8": 7.97, "CUBIC_PER_V2": -0.005, "GBW_HZ": 10e6}
    for setting, gain, step in ((0, 0.998, 1.0), (1, 1.997, 0.5), (2, 3.99, 0.25), (3, 7.97, 0.125)):
        vod = run(tmp_path / str(setting), dict(parameters, SETTING=setting), [(step, 1), (step, 0), (step / 4, 0)])
        # each setting's own gain at its 1 v step, and the curvature scaled to the same output
        assert vod[1] == pytest.approx(gain * step, abs=2e-5)
        assert vod[2] == pytest.approx(model.transfer(0.0625, gain, -0.005, 0.0) * step * 4, abs=2e-5)


def test_wider_settings_settle_with_their_own_beta(tmp_path):
    # at beta 0.09 against 0.36 the same loop leaves a larger error at the sampling instant
    base = {"GBW_HZ": 1.5e6, "SLEW_V_PER_US": 10.0, "BETA_1": 0.36, "BETA_8": 0.09, "GAIN_1": 1.0, "GAIN_8": 8.0}
    fast = run(tmp_path / "fast", dict(base, SETTING=0), [(1.0, 0)])
    slow = run(tmp_path / "slow", dict(base, SETTING=3), [(0.125, 0)])
    assert abs(fast[0] - 1.0) < 1e-4
    assert abs(slow[0] - 1.0) > 1e-3


def test_model_slews_then_settles(tmp_path):
    # 0.2 V/us for 1 V leaves 0.8 V to slew in 4 us, then 0.93 us of single-pole decay
    gbw, beta, slew = 1.0e6, 0.2, 0.2
    tau = 1 / (2 * math.pi * beta * gbw)
    vod = run(tmp_path, {"GAIN": 4.0, "GBW_HZ": gbw, "BETA": beta, "SLEW_V_PER_US": slew}, [(0.25, 0)])
    linear = slew * 1e6 * tau
    slewing = (1.0 - linear) / (slew * 1e6)
    elapsed = 4930e-9
    expected = 1.0 - linear * math.exp(-(elapsed - slewing) / tau)
    assert vod[0] == pytest.approx(expected, abs=2e-3)
    assert vod[0] < 0.999


def test_noise_follows_its_seed(tmp_path):
    parameters = {"NOISE_VRMS": 1e-3, "SEED": 3}
    stimulus = [(0.0, 0)] * 64
    first = run(tmp_path / "a", parameters, stimulus)
    again = run(tmp_path / "b", parameters, stimulus)
    other = run(tmp_path / "c", dict(parameters, SEED=4), stimulus)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert 2e-3 < np.std(first) < 6e-3


def test_extra_lines_go_before_the_end():
    deck = model.spice_deck("settle.sp", "/run/header.spice", "/run/cells.spice",
                            model.setting_lines(8, "20u")).splitlines()
    assert deck[-4:] == [".param gain=8", ".param period=20u", ".meas tran run_gain param='gain'", ".end"]
    assert model.spice_deck("settle.sp", "h", "n").splitlines()[-1] == ".end"


def write_settle(directory, period, vod, gain):
    vdd, step = 1.8, 5e-9
    t = np.arange(0, 6 * period, step)
    phase = t % period
    phi2 = np.where((phase > period / 2 + 25e-9) & (phase < period - 25e-9), vdd, 0.0)
    columns = {"time": t, "v(outp)": 0.9 + vod / 2 * (t > 5 * period), "v(outn)": 0.9 - vod / 2 * (t > 5 * period),
               "v(phi2)": phi2}
    with open(directory / "settle.dat", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    (directory / "ngspice.log").write_text(f"  Measurements for Transient Analysis\n\nrun_gain            =  {gain:.5e}\n")


def test_settled_gain_is_the_nominal_times_the_step(tmp_path):
    write_settle(tmp_path, 20e-6, 0.996, 8)
    assert model.settled_gain(tmp_path, 1.8, 8, "20u") == pytest.approx(8 * 0.996)


@pytest.mark.parametrize("period, gain, asked", [(10e-6, 8, "20u"), (20e-6, 4, "20u")])
def test_settled_gain_refuses_another_setting(tmp_path, period, gain, asked):
    write_settle(tmp_path, period, 0.996, gain)
    with pytest.raises(MeasurementError):
        model.settled_gain(tmp_path, 1.8, 8, asked)


def test_settled_gain_refuses_a_missing_step(tmp_path):
    write_settle(tmp_path, 10e-6, 0.5, 2)
    with pytest.raises(MeasurementError):
        model.settled_gain(tmp_path, 1.8, 2, "10u")


def test_betas_follow_the_setting_capacitors():
    betas = model.setting_betas(0.4e-12)
    assert betas[4] == 0.5e-12 / (2.0e-12 + 0.5e-12 + 0.4e-12)
    assert betas[1] > betas[2] > betas[4] > betas[8]
    assert betas[8] == pytest.approx(0.25 / 2.65)
