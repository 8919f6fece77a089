import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gainstage import post
from gainstage.waveform import MeasurementError

ROOT = Path(__file__).parent.parent


def run(bench, directory, **env):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(directory), "SIGNOFF_VDD": "1.8",
                   "SIGNOFF_TEMP": "27", **env}
    return subprocess.run([sys.executable, "-m", "gainstage.post", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_missing_run_file_fails_with_a_message(tmp_path):
    for bench in ("stage", "settle", "headroom", "loop", "thd", "offset", "noise", "levels"):
        result = run(bench, tmp_path)
        assert result.returncode == 1, bench
        assert "cannot read" in result.stderr
        assert " = " not in result.stdout


def test_unknown_bench_and_missing_folder_fail(tmp_path):
    assert run("nobench", tmp_path).returncode == 2
    environment = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, "-m", "gainstage.post", "stage"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 2


def headroom_table(path, servo_vid=0.0):
    devices = ("tail", "tailc", "fold", "casn", "casp", "load", "pref", "nref")
    names = ["i-sweep", "iref_ua"] + [f"{d}_{p}" for d in devices for p in ("vds", "vdsat")]
    names += ["vid", "vctl_gap", "step_vid_mv", "ota_ua", "bias_ua"]
    rows = []
    for step in range(26):
        iref = 0.25 + 0.05 * step
        row = [iref * 1e-6, iref] + [0.2, 0.15] * len(devices)
        row += [servo_vid, 0.01, 0.3 * iref, 15.6 * iref, 1.15 + 2.25 * iref]
        rows.append(" ".join(f"{value:.7e}" for value in row))
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def test_headroom_prints_margins_and_the_ladder(tmp_path):
    headroom_table(tmp_path / "headroom.dat")
    result = run("headroom", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["casn_vds_mv_1u4"]) == 200
    assert float(figures["least_margin_mv_0u25"]) == 50
    assert float(figures["step_vid_mv_1u5"]) == 0.45
    assert abs(float(figures["ladder_ua"]) - 1.15) < 1e-6


def test_headroom_fails_when_a_servo_ran_out(tmp_path):
    headroom_table(tmp_path / "headroom.dat", servo_vid=0.2)
    result = run("headroom", tmp_path)
    assert result.returncode == 1
    assert "servos" in result.stderr


def write_levels(path, gain_pins, slope):
    period, vdd, step = 10e-6, 1.8, 5e-9
    t = np.arange(0, 9 * period + step / 2, step)
    phase = t % period
    phi1 = np.where((phase > 25e-9) & (phase < period / 2 - 25e-9), vdd, 0.0)
    phi2 = np.where((phase > period / 2 + 25e-9) & (phase < period - 25e-9), vdd, 0.0)
    cfrst = np.where(t < 3 * period + 25e-9, vdd, 0.0)
    full = 0.3 / 2
    shares = [1, 1, 1, 1, -0.6, 0.2, -0.2, 0.6, -1]
    vid = np.array([2 * full * shares[min(int((x + period / 4) // period), 8)] for x in t])
    held = np.array([2 * full * shares[min(int(x // period), 8)] for x in t])
    vod = np.where((phi2 > 0) & (t > 3 * period), slope * held, 0.0)
    columns = {"time": t, "v(outp)": 0.9 + vod / 2, "v(outn)": 0.9 - vod / 2, "v(phi1)": phi1, "v(phi2)": phi2,
               "v(inps)": 0.9 + vid / 2, "v(inns)": 0.9 - vid / 2, "v(cfrst)": cfrst,
               "v(gain1)": np.full_like(t, gain_pins[0]), "v(gain0)": np.full_like(t, gain_pins[1])}
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_levels_gain_against_the_pins(tmp_path):
    write_levels(tmp_path / "levels.dat", (0.0, 1.8), 2 * 0.999)
    result = run("levels", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["gain_nominal"]) == 2
    assert abs(float(figures["gain_error_pct"]) + 0.1) < 1e-3


def test_levels_refuses_a_gain_pin_between_the_rails(tmp_path):
    write_levels(tmp_path / "levels.dat", (0.9, 1.8), 2.0)
    result = run("levels", tmp_path)
    assert result.returncode == 1
    assert "gain1" in result.stderr


def write_offset(path, vod):
    period, vdd, step = 10e-6, 1.8, 5e-9
    t = np.arange(0, 3 * period + step / 2, step)
    phase = t % period
    phi1 = np.where((phase > 25e-9) & (phase < period / 2 - 25e-9), vdd, 0.0)
    phi2 = np.where((phase > period / 2 + 25e-9) & (phase < period - 25e-9), vdd, 0.0)
    out = np.where(phi2 > 0, vod, 0.0)
    columns = {"time": t, "v(outp)": 0.9 + out / 2, "v(outn)": 0.9 - out / 2, "v(phi1)": phi1, "v(phi2)": phi2}
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


@pytest.mark.parametrize("gain, offset_mv", [(1, 20.0), (2, 10.0), (4, 5.0), (8, 2.5)])
def test_offset_is_referred_through_the_setting(tmp_path, gain, offset_mv):
    write_offset(tmp_path / "offset.dat", 0.02)
    (tmp_path / "setting.txt").write_text(f"gain {gain} period 1E-05 iref 1E-06\n")
    result = run("offset", tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split(" = ")[1]) == pytest.approx(offset_mv, rel=1e-6)


def test_offset_without_the_setting_fails(tmp_path):
    write_offset(tmp_path / "offset.dat", 0.02)
    result = run("offset", tmp_path)
    assert result.returncode == 1
    assert "setting" in result.stderr
    assert " = " not in result.stdout


def test_setting_pairs_are_read(tmp_path):
    (tmp_path / "setting.txt").write_text("gain 8 period 2E-05 iref 1.35E-06\n")
    assert post.run_setting(tmp_path) == {"gain": 8, "period": 2e-5, "iref": 1.35e-6}
    assert post.setting_capacitors(tmp_path) == (2.0e-12, 0.25e-12)


@pytest.mark.parametrize("text", ["", "gain", "gain 3 iref 1E-06", "gain four", "iref 1E-06"])
def test_a_setting_that_is_not_one_fails(tmp_path, text):
    (tmp_path / "setting.txt").write_text(text)
    with pytest.raises(MeasurementError):
        post.run_setting(tmp_path)


def test_every_setting_keeps_its_nominal_ratio():
    assert {gain: cs / cf for gain, (cs, cf) in post.CAPACITORS.items()} == {1: 1, 2: 2, 4: 4, 8: 8}
    assert post.CAPACITORS[4] == (post.CS, post.CF)
