import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent

spec = importlib.util.spec_from_file_location("sequencer_run", ROOT / "tb" / "run.py")
sequencer_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sequencer_run)

LOG = [
    "FAIL 129.955 us, cycles 0: sleep released from power-down: first conversion 0.000000000 V differs\n",
    "checks = 1730\n",
    "failures = 1\n",
    "/work/main/tb/gs_sequencer_tb.sv:326: $finish called at 13269955001 (1ps)\n",
]


def test_figures_are_read_and_other_lines_ignored():
    assert sequencer_run.parse(LOG, ["checks", "failures"]) == {"checks": 1730, "failures": 1}


def test_missing_figure_is_an_error():
    with pytest.raises(sequencer_run.BenchError, match="no result line for unknowns"):
        sequencer_run.parse(LOG, ["checks", "unknowns"])


def test_figure_printed_twice_is_an_error():
    with pytest.raises(sequencer_run.BenchError, match="failures printed twice"):
        sequencer_run.parse(LOG + ["failures = 0\n"], ["checks", "failures"])


def test_garbled_figure_is_not_read():
    with pytest.raises(sequencer_run.BenchError, match="no result line for failures"):
        sequencer_run.parse(["checks = 12\n", "failures = x\n"], ["checks", "failures"])


def test_zero_checks_is_an_error():
    with pytest.raises(sequencer_run.BenchError, match="no check ran"):
        sequencer_run.parse(["checks = 0\n", "failures = 0\n"], ["checks", "failures"])
