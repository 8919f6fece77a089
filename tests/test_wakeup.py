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

# the row's runs: phi1 edges in ns and reset holds in periods
EDGES = (2, 5, 10)
HOLDS = (1, 2, 3, 4)


def schedule(hold):
    """The deck's first release, second sleep and second release for a hold."""
    sleep = (3.5 + hold) * PERIOD + 2e-9
    return 2.5 * PERIOD + 2e-9, sleep, sleep + PERIOD


def clock_rise(after):
    """First rising phi1 edge of the deck (25 ns + k periods, 2 ns edges) after an instant."""
    return 26e-9 + PERIOD * np.ceil((after - 26e-9) / PERIOD)


def levels(edges, start, stop):
    """Breakpoints of a logic signal that starts at `start` and flips at each edge, 1 ns transitions."""
    points, value = [(0.0, start)], start
    for time in sorted(edges):
        points += [(time, value), (time + 1e-9, VDD - value)]
        value = VDD - value
    return points + [(stop, value)]


def write_run(path, hold, wakes=None, pd_edges=None, extra_ready=(), stop=None, cycles=None):
    """A sequencer.dat of the deck's schedule; wakes gives each wake-up's pd-to-ready time."""
    stop = wakeup.stop(hold) if stop is None else stop
    cycles = hold - 1 if cycles is None else cycles
    first, sleep, second = schedule(hold)
    wakes = [hold * PERIOD] * 2 if wakes is None else wakes
    falls = [clock_rise(release) + 0.3e-9 for release in (first, second)] if pd_edges is None else pd_edges
    phi1 = [(0.0, 0.0)]
    for k in range(int(stop / PERIOD) + 1):
        base = k * PERIOD
        phi1 += [(base + 25e-9, 0.0), (base + 27e-9, VDD), (base + 4.975e-6, VDD), (base + 4.977e-6, 0.0)]
    signals = {
        "v(phi1)": phi1,
        "v(sleep)": levels([first, sleep, second], VDD, stop),
        "v(pd)": levels([falls[0], sleep + 1e-9, falls[1]], VDD, stop),
        "v(ready)": levels([falls[0] + wakes[0], sleep + 1e-9, falls[1] + wakes[1], *extra_ready], 0.0, stop),
        "v(cyc2)": [(0.0, VDD * (cycles // 4)), (stop, VDD * (cycles // 4))],
        "v(cyc1)": [(0.0, VDD * (cycles // 2 % 2)), (stop, VDD * (cycles // 2 % 2))],
        "v(cyc0)": [(0.0, VDD * (cycles % 2)), (stop, VDD * (cycles % 2))],
    }
    grid = np.unique(np.concatenate([[time for time, _ in points] for points in signals.values()]))
    grid = grid[grid <= stop]
    names = wakeup.COLUMNS + ["v(cyc2)", "v(cyc1)", "v(cyc0)"]
    columns = [grid] + [np.interp(grid, *zip(*signals[name])) for name in names[1:]]
    path.mkdir(exist_ok=True)
    np.savetxt(path / wakeup.RECORD, np.column_stack(columns), header=" ".join(names), comments="", fmt="%.12e")
    return path / wakeup.RECORD


def run_post(directory, hold=None):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(directory), "SIGNOFF_VDD": str(VDD)}
    if hold is not None:
        environment["SIGNOFF_HOLD"] = str(hold)
    result = subprocess.run([sys.executable, "-m", "gainstage.post", "sequencer_edges"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("hold", HOLDS)
def test_right_counts_give_the_hold_and_no_miscount(tmp_path, edge, hold):
    write_run(tmp_path / f"{edge}n_{hold}", hold)
    result, figures = run_post(tmp_path / f"{edge}n_{hold}", hold)
    assert result.returncode == 0, result.stderr
    assert figures["miscounts"] == 0
    assert figures["wake2_us"] == pytest.approx(hold * 10.0, abs=1e-6)
    assert len(figures) == 2 + 1


@pytest.mark.parametrize("hold", [5, 6, 8])
def test_holds_beyond_four_are_read_from_the_third_cycles_pin(tmp_path, hold):
    write_run(tmp_path, hold)
    result, figures = run_post(tmp_path, hold)
    assert result.returncode == 0, result.stderr
    assert figures["miscounts"] == 0
    assert figures["wake1_us"] == pytest.approx(hold * 10.0, abs=1e-6)


def test_ready_a_period_early_is_one_miscount_and_its_time_is_printed(tmp_path):
    write_run(tmp_path, 4, wakes=[4 * PERIOD, 3 * PERIOD])
    result, figures = run_post(tmp_path, 4)
    assert result.returncode == 0, result.stderr
    assert figures["miscounts"] == 1
    assert figures["wake2_us"] == pytest.approx(30.0, abs=1e-6)


def test_pd_at_the_wrong_edge_and_a_second_ready_are_miscounts(tmp_path):
    first, _, second = schedule(2)
    late = [clock_rise(first) + 4.9503e-6, clock_rise(second) + 0.3e-9]
    path = write_run(tmp_path / "late", 2, pd_edges=late)
    assert [right for _, right in wakeup.wakeups(path, 2, VDD)] == [False, True]

    path = write_run(tmp_path / "twice", 1, extra_ready=(72e-6, 73e-6))
    assert [right for _, right in wakeup.wakeups(path, 1, VDD)] == [True, False]


def test_a_wake_up_without_ready_has_no_time_and_is_a_miscount(tmp_path):
    path = write_run(tmp_path, 4, wakes=[4 * PERIOD, 60e-6])
    assert wakeup.wakeups(path, 4, VDD)[1] == (None, False)


def test_a_short_record_or_a_missing_run_fails(tmp_path):
    path = write_run(tmp_path / "short", 4, stop=120e-6)
    with pytest.raises(MeasurementError, match="before 135 us"):
        wakeup.wakeups(path, 4, VDD)

    (tmp_path / "missing").mkdir()
    result, figures = run_post(tmp_path / "missing", 2)
    assert result.returncode != 0
    assert "miscounts" not in figures


def test_a_run_whose_pins_disagree_with_its_hold_fails(tmp_path):
    write_run(tmp_path, 3, cycles=1)
    result, figures = run_post(tmp_path, 3)
    assert result.returncode != 0
    assert "cycles pins program 2" in result.stderr
    assert "miscounts" not in figures
