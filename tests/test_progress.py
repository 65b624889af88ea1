# ============================================================================
# test_progress.py         ngspice log reader and progress lines
# ============================================================================

import io
import subprocess
import sys
from pathlib import Path

import pytest

from quartz import progress
from quartz.progress import Monitor, Transient, spice_number, transients

ROOT = Path(__file__).resolve().parent.parent
HEAD = "Circuit: * run\n\nInitial Transient Solution\n--------------------------\n\nNode   Voltage\nxi     0.29\n\n"


class Terminal(io.StringIO):
    def isatty(self):
        return True


def run_of(tmp_path, text, windows=((15.5e-3, 0.0),), count=1):
    log = tmp_path / "run.log"
    log.write_bytes(text if isinstance(text, bytes) else text.encode())
    run = Transient(log, windows, count)
    run.read()
    return run


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text, value", [("15.5m", 15.5e-3), ("100n", 100e-9), ("10ms", 10e-3),
                                         ("1meg", 1e6), ("2.5e-3", 2.5e-3), ("$&run_us{u}", None),
                                         ("{tstop}", None)])
def test_spice_numbers(text, value):
    assert spice_number(text) == (pytest.approx(value) if value else None)


def test_stop_times_of_the_benches():
    run = (ROOT / "benches" / "run.sp").read_text()
    amplitude = (ROOT / "benches" / "amplitude.sp").read_text()
    clock = (ROOT / "benches" / "clock.sp").read_text()
    assert transients(run) == ([(pytest.approx(19.9e-3), 0.0)], False)
    assert transients(amplitude) == ([(pytest.approx(6e-3), pytest.approx(5e-3))], True)
    assert [stop for stop, _ in transients(clock)[0]] == [pytest.approx(2.5e-3), None]


def test_given_stop_time_and_variable_stop():
    deck = ".control\ntran 50n $&run_us{u} 0 50n\n.endc\n.end\n"
    assert transients(deck) == ([(None, 0.0)], False)
    assert transients(deck, stop=2e-3) == ([(2e-3, 0.0)], False)
    assert transients("* no transient\n.end\n", stop=1e-3) == ([(1e-3, 0.0)], False)


def test_transmission_line_is_not_a_tran_line():
    assert transients("tran a b c d z0=50 td=1n\n.end\n") == ([], False)


# ----------------------------------------------------------------------------
# Log reader
# ----------------------------------------------------------------------------
def test_known_log_reads_its_simulated_time(tmp_path):
    text = HEAD + " Reference value :  1.02000e-03\r Reference value :  4.21000e-03\r"
    run = run_of(tmp_path, text)
    assert run.time == pytest.approx(4.21e-3)
    assert run.describe() == "4.21 ms of 15.5 ms simulated (27 %)"


def test_log_with_no_time_yet(tmp_path):
    assert run_of(tmp_path, "Circuit: * run\n\nDoing analysis at TEMP = 27\n").describe() == "starting"
    assert run_of(tmp_path, "").time is None


def test_missing_log_reads_nothing(tmp_path):
    run = Transient(tmp_path / "none.log", [(1e-3, 0.0)], 1)
    run.read()
    assert run.describe() == "starting"


def test_garbled_lines_are_skipped(tmp_path):
    text = (HEAD + " Reference value :  2.00000e-03\r Reference value :  4.2x1e-03\r"
            " Reference value : nan\r Reference value :\r Reference value : -1e-3\r").encode()
    run = run_of(tmp_path, text + b"\xff\xfe\x00 Reference value\r")
    assert run.time == pytest.approx(2e-3)


def test_record_split_across_reads(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(HEAD + " Reference value :  3.0")
    run = Transient(log, [(15.5e-3, 0.0)], 1)
    run.read()
    assert run.time is None
    with log.open("a") as handle:
        handle.write("0000e-03\r")
    run.read()
    assert run.time == pytest.approx(3e-3)


def test_swept_values_of_an_ac_run_are_not_time(tmp_path):
    run = run_of(tmp_path, "Circuit: * zin\n Reference value :  3.27680e+04\r\nNo. of Data Rows : 1\n",
                 windows=(), count=0)
    assert run.time is None
    assert run.describe() == "1 analysis done"


def test_transients_of_a_loop(tmp_path):
    first = HEAD + " Reference value :  5.90000e-03\r\nNo. of Data Rows : 10040\n"
    run = run_of(tmp_path, first, windows=((6e-3, 5e-3),), count=5)
    assert run.describe(short=True) == "tran 1/5 5.90 of 6 ms"
    run = run_of(tmp_path, first + "Reset re-loads circuit\n" + HEAD, windows=((6e-3, 5e-3),), count=5)
    assert run.describe() == "tran 2 of 5, under 5 ms of 6 ms simulated"
    assert run.describe(short=True) == "tran 2/5 under 5 ms"


# ----------------------------------------------------------------------------
# Progress lines
# ----------------------------------------------------------------------------
def test_sweep_notes_each_run_end(tmp_path):
    stream = io.StringIO()
    monitor = Monitor("amplitude tt", 14, stream)
    monitor.add("code 2", run_of(tmp_path, HEAD))
    assert monitor.line().startswith("amplitude tt: 0 of 14 runs done, 0 s, code 2 starting")
    monitor.remove("code 2", True)
    assert stream.getvalue() == "amplitude tt: code 2 done, 1 of 14 runs done, 0 s\n"


def test_terminal_line_is_redrawn_in_place(tmp_path):
    stream = Terminal()
    monitor = Monitor("run tt", stream=stream)
    monitor.add("run tt", run_of(tmp_path, HEAD + " Reference value :  4.21000e-03\r"))
    monitor.draw()
    monitor.draw()
    assert "\n" not in stream.getvalue()
    assert stream.getvalue().count("\rrun tt: 4.21 ms of 15.5 ms simulated (27 %), 0 s") == 2
    monitor.remove("run tt", False)
    assert stream.getvalue().endswith("\rrun tt: 4.21 ms of 15.5 ms simulated (27 %), ngspice failed after 0 s\n")


def test_plain_lines_wait_for_the_interval(tmp_path):
    stream = io.StringIO()
    with Monitor("run tt", stream=stream, interval=3600) as monitor:
        monitor.add("run tt", run_of(tmp_path, HEAD))
        monitor.tick()
        monitor.remove("run tt", True)
    assert stream.getvalue() == "run tt: starting, ngspice finished after 0 s\n"


def test_failed_run_stays_failed_with_a_garbled_log(tmp_path):
    log = tmp_path / "run.log"
    script = "import sys; sys.stdout.write('Initial Transient Solution\\n Reference value : 1.0x\\r\\xff'); sys.exit(3)"
    stream = io.StringIO()
    with log.open("w") as output, Monitor("run tt", stream=stream, interval=0.01) as monitor:
        process = subprocess.Popen([sys.executable, "-c", script], stdout=output)
        assert progress.follow(process, Transient(log, [(1e-3, 0.0)], 1), monitor, "run tt") == 3
    assert "ngspice failed" in stream.getvalue()


def test_broken_stream_keeps_the_status(tmp_path):
    class Broken(io.StringIO):
        def write(self, text):
            raise BrokenPipeError

    with Monitor("run tt", stream=Broken(), interval=0.01) as monitor:
        process = subprocess.Popen([sys.executable, "-c", "pass"])
        assert progress.follow(process, Transient(tmp_path / "run.log"), monitor, "run tt") == 0
