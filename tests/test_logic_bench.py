# ============================================================================
# test_logic_bench.py      log readers of the search logic bench
# ============================================================================

import pytest

from quartz import logic_bench
from quartz.logic_bench import BenchError, read_reset_log, read_search_log

SEARCH_GOOD = """\
PASS normal search: codes 15 14 13 12 11 10 9 8 7 6 5 4 5, held at 5
PASS stuck high: codes 15 14 13 12 11 10 9 8 7 6 5 4 3, held at the floor
PASS wait_select 0: interval of 32 periods
failures = 0
search_bench.sv:472: $finish called at 35884399267080 (1ps)
"""

SEARCH_FAILING = """\
PASS normal search: codes 15 14 13 12 11 10 9 8 7 6 5 4 5, held at 5
FAIL saturation at 15: period 132 of the case, code 0 left the range 3 to 15
FAIL wait_select 1: period 516 of the case, code 14 detector_enable 1 settled 0, reference 15 1 0
failures = 2
"""

RESET_GOOD = """\
checks = 1191
unknown_outputs = 0
"""


def test_good_search_log():
    failures, cases = read_search_log(SEARCH_GOOD)
    assert failures == 0
    assert [verdict for verdict, _ in cases] == ["PASS"] * 3
    assert cases[2][1] == "wait_select 0: interval of 32 periods"


def test_search_log_with_failures():
    failures, cases = read_search_log(SEARCH_FAILING)
    assert failures == 2
    assert [verdict for verdict, _ in cases] == ["PASS", "FAIL", "FAIL"]


@pytest.mark.parametrize("text", [
    SEARCH_GOOD.replace("failures = 0\n", ""),
    SEARCH_FAILING.replace("failures = 2\n", ""),
    "failures = 0\n",
    "",
])
def test_search_log_without_summary_or_cases(text):
    with pytest.raises(BenchError):
        read_search_log(text)


@pytest.mark.parametrize("line", ["failures = two", "failures =", "failures = -1", "failures = 0 1",
                                  "failures: 0", "failures = 1"])
def test_garbled_search_summary(line):
    with pytest.raises(BenchError):
        read_search_log(SEARCH_GOOD.replace("failures = 0", line))


def test_repeated_search_summary():
    with pytest.raises(BenchError):
        read_search_log(SEARCH_GOOD + "failures = 0\n")


def test_good_reset_log():
    assert read_reset_log("unknown code xxxx at 145959000 ns, reset asserted\n"
                          "checks = 1185\nunknown_outputs = 1\n") == 1
    assert read_reset_log(RESET_GOOD) == 0


@pytest.mark.parametrize("text", [
    "checks = 1191\n",
    "checks = 0\nunknown_outputs = 0\n",
    "checks = 1191\nunknown_outputs = none\n",
    "unknown_outputs = 0\n",
])
def test_bad_reset_log(text):
    with pytest.raises(BenchError):
        read_reset_log(text)


def test_missing_simulator(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.strip() == "logic: iverilog is not on PATH"
