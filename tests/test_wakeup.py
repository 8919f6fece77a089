import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gainstage import wakeup
from gainstage.waveform import MeasurementError

ROOT = Path(__file__).parent.parent
VDD = 1.8
PERIOD = 10e-6
RELEASES = (25.002e-6, 85.002e-6)
SLEEP = 75.002e-6


def clock_rise(after):
    """First rising phi1 edge of the deck (25 ns + k periods, 2 ns edges) after an instant."""
    return 26e-9 + PERIOD * np.ceil((after - 26e-9) / PERIOD)


def levels(edges, start):
    """Breakpoints of a logic signal that starts at `start` and flips at each edge, 1 ns transitions."""
    points, value = [(0.0, start)], start
    for time in sorted(edges):
        points += [(time, value), (time + 1e-9, VDD - value)]
        value = VDD - value
    return points + [(wakeup.STOP, value)]


def write_run(path, hold, wakes=None, pd_edges=None, extra_ready=(), stop=wakeup.STOP):
    """A sequencer_*.dat of the deck's schedule; wakes gives each wake-up's pd-to-ready time."""
    wakes = [hold * PERIOD] * 2 if wakes is None else wakes
    falls = [clock_rise(release) + 0.3e-9 for release in RELEASES] if pd_edges is None else pd_edges
    phi1 = [(0.0, 0.0)]
    for k in range(int(stop / PERIOD) + 1):
        base = k * PERIOD
        phi1 += [(base + 25e-9, 0.0), (base + 27e-9, VDD), (base + 4.975e-6, VDD), (base + 4.977e-6, 0.0)]
    signals = {
        "v(phi1)": phi1,
        "v(sleep)": levels([RELEASES[0], SLEEP, RELEASES[1]], VDD),
        "v(pd)": levels([falls[0], SLEEP + 1e-9, falls[1]], VDD),
        "v(ready)": levels([falls[0] + wakes[0], SLEEP + 1e-9, falls[1] + wakes[1], *extra_ready], 0.0),
    }
    grid = np.unique(np.concatenate([[time for time, _ in points] for points in signals.values()]))
    grid = grid[grid <= stop]
    columns = [grid] + [np.interp(grid, *zip(*signals[name])) for name in wakeup.COLUMNS[1:]]
    np.savetxt(path, np.column_stack(columns), header=" ".join(wakeup.COLUMNS), comments="", fmt="%.12e")


def write_all(directory, change=None):
    for edge in wakeup.EDGES:
        for hold in wakeup.HOLDS:
            arguments = change(edge, hold) if change else {}
            write_run(directory / wakeup.run_name(edge, hold), hold, **arguments)


def run_post(directory):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(directory), "SIGNOFF_VDD": str(VDD)}
    result = subprocess.run([sys.executable, "-m", "gainstage.post", "sequencer_edges"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in figures.items()}


def test_right_counts_give_the_hold_and_no_miscount(tmp_path):
    write_all(tmp_path)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["miscounts"] == 0
    assert figures["wake_edge10_hold3_2_us"] == pytest.approx(30.0, abs=1e-6)
    assert len(figures) == 3 * 4 * 2 + 1


def test_ready_a_period_early_is_one_miscount_and_its_time_is_printed(tmp_path):
    write_all(tmp_path, lambda edge, hold: {"wakes": [hold * PERIOD, (hold - 1) * PERIOD]}
              if (edge, hold) == (5, 4) else {})
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["miscounts"] == 1
    assert figures["wake_edge5_hold4_2_us"] == pytest.approx(30.0, abs=1e-6)


def test_pd_at_the_wrong_edge_and_a_second_ready_are_miscounts(tmp_path):
    late = [clock_rise(RELEASES[0]) + 4.9503e-6, clock_rise(RELEASES[1]) + 0.3e-9]
    write_run(tmp_path / "late.dat", 2, pd_edges=late)
    assert [right for _, right in wakeup.wakeups(tmp_path / "late.dat", 2, VDD)] == [False, True]

    write_run(tmp_path / "twice.dat", 1, extra_ready=(120e-6, 121e-6))
    assert [right for _, right in wakeup.wakeups(tmp_path / "twice.dat", 1, VDD)] == [True, False]


def test_a_wake_up_without_ready_has_no_time_and_is_a_miscount(tmp_path):
    write_run(tmp_path / "never.dat", 4, wakes=[4 * PERIOD, 60e-6])
    assert wakeup.wakeups(tmp_path / "never.dat", 4, VDD)[1] == (None, False)


def test_a_short_record_or_a_missing_run_fails(tmp_path):
    write_run(tmp_path / "short.dat", 1, stop=120e-6)
    with pytest.raises(MeasurementError, match="before 135 us"):
        wakeup.wakeups(tmp_path / "short.dat", 1, VDD)

    write_all(tmp_path)
    (tmp_path / wakeup.run_name(10, 2)).unlink()
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "miscounts" not in figures
