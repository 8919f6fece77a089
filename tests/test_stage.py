import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
VDD = 1.8
PERIOD = 10e-6
COLUMNS = ["time", "v(outp)", "v(outn)", "v(phi1)", "v(phi2)", "v(pd)", "v(ready)",
           "v(inps)", "v(inns)", "i(vdd)", "i(vdds)", "v(cyc2)", "v(cyc1)", "v(cyc0)", "v(gain1)", "v(gain0)"]


def schedule(hold, sleep2=None, period=PERIOD):
    """Edges of the stage bench for a hold, as the deck times them."""
    times = {"pd_fall1": 3 * period + 30e-9}
    times["ready1"] = times["pd_fall1"] + hold * period
    times["sleep2"] = times["ready1"] + 10.2 * period - 30e-9 if sleep2 is None else sleep2
    times["pd_fall2"] = times["sleep2"] + 5.8 * period + 30e-9
    times["ready2"] = times["pd_fall2"] + hold * period
    times["levels"] = times["ready2"] + 10.05 * period - 30e-9
    times["stop"] = times["levels"] + 9.95 * period
    return times


def steps(edges, start, stop=None):
    """Breakpoints of a signal that takes value v from each edge time on, with 1 ns transitions."""
    points = [(start, edges[0][1])]
    for time, value in edges[1:]:
        points += [(time, points[-1][1]), (time + 1e-9, value)]
    if stop is not None:
        points.append((stop, points[-1][1]))
    return points


def write_stage(path, hold=4, sleep2=None, change=None, swap=False, cycles_level=None, programmed=None,
                period=PERIOD, pins_after=(1, 0), output_after=1.0, pin_change=None):
    """A stage.dat with known figures, the two wake-ups' values exchanged by swap.

    Burst gain 3.99, dc gain 4.0, CM vdd/2 + 43 mV in phase 1 and vdd/2 + 3 mV or
    vdd/2 - 4 mV at the sample, first-conversion errors of 0.02 % and 2 mV or -0.05 %
    and -6 mV, sleeps of 50 nA or 80 nA with 1 uA spikes within 5 us of their ends.
    change moves the burst input to 0.2 V from that time on. The cycles pins
    program the hold (or `programmed`), or sit at cycles_level (a fraction of vdd).
    The gain pins set 4 and move to pins_after at pin_change (by default halfway
    through the second sleep), and output_after scales the output from then on.
    """
    at = schedule(hold, sleep2, period)
    stop = at["stop"]
    periods = int(np.ceil(stop / period))
    half = period / 2
    vcm = VDD / 2

    inputs = [(0.0, 0.25)] + [(at["levels"] + 2 * period * n + 10e-9, level)
                              for n, level in enumerate([-0.15, -0.075, 0.0, 0.075, 0.15])]
    if change is not None:
        inputs = sorted(inputs + [(change, 0.2)])
    vids = steps(inputs, 0.0, stop)

    def vid(time):
        return np.interp(time, *zip(*vids))

    wakes = [{"vod_error": 2e-4, "cm_error": 2e-3, "cm": vcm + 3e-3, "ipd": 50e-9},
             {"vod_error": -5e-4, "cm_error": -6e-3, "cm": vcm - 4e-3, "ipd": 80e-9}]
    if swap:
        wakes.reverse()

    if pin_change is None:
        pin_change = (at["sleep2"] + at["pd_fall2"]) / 2

    def asleep(time):
        return time < at["pd_fall1"] or at["sleep2"] < time < at["pd_fall2"]

    phi1, phi2, outp, outn = [], [], [], []
    for k in range(periods):
        base = k * period
        phi1 += [(base + 25e-9, 0), (base + 27e-9, VDD), (base + half - 25e-9, VDD), (base + half - 23e-9, 0)]
        phi2 += [(base + half + 25e-9, 0), (base + half + 27e-9, VDD), (base + period - 25e-9, VDD),
                 (base + period - 23e-9, 0)]
        wake = wakes[0] if base < at["sleep2"] else wakes[1]
        ready = at["ready1"] if base < at["sleep2"] else at["ready2"]
        for lo, hi, phase in ((30e-9, half - 30e-9, 1), (half + 30e-9, period - 30e-9, 2)):
            if asleep(base + lo):
                cm, vod = 0.06, 0.0
            elif phase == 1:
                cm, vod = vcm + 0.043, 0.0
            else:
                sampled = vid(base + half - 24e-9)
                vod = 3.99 * sampled if base + lo < at["levels"] else 4.0 * sampled + 2e-3
                cm = wake["cm"]
                if base + lo > pin_change:
                    vod *= output_after
                if ready < base + lo < ready + period:
                    vod *= 1 + wake["vod_error"]
                    cm += wake["cm_error"]
            for time in (base + lo, base + hi):
                outp.append((time, cm + vod / 2))
                outn.append((time, cm - vod / 2))

    pd = steps([(0, VDD), (at["pd_fall1"], 0), (at["sleep2"], VDD), (at["pd_fall2"], 0)], 0.0, stop)
    ready = steps([(0, 0), (at["ready1"], VDD), (at["sleep2"], 0), (at["ready2"], VDD)], 0.0, stop)
    idd = steps([(0, 1e-6), (2e-6, wakes[0]["ipd"]), (at["pd_fall1"] - 3e-6, 1e-6), (at["pd_fall1"], 15e-6),
                 (at["sleep2"], 1e-6), (at["sleep2"] + 3e-6, wakes[1]["ipd"]), (at["pd_fall2"] - 3e-6, 1e-6),
                 (at["pd_fall2"], 15e-6)], 0.0, stop)

    gain1 = steps([(0, VDD), (pin_change, VDD * pins_after[0])], 0.0, stop)
    gain0 = steps([(0, 0), (pin_change, VDD * pins_after[1])], 0.0, stop)
    signals = {"v(phi1)": [(0.0, 0)] + phi1, "v(gain1)": gain1, "v(gain0)": gain0, "v(phi2)": [(0.0, 0)] + phi2, "v(pd)": pd, "v(ready)": ready,
               "v(outp)": outp, "v(outn)": outn, "vid": vids, "idd": idd}
    grid = np.unique(np.concatenate([[time for time, _ in points] for points in signals.values()]))
    grid = grid[grid <= stop]

    def wave(name):
        times, values = zip(*signals[name])
        return np.interp(grid, times, values)

    table = {"time": grid, "i(vdd)": -wave("idd"), "i(vdds)": np.full(grid.size, -0.3e-6),
             "v(inps)": vcm + wave("vid") / 2, "v(inns)": vcm - wave("vid") / 2}
    for bit, name in enumerate(("v(cyc0)", "v(cyc1)", "v(cyc2)")):
        pins = hold if programmed is None else programmed
        level = ((pins - 1) >> bit & 1) if cycles_level is None else cycles_level
        table[name] = np.full(grid.size, level * VDD)
    for name in ("v(outp)", "v(outn)", "v(phi1)", "v(phi2)", "v(pd)", "v(ready)", "v(gain1)", "v(gain0)"):
        table[name] = wave(name)
    np.savetxt(path / "stage.dat", np.column_stack([table[name] for name in COLUMNS]),
               header=" ".join(COLUMNS), comments="", fmt="%.12e")
    return at


