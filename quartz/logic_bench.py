# ============================================================================
# logic_bench.py           search logic bench and reset test
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
RTL     = ROOT / "rtl" / "xo_search.sv"
BENCHES = ROOT / "benches" / "logic"

SEARCH_SOURCES = [RTL, BENCHES / "crystal_envelope.sv", BENCHES / "search_reference.sv",
                  BENCHES / "search_bench.sv"]
RESET_SOURCES  = [RTL, BENCHES / "reset_bench.sv"]

CASE_LINE = re.compile(r"(PASS|FAIL) (\S.*)")


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Log readers
# ----------------------------------------------------------------------------
def summary_value(text, name):
    """The whole number on the one line that reads NAME = N."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines of {name}, expected one")
    found = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if found is None:
        raise BenchError(f"unreadable summary line '{lines[0]}'")
    return int(found.group(1))


def read_search_log(text):
    """Failure count and the (verdict, text) of each case."""
    cases = [found.groups() for found in map(CASE_LINE.fullmatch, text.splitlines()) if found]
    if not cases:
        raise BenchError("no case lines in the search bench's log")
    failures = summary_value(text, "failures")
    failed = sum(verdict == "FAIL" for verdict, _ in cases)
    if failures != failed:
        raise BenchError(f"summary gives {failures} failures, but {failed} cases failed")
    return failures, cases


def read_reset_log(text):
    """Unknown output count of the reset test."""
    if summary_value(text, "checks") == 0:
        raise BenchError("the reset test made no checks")
    return summary_value(text, "unknown_outputs")


# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------
def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(command, folder, log):
    """Run one step, keep its output in the log file and return it."""
    done = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / log).write_text(output)
    if done.returncode != 0:
        reasons = [line.strip() for line in output.splitlines() if re.search(r"error|fatal|limit", line, re.I)]
        reason = f" ({reasons[0]})" if reasons else ""
        raise BenchError(f"{Path(command[0]).name} exited with code {done.returncode}{reason}, see {folder / log}")
    return output


def simulate(top, sources, folder):
    program = folder / f"{top}.vvp"
    run([tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", program, *sources], folder, f"{top}.build.log")
    return run([tool("vvp"), "-n", program], folder, f"{top}.log")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        failures, cases = read_search_log(simulate("search_bench", SEARCH_SOURCES, folder))
        unknown = read_reset_log(simulate("reset_bench", RESET_SOURCES, folder))
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for verdict, text in cases:
        print(f"{verdict} {text}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
