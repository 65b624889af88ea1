# ============================================================================
# test_datasheet.py        datasheet readers of values.csv and zin data
# ============================================================================

from pathlib import Path

import pytest

from quartz import datasheet
from quartz.datasheet import DatasheetError

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


@pytest.fixture(scope="module")
def rows():
    return {row["name"]: row for row in datasheet.read_rows()}


@pytest.fixture(scope="module")
def values(rows):
    return datasheet.read_values(CASES / "values.csv", list(rows.values()))


def worst_of(rows, values, name):
    return datasheet.worst(rows[name], [(value, where) for value, where, _ in values[name]])


# ----------------------------------------------------------------------------
# values.csv
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, expected", [
    ("rneg_max_code",            (587.1, "ss")),
    ("rneg_floor_code",          (129.1, "ss")),
    ("period_deviation",         (17.5, "ff")),
    ("supply_shift",             (2.5, "ff")),
    ("rneg_floor_code_mismatch", (110.0, "tt full_sweep=0 sample 2")),
])
def test_worst_value_and_where(rows, values, name, expected):
    assert worst_of(rows, values, name) == expected


def test_missing_row_is_not_measured(rows, values):
    table = datasheet.characteristics_rows(list(rows.values()), values)
    amplitude = next(cells for cells in table if cells[0] == rows["amplitude"]["about"])
    assert amplitude == [rows["amplitude"]["about"], "at least 200, at most 500", "not measured", "", "mV", ""]
    assert len(table) == len(rows)


def test_missed_and_stretch_rows_are_marked(rows, values):
    table = {cells[0] + cells[1]: cells for cells in datasheet.characteristics_rows(list(rows.values()), values)}
    calibrated = table[rows["rneg_calibrated"]["about"] + "at least 150"]
    assert calibrated[2:] == ["140 (missed)", "tt", "kΩ", "extracted leaves"]
    stretch = table[rows["power_stretch"]["about"] + "at most 0.6 (stretch)"]
    assert stretch[2:] == ["0.45", "tt", "µW", "extracted leaves"]


def test_garbled_values_fail(rows):
    with pytest.raises(DatasheetError, match="'nine' is not a number"):
        datasheet.read_values(CASES / "garbled_values.csv", list(rows.values()))


def test_unknown_row_fails(rows, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nrneg_typo,tt,600,kOhm,schematic\n")
    with pytest.raises(DatasheetError, match="rneg_typo is in neither"):
        datasheet.read_values(path, list(rows.values()))


def test_missing_values_fail(rows, tmp_path):
    with pytest.raises(DatasheetError, match="no values.csv"):
        datasheet.read_values(tmp_path / "values.csv", list(rows.values()))


# ----------------------------------------------------------------------------
# zin data
# ----------------------------------------------------------------------------
def test_impedance_at_the_corner_supply():
    typical = datasheet.read_impedance(CASES / "zin.data", 1.8)
    slow = datasheet.read_impedance(CASES / "zin.data", 1.62)
    assert sorted(typical) == list(range(1, 16))
    assert typical[15] == pytest.approx((600.0, 2.5), rel=1e-6)
    assert slow[15] == pytest.approx((480.0, 2.5), rel=1e-6)
    assert typical[3][0] > slow[3][0]


def test_garbled_impedance_fails():
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_impedance(CASES / "garbled_zin.data", 1.8)


def test_missing_supply_fails():
    with pytest.raises(DatasheetError, match="no .ac result for code 1 at 1.98 V"):
        datasheet.read_impedance(CASES / "zin.data", 1.98)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def test_missing_run_fails_in_one_line(tmp_path, capsys):
    assert datasheet.main([f"RUN={tmp_path / 'none'}"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "no such run folder" in error


def test_run_without_values_fails_in_one_line(tmp_path, capsys):
    assert datasheet.main([f"RUN={tmp_path}"]) == 1
    assert capsys.readouterr().err == f"datasheet: {tmp_path / 'spec' / 'values.csv'}: no values.csv\n"