def run_post(directory):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(directory), "SIGNOFF_VDD": str(VDD)}
    result = subprocess.run([sys.executable, "-m", "gainstage.post", "stage"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


@pytest.mark.parametrize("swap", [False, True])
def test_known_figures_and_the_worse_of_two_in_either_order(tmp_path, swap):
    write_stage(tmp_path, swap=swap)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr

    assert figures["gain_step"] == pytest.approx(3.99, abs=1e-6)
    assert figures["vod_burst_v"] == pytest.approx(0.9975, abs=1e-6)
    assert figures["gain"] == pytest.approx(4.0, abs=1e-6)
    assert figures["vocm_step_mv"] == pytest.approx(43.5, abs=1e-3)
    assert figures["vocm_half_mv"] == pytest.approx(-4.0, abs=1e-3)
    assert figures["wake_vod_pct"] == pytest.approx(0.05, abs=1e-4)
    assert figures["wake_vocm_mv"] == pytest.approx(6.0, abs=1e-3)
    assert figures["ipd_na"] == pytest.approx(80.0, abs=1e-3)
    assert figures["idd_ua"] == pytest.approx(15.3, abs=1e-4)
    assert figures["charge_pc"] == pytest.approx(153.0, abs=1e-3)

    first, second = (3.0, -4.0) if not swap else (-4.0, 3.0)
    assert figures["vocm_half1_mv"] == pytest.approx(first, abs=1e-3)
    assert figures["vocm_half2_mv"] == pytest.approx(second, abs=1e-3)
    first, second = (50.0, 80.0) if not swap else (80.0, 50.0)
    assert figures["ipd1_na"] == pytest.approx(first, abs=1e-3)
    assert figures["ipd2_na"] == pytest.approx(second, abs=1e-3)


def test_the_period_is_read_from_the_clock(tmp_path):
    write_stage(tmp_path, period=5e-6)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["wake1_us"] == pytest.approx(20.0, abs=1e-3)
    assert figures["gain_step"] == pytest.approx(3.99, abs=1e-6)
    assert figures["gain"] == pytest.approx(4.0, abs=1e-6)
    assert figures["idd_ua"] == pytest.approx(15.3, abs=1e-4)
    assert figures["charge_pc"] == pytest.approx(76.5, abs=1e-3)


@pytest.mark.parametrize("hold", [1, 2, 3, 4, 5, 8])
def test_every_hold_gives_its_wake_time(tmp_path, hold):
    write_stage(tmp_path, hold=hold)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["wake1_us"] == pytest.approx(10.0 * hold, abs=1e-3)
    assert figures["wake2_us"] == pytest.approx(10.0 * hold, abs=1e-3)
    assert figures["gain_step"] == pytest.approx(3.99, abs=1e-6)


def test_a_sleep_inside_the_conversions_after_ready_is_refused(tmp_path):
    # a hold of 4 with the second sleep at 162 us, where an early fixed schedule had it
    write_stage(tmp_path, hold=4, sleep2=162e-6)
    result, figures = run_post(tmp_path)
    assert result.returncode == 1
    assert "pd is high" in result.stderr and "ready 1" in result.stderr
    assert "gain_step" not in figures


@pytest.mark.parametrize("wake, offset", [(1, 65e-6), (2, 1e-6)])
def test_an_input_change_inside_the_conversions_after_ready_is_refused(tmp_path, wake, offset):
    at = schedule(4)
    write_stage(tmp_path, change=at[f"ready{wake}"] + offset)
    result, _ = run_post(tmp_path)
    assert result.returncode == 1
    assert "input changes" in result.stderr and f"ready {wake}" in result.stderr


def test_a_missing_column_or_a_garbled_value_fails(tmp_path):
    write_stage(tmp_path)
    lines = (tmp_path / "stage.dat").read_text().splitlines()

    (tmp_path / "stage.dat").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    result, _ = run_post(tmp_path)
    assert result.returncode == 1 and "two wake-ups expected" in result.stderr

    garbled = lines[:100] + [lines[100].replace("e", "x", 1)] + lines[101:]
    (tmp_path / "stage.dat").write_text("\n".join(garbled) + "\n")
    result, _ = run_post(tmp_path)
    assert result.returncode == 1 and "not numeric" in result.stderr

    header = lines[0].replace("v(pd)", "v(pdx)")
    (tmp_path / "stage.dat").write_text("\n".join([header] + lines[1:]) + "\n")
    result, _ = run_post(tmp_path)
    assert result.returncode == 1 and "lacks" in result.stderr


@pytest.mark.parametrize("hold", [1, 2, 3])
def test_a_wake_up_that_misses_the_programmed_hold_is_refused(tmp_path, hold):
    # ready one to three periods early, as a miscounting sequencer gives it
    write_stage(tmp_path, hold=hold, programmed=4)
    result, figures = run_post(tmp_path)
    assert result.returncode == 1
    assert "program a hold of 4" in result.stderr and "wake-up 1" in result.stderr
    assert "wake_us" not in figures


def test_a_late_ready_is_refused_too(tmp_path):
    write_stage(tmp_path, hold=4, programmed=3)
    result, _ = run_post(tmp_path)
    assert result.returncode == 1 and "program a hold of 3" in result.stderr


def test_a_cycles_pin_at_mid_level_is_refused(tmp_path):
    write_stage(tmp_path, cycles_level=0.5)
    result, _ = run_post(tmp_path)
    assert result.returncode == 1 and "neither low nor high" in result.stderr


def test_a_gain_set_while_asleep_is_read_from_the_first_conversion(tmp_path):
    write_stage(tmp_path, pins_after=(0, 1), output_after=0.5)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["gain_nominal1"] == 4 and figures["gain_nominal2"] == 2
    assert figures["gain_step2"] == pytest.approx(1.995, abs=1e-6)
    assert figures["gain_change_pct"] == pytest.approx(0.05, abs=1e-6)
    assert figures["gain_change_pct"] == pytest.approx(figures["wake2_vod_pct"], abs=1e-6)


def test_an_unchanged_gain_gives_the_second_wake_error(tmp_path):
    write_stage(tmp_path)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["gain_nominal2"] == 4
    assert figures["gain_change_pct"] == pytest.approx(0.05, abs=1e-6)


def test_a_macro_that_keeps_the_old_gain_is_refused(tmp_path):
    write_stage(tmp_path, pins_after=(0, 1))
    result, figures = run_post(tmp_path)
    assert result.returncode == 1
    assert "not at the 2" in result.stderr
    assert "gain_change_pct" not in figures


def test_gain_pins_that_move_while_awake_are_refused(tmp_path):
    at = schedule(4)
    write_stage(tmp_path, pins_after=(0, 1), output_after=0.5, pin_change=at["ready2"] + 3 * PERIOD)
    result, _ = run_post(tmp_path)
    assert result.returncode == 1 and "changes while awake in wake-up 2" in result.stderr
