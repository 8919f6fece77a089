import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from restable import limit_text, netlist_source, table  # noqa: E402


def test_drawn_cells_are_named_extracted():
    assert netlist_source("signoff/gainstage.toml") == \
        "runs with gs_ota, gs_cmfb and gs_phase extracted and the other blocks schematic"


def test_configuration_without_layouts_is_schematic(tmp_path):
    config = tmp_path / "plain.toml"
    config.write_text('[library]\ncells = ["gs_ota"]\n')
    assert netlist_source(config) == "schematic runs"


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(OSError):
        netlist_source(tmp_path / "none.toml")


def test_limits_read_both_ways():
    assert limit_text({"min": 3.98, "max": 4.02, "unit": "V/V"}) == "3.98 to 4.02 V/V"
    assert limit_text({"min": 20, "unit": "%"}) == "at least 20 %"
    assert limit_text({"max": 10, "unit": "mV"}, unit=False) == "at most 10"


def test_table_columns_take_the_widest_cell():
    lines = table(["a", "bb"], [["ccc", "d"]])
    assert lines == ["===  ==", "a    bb", "===  ==", "ccc  d", "===  =="]


def test_netlist_note_is_read_from_the_line_signoff_prints():
    from restable import netlist_note
    assert netlist_note(["row x", "Not a sign-off. Schematic of gs_bias; runs in build/x"]) == "Schematic of gs_bias"
    assert netlist_note(["row x"]) is None
