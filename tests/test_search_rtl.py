# ============================================================================
# test_search_rtl.py       xo_search testbench and lint
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "xo_search.sv", ROOT / "rtl" / "xo_search_cosim.sv"]
BENCH = ROOT / "tests" / "cases" / "search_tb.sv"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the search logic is unchecked")
    return path


def run(command, folder):
    return subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)


def test_search_bench(tmp_path):
    program = tmp_path / "search_tb.vvp"
    built = run([tool("iverilog"), "-g2012", "-Wall", "-s", "search_tb", "-o", program, RTL[0], BENCH], tmp_path)
    assert built.returncode == 0, built.stdout + built.stderr

    done = run([tool("vvp"), "-n", program], tmp_path)
    output = done.stdout + done.stderr
    failures = re.findall(r"(?m)^failures = (\d+)$", output)
    checks = re.findall(r"(?m)^checks = (\d+)$", output)
    assert done.returncode == 0, output
    assert failures == ["0"], output
    assert checks and int(checks[0]) >= 200, output
    assert "FAIL" not in output, output


def test_search_lint(tmp_path):
    linted = run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "xo_search_cosim", *RTL], tmp_path)
    assert linted.returncode == 0, linted.stdout + linted.stderr
