# ============================================================================
# progress.py              progress lines of ngspice runs and sweeps
# ============================================================================

import io
import math
import os
import re
import shutil
import sys
import threading
import time

TERMINAL_INTERVAL = 1.0      # s between redraws of a terminal line
PLAIN_INTERVAL    = 10.0     # s between lines written to a file or pipe
POLL              = 0.25     # s between reads of the logs
LONGEST_RECORD    = 4096     # characters kept of an unterminated record

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0}
UNITS  = [("s", 1.0), ("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9), ("ps", 1e-12)]

NUMBER    = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf]?)[a-z]*$")
REFERENCE = re.compile(r"Reference value\s*:\s*(\S+)")
TRAN      = re.compile(r"^\.?tran\s+(.*)$")
LOOP      = re.compile(r"^(foreach|while|repeat|dowhile)\b")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def spice_number(text):
    """A SPICE value such as 15.5m or 100n in SI units, or None."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        return None
    return float(match.group(1)) * SUFFIX[match.group(2)]


def transients(text, stop=None):
    """Stop and start time of each tran line of a deck, and whether one sits in a loop.

    A time that is a variable or an expression reads as None.
    """
    windows, looped = [], False
    control, depth = False, 0
    for line in text.splitlines():
        line = line.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            control = True
            continue
        if line.startswith(".endc"):
            control = False
            continue

        if control and LOOP.match(line):
            depth += 1
        elif control and line == "end":
            depth = max(0, depth - 1)

        # a bare tran outside .control would be a transmission line named tran
        match = TRAN.match(line)
        if not match or (not control and not line.startswith(".")):
            continue
        words = re.split(r"\s+", match.group(1).split(";")[0].strip())
        end = spice_number(words[1]) if len(words) > 1 else None
        start = spice_number(words[2]) if len(words) > 2 else 0.0
        windows.append((stop or end, start))
        looped = looped or depth > 0

    if stop and not windows:
        windows.append((stop, 0.0))
    return windows, looped


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------
def elapsed_text(seconds):
    seconds = int(seconds)
    if seconds < 60:
        return f"{seconds} s"
    if seconds < 3600:
        return f"{seconds // 60} min {seconds % 60} s"
    return f"{seconds // 3600} h {seconds % 3600 // 60:02d} min"


def unit_of(value):
    for name, scale in UNITS:
        if value >= scale:
            return name, scale
    return UNITS[-1]


# ----------------------------------------------------------------------------
# One ngspice run
# ----------------------------------------------------------------------------
class Transient:
    """Simulated time of one ngspice run, read from its log as the log grows.

    ngspice -b prints " Reference value : 4.21e-03" ended by a carriage return
    every quarter second of processor time, but only from the start time of
    the tran line on, and for ac and dc sweeps it prints the swept value. So a
    value counts as time only after "Initial Transient Solution", which opens
    each transient, and until "No. of Data Rows", which closes every plot.
    """

    def __init__(self, log, windows=(), count=None):
        self.log     = log
        self.windows = list(windows)
        self.count   = count
        self.offset  = 0
        self.rest    = ""
        self.begun   = 0
        self.ended   = 0
        self.plots   = 0
        self.time    = None

    @classmethod
    def of_deck(cls, log, text, stop=None, count=None):
        """The run of a deck, with the stop time given or read from its tran lines.

        count is the number of transients the run holds. Without it, a tran
        line inside a loop leaves the count unknown.
        """
        windows, looped = transients(text, stop)
        return cls(log, windows, count or (None if looped else len(windows)))

    def read(self):
        """Take the records that ngspice added since the last read."""
        try:
            with open(self.log, "rb") as handle:
                handle.seek(self.offset)
                data = handle.read()
        except OSError:
            return
        self.offset += len(data)
        records = re.split(r"[\r\n]", self.rest + data.decode("utf-8", "replace"))
        self.rest = records.pop()[-LONGEST_RECORD:]
        for record in records:
            self.take(record)

    def take(self, record):
        if "Initial Transient Solution" in record:
            self.begun = self.ended + 1
            self.time = None
        elif "No. of Data Rows" in record:
            self.ended = self.begun
            self.plots += 1
        elif self.begun > self.ended:
            match = REFERENCE.search(record)
            if not match:
                return
            try:
                value = float(match.group(1))
            except ValueError:
                return
            if math.isfinite(value) and value >= 0:
                self.time = value

    def window(self):
        if not self.windows:
            return None, None
        return self.windows[min(max(self.begun - 1, 0), len(self.windows) - 1)]

    def describe(self, short=False):
        """Simulated time against the stop time, in full or in the short form of a sweep."""
        stop, start = self.window()
        name, scale = unit_of(stop or self.time or 1e-3)
        if not self.windows:
            text = {0: "running", 1: "1 analysis done"}.get(self.plots, f"{self.plots} analyses done")
        elif self.time is not None and stop and short:
            text = f"{self.time / scale:.2f} of {stop / scale:g} {name}"
        elif self.time is not None and stop:
            share = min(100.0, 100.0 * self.time / stop)
            text = f"{self.time / scale:.2f} {name} of {stop / scale:g} {name} simulated ({share:.0f} %)"
        elif self.time is not None:
            text = f"{self.time / scale:.2f} {name}" + ("" if short else " simulated")
        elif self.begun > self.ended and start and short:
            text = f"under {start / scale:g} {name}"
        elif self.begun > self.ended and start and stop:
            text = f"under {start / scale:g} {name} of {stop / scale:g} {name} simulated"
        else:
            text = "starting"

        ordinal = max(self.begun, 1)
        if (self.count or 0) > 1:
            text = f"tran {ordinal}/{self.count} {text}" if short else f"tran {ordinal} of {self.count}, {text}"
        elif self.count is None and self.begun > 1:
            text = f"tran {ordinal} {text}" if short else f"tran {ordinal}, {text}"
        return text


# ----------------------------------------------------------------------------
# Progress line
# ----------------------------------------------------------------------------
def is_terminal(stream):
    try:
        return stream.isatty()
    except (AttributeError, ValueError):
        return False


def write(stream, text):
    # A closed or broken stream loses the line but never stops the run.
    try:
        stream.write(text)
        stream.flush()
    except (OSError, ValueError):
        pass


def terminal_width(stream):
    try:
        return os.get_terminal_size(stream.fileno()).columns or 80
    except (AttributeError, ValueError, OSError, io.UnsupportedOperation):
        return shutil.get_terminal_size((80, 24)).columns


class Monitor:
    """One progress line for a run or a sweep of runs, redrawn by a timer thread.

    On a terminal the line is redrawn in place every second. Elsewhere a
    plain line is written every ten seconds, so that CI logs stay short.
    Lines that must stay, such as a run's end, go through note().
    """

    def __init__(self, title, total=None, stream=None, interval=None):
        self.title    = title
        self.total    = total
        self.stream   = stream or sys.stderr
        self.terminal = is_terminal(self.stream)
        self.interval = interval or (TERMINAL_INTERVAL if self.terminal else PLAIN_INTERVAL)
        self.done     = 0
        self.runs     = {}
        self.lock     = threading.RLock()
        self.started  = time.monotonic()
        self.shown    = self.started
        self.drawn    = 0
        self.halt     = threading.Event()
        self.thread   = None

    def __enter__(self):
        self.thread = threading.Thread(target=self.loop, daemon=True)
        self.thread.start()
        return self

    def __exit__(self, *exception):
        self.halt.set()
        self.thread.join()
        with self.lock:
            self.erase()
        return False

    # runs in flight
    def add(self, name, run):
        with self.lock:
            self.runs[name] = run

    def remove(self, name, passed):
        with self.lock:
            run = self.runs.pop(name)
            self.safe_read(run)
            elapsed = elapsed_text(time.monotonic() - self.started)
            if self.total is None:
                verdict = "finished" if passed else "failed"
                self.note(f"{self.title}: {self.safe_describe(run)}, ngspice {verdict} after {elapsed}")
            else:
                self.done += 1
                verdict = "done" if passed else "failed"
                self.note(f"{self.title}: {name} {verdict}, {self.done} of {self.total} runs done, {elapsed}")

    # drawing
    def line(self):
        elapsed = elapsed_text(time.monotonic() - self.started)
        if self.total is None:
            parts = [self.safe_describe(run) for run in self.runs.values()] or ["waiting"]
            return f"{self.title}: {', '.join(parts)}, {elapsed}"
        parts = [f"{name} {self.safe_describe(run, short=True)}" for name, run in self.runs.items()]
        return ", ".join([f"{self.title}: {self.done} of {self.total} runs done", elapsed] + parts)

    def note(self, text, stream=None):
        """Write a line that stays, above the progress line on a terminal."""
        with self.lock:
            self.erase()
            write(stream or self.stream, text + "\n")
            self.shown = time.monotonic()

    def draw(self):
        text = self.line()
        if self.terminal:
            width = terminal_width(self.stream) - 1
            text = text[:width]
            write(self.stream, "\r" + text.ljust(self.drawn))
            self.drawn = len(text)
        else:
            write(self.stream, text + "\n")
        self.shown = time.monotonic()

    def erase(self):
        if self.drawn:
            write(self.stream, "\r" + " " * self.drawn + "\r")
            self.drawn = 0

    def tick(self):
        with self.lock:
            for run in self.runs.values():
                self.safe_read(run)
            if time.monotonic() - self.shown >= self.interval:
                self.draw()

    def loop(self):
        # A fault in the display must never stop or fail the run it follows.
        while not self.halt.wait(POLL):
            try:
                self.tick()
            except Exception:
                pass

    @staticmethod
    def safe_read(run):
        try:
            run.read()
        except Exception:
            pass

    @staticmethod
    def safe_describe(run, short=False):
        try:
            return run.describe(short)
        except Exception:
            return "running"


# ----------------------------------------------------------------------------
# Waiting for a run
# ----------------------------------------------------------------------------
def follow(process, run, monitor, name, passing=(0,)):
    """Exit status of a process, with its run shown on the monitor until it ends.

    The status is the process's own. passing only names the statuses that
    the run's last line calls done.
    """
    monitor.add(name, run)
    status = None
    try:
        status = process.wait()
    except BaseException:
        process.terminate()
        process.wait()
        raise
    finally:
        monitor.remove(name, status in passing)
    return status
