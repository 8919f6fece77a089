import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

from run_flow import (FlowError, drc_report_entries, drc_violations, layout_drc_items,  # noqa: E402
                      magic_drc, magic_drc_rules, merged_layouts, metric, route_log_violations, sta_slacks, worst_slacks)


def test_clean_run_counts_no_violation():
    assert drc_violations(CASES / "flow_clean", CASES / "flow_clean") == 0


def test_dirty_run_adds_routing_antenna_and_layout_counts():
    folder = CASES / "flow_dirty"
    assert route_log_violations(folder / "5_2_route.log") == 2
    assert drc_report_entries(folder / "5_route_drc.rpt") == 2
    assert layout_drc_items(folder / "6_drc.lyrdb") == 1
    assert drc_violations(folder, folder) == 4


def test_counts_that_disagree_fail(tmp_path):
    shutil.copytree(CASES / "flow_dirty", tmp_path, dirs_exist_ok=True)
    (tmp_path / "5_route_drc.rpt").write_text("")
    with pytest.raises(FlowError, match="disagree"):
        drc_violations(tmp_path, tmp_path)


def test_truncated_route_log_fails():
    with pytest.raises(FlowError, match="no routing violation count"):
        route_log_violations(CASES / "flow_route_garbled.log")


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError, match="lists no violation"):
        drc_report_entries(CASES / "flow_route_garbled.rpt")


def test_garbled_layout_database_fails():
    with pytest.raises(FlowError, match="not a report database"):
        layout_drc_items(CASES / "flow_drc_garbled.lyrdb")


def test_missing_reports_fail(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        drc_violations(tmp_path, tmp_path)
    with pytest.raises(FlowError, match="cannot read"):
        layout_drc_items(tmp_path / "6_drc.lyrdb")


def test_metric_must_be_an_integer(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": "0"}')
    with pytest.raises(FlowError, match="no integer"):
        metric(path, "detailedroute__route__drc_errors")
    path.write_text('{"detailedroute__route__drc_errors": 0')
    with pytest.raises(FlowError, match="not JSON"):
        metric(path, "detailedroute__route__drc_errors")


def test_clean_magic_report_counts_nothing():
    assert magic_drc_rules(CASES / "magic_drc_clean.rpt") == {}


def test_dirty_magic_report_counts_each_rule():
    rules = magic_drc_rules(CASES / "magic_drc_dirty.rpt")
    assert rules == {"poly overlap of poly contact < 0.08um in one direction (licon.8a)": 14}


def test_magic_rules_add_up(tmp_path):
    path = tmp_path / "magic_drc.rpt"
    path.write_text("magic drc(full) gs_sequencer flattened, 28 child cells\n"
                    "14 poly overlap of poly contact < 0.08um in one direction (licon.8a)\n"
                    "2 Metal1 spacing < 0.14um (met1.2)\ntotal 16\n")
    assert sum(magic_drc_rules(path).values()) == 16


def test_truncated_magic_report_fails():
    with pytest.raises(FlowError, match="without its total"):
        magic_drc_rules(CASES / "magic_drc_garbled.rpt")


@pytest.mark.parametrize("text, message", [
    ("", "not a Magic DRC report"),
    ("magic drc(full) gs_other flattened, 28 child cells\ntotal 0\n", "not a Magic DRC report"),
    ("magic drc(full) gs_sequencer flattened, 0 child cells\ntotal 0\n", "not a Magic DRC report"),
    ("magic drc(full) gs_sequencer flattened, 28 child cells\n14 licon.8a\ntotal 0\n", "a total of 0"),
    ("magic drc(full) gs_sequencer flattened, 28 child cells\nlicon.8a\ntotal 0\n", "unread line"),
])
def test_bad_magic_reports_fail(tmp_path, text, message):
    path = tmp_path / "magic_drc.rpt"
    path.write_text(text)
    with pytest.raises(FlowError, match=message):
        magic_drc_rules(path)


def test_missing_magic_report_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        magic_drc_rules(tmp_path / "magic_drc.rpt")


def test_magic_without_a_layout_fails(tmp_path):
    with pytest.raises(FlowError, match="magic exited with 1"):
        magic_drc(tmp_path / "6_final.gds", tmp_path, dict(os.environ))


def test_merged_layouts_are_read(tmp_path):
    assert merged_layouts(CASES / "flow_merge.log") == [
        "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"]
    path = tmp_path / "6_1_merge.log"
    path.write_text("KLayout 0.30.8\n[INFO] Reporting cells prior to loading DEF ...\n")
    with pytest.raises(FlowError, match="no merged layout"):
        merged_layouts(path)


def test_sta_slacks_are_read():
    slacks = sta_slacks((CASES / "flow_sta_good.log").read_text())
    assert slacks == {"setup_slack": 7999.301714, "hold_slack": 0.275287}


def test_unconstrained_sta_fails():
    with pytest.raises(FlowError, match="no constrained path"):
        sta_slacks((CASES / "flow_sta_unconstrained.log").read_text())


def test_sta_without_hold_fails():
    with pytest.raises(FlowError, match="no hold_slack"):
        sta_slacks((CASES / "flow_sta_garbled.log").read_text())


@pytest.mark.parametrize("text", ["setup_slack 1.0\nhold_slack 0.2x\n", "setup_slack 1.0\nhold_slack nan\n",
                                  "setup_slack 1.0\nsetup_slack 2.0\nhold_slack 0.1\n"])
def test_bad_sta_lines_fail(text):
    with pytest.raises(FlowError):
        sta_slacks(text)


def test_worst_slack_is_taken_from_either_corner_in_either_order():
    slow = {"setup_slack": 7998.0, "hold_slack": 0.86}
    fast = {"setup_slack": 7999.3, "hold_slack": 0.27}
    for slacks in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert worst_slacks(slacks) == {"setup_slack": 7998.0, "hold_slack": 0.27}


def test_one_corner_is_not_enough():
    with pytest.raises(FlowError, match="1 corner"):
        worst_slacks({"slow": {"setup_slack": 1.0, "hold_slack": 1.0}})
