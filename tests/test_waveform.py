from pathlib import Path

import numpy as np
import pytest

from gainstage.waveform import (MeasurementError, average, crossing, crossings, read_ac_table,
                                read_table, sample)

CASES = Path(__file__).parent / "cases"


def test_table_is_read_by_name():
    table = read_table(CASES / "table_good.dat", ["time", "v(outn)", "v(outp)"])
    assert table["v(outp)"][1] == pytest.approx(1.15)
    assert table["v(outn)"][2] == pytest.approx(0.4)


def test_missing_column_fails():
    with pytest.raises(MeasurementError, match="lacks"):
        read_table(CASES / "table_good.dat", ["time", "v(ready)"])


def test_garbled_or_short_rows_fail():
    with pytest.raises(MeasurementError):
        read_table(CASES / "table_garbled.dat", ["time"])
    with pytest.raises(MeasurementError):
        read_table(CASES / "table_short_row.dat", ["time"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "none.dat", ["time"])


def test_ac_table_pairs_real_and_imaginary_parts():
    table = read_ac_table(CASES / "ac_good.dat", ["v(outp)", "i(vxp)"])
    assert table["v(outp)"][0] == pytest.approx(1 - 2j)
    assert table["i(vxp)"][1] == pytest.approx(1e-6j)
    with pytest.raises(MeasurementError):
        read_ac_table(CASES / "table_good.dat", ["v(outp)"])


def test_sampling_interpolates_and_refuses_outside():
    t = np.array([0.0, 1.0, 2.0])
    y = np.array([0.0, 10.0, 0.0])
    assert sample(t, y, [0.25, 1.5]) == pytest.approx([2.5, 5.0])
    with pytest.raises(MeasurementError):
        sample(t, y, [2.5])


def test_average_of_a_ramp_and_of_unequal_steps():
    t = np.array([0.0, 0.1, 1.0, 3.0, 4.0])
    assert average(t, 2 * t, 0.0, 4.0) == pytest.approx(4.0)
    assert average(t, 2 * t, 1.0, 3.0) == pytest.approx(4.0)
    with pytest.raises(MeasurementError):
        average(t, t, 1.0, 5.0)


def test_crossings_in_both_senses():
    t = np.linspace(0, 4, 401)
    y = np.sin(np.pi * t)
    assert crossings(t, y, 0.5, rising=True) == pytest.approx([1 / 6, 2 + 1 / 6], abs=1e-3)
    assert crossing(t, y, 0.5, rising=False) == pytest.approx(5 / 6, abs=1e-3)
    assert crossing(t, y, 0.5, rising=False, after=1.0) == pytest.approx(2 + 5 / 6, abs=1e-3)
    with pytest.raises(MeasurementError):
        crossing(t, y, 2.0, rising=True)
