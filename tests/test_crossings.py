# ============================================================================
# test_crossings.py        crossing corners and the table reader
# ============================================================================

import tomllib

import pytest

from quartz.crossings import CROSSINGS, configuration, list_table, read_table

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def test_configuration_adds_every_crossing():
    text = configuration()
    parsed = tomllib.loads(text)
    assert parsed["include"] == "signoff/xo.toml"
    assert [corner["name"] for corner in parsed["corner"]] == [c[0] for c in CROSSINGS]
    hot_low = next(c for c in parsed["corner"] if c["name"] == "ff_162v_70c")
    assert (hot_low["process"], hot_low["vdd"], hot_low["temp"]) == ("ff", 1.62, 70)


def test_passives_cross_the_devices():
    for name, process, vdd, temp, res, cap in CROSSINGS:
        if "passives" in name:
            assert (process == "ss") == (res == "low" and cap == "low")


def test_table_rows(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(HEADER + "| Threshold | at least 230 | 367.49 | mV | x | 367.49 | 367.49 | met on the schematic |\n")
    rows = read_table(table)
    assert rows == [["Threshold", "at least 230", "367.49", "mV", "x", "367.49", "367.49",
                     "met on the schematic"]]


def test_missing_table_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no table"):
        read_table(tmp_path / "table.md")


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(HEADER + "| Threshold | 367.49 |\n")
    with pytest.raises(RuntimeError, match="cannot read"):
        read_table(table)


def test_empty_table_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(HEADER)
    with pytest.raises(RuntimeError, match="no rows"):
        read_table(table)


def test_list_table_marks_misses_and_gaps():
    matrix = {("Threshold", "at least 230", "mV"): {"ss_198v_70c": "367.49", "ff_162v_70c": "201 (missed)"}}
    text = list_table(matrix)
    assert "   * - Threshold\n     - at least 230 mV\n     - 367.49\n     - 201 (missed)\n     - not run" in text
