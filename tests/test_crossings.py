# ============================================================================
# test_crossings.py        crossing corners, table reader and signoff relay
# ============================================================================

import io
import sys
import tomllib

import pytest

from quartz import progress
from quartz.crossings import CROSSINGS, Crossing, configuration, list_table, read_table, run_signoff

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


def test_signoff_output_passes_above_the_progress_line(capsys, tmp_path):
    script = "import sys; print('zin ss_198v_70c: rneg_max_kohm=577.71'); print('no model', file=sys.stderr); sys.exit(1)"
    stream = io.StringIO()
    with progress.Monitor("crossings", len(CROSSINGS), stream) as monitor:
        assert run_signoff([sys.executable, "-c", script], "ss_198v_70c", monitor, tmp_path) == 1
    captured = capsys.readouterr()
    assert captured.out == "zin ss_198v_70c: rneg_max_kohm=577.71\n"
    assert captured.err == "no model\n"
    assert stream.getvalue().endswith("crossings: ss_198v_70c done, 1 of 5 runs done, 0 s\n")


def test_crossing_counts_the_runs_begun(tmp_path):
    for point in ["ss_198v_70c", "ss_198v_70c_sample_1"]:
        (tmp_path / "spec" / "zin" / point).mkdir(parents=True)
        (tmp_path / "spec" / "zin" / point / "run.log").write_text("")
    crossing = Crossing(tmp_path)
    crossing.read()
    assert crossing.describe() == "2 ngspice runs begun"
