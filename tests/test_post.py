import subprocess
import sys
from pathlib import Path

import numpy as np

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
