import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from netcaps import NetlistError, couplings, rows, total  # noqa: E402

CASES = ROOT / "tests" / "cases"


def tiny():
    return couplings((CASES / "netcaps_tiny.spice").read_text())


def test_parallel_capacitors_add_in_either_order():
    assert tiny()[("outp", "vctl")] == pytest.approx(2.5e-15)


def test_totals_count_every_neighbour_once():
    pairs = tiny()
    assert total(pairs, "outp") == pytest.approx(7.5e-15)
    assert total(pairs, "outn") == pytest.approx(5.5e-15)


def test_rows_in_femtofarads():
    assert rows(tiny(), [("outp", "outn")], ["vctl", "vss"]) == [
        ["outp", pytest.approx(7.5), pytest.approx(2.5), pytest.approx(4.0)],
        ["outn", pytest.approx(5.5), pytest.approx(1.5), pytest.approx(3.0)],
    ]


def test_a_net_with_no_capacitor_fails():
    with pytest.raises(NetlistError, match="vbn"):
        rows(tiny(), [("outp", "outn")], ["vbn"])


def test_garbled_value_fails():
    with pytest.raises(NetlistError, match="two"):
        couplings((CASES / "netcaps_garbled.spice").read_text())


def test_netlist_without_capacitors_fails():
    with pytest.raises(NetlistError):
        couplings("* empty\n.subckt none a b\n.ends none\n")
