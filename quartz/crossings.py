# ============================================================================
# crossings.py             shortest block benches at the range crossings
# ============================================================================

import subprocess
import sys
import threading
from pathlib import Path

from quartz import progress

ROOT     = Path(__file__).resolve().parent.parent
FOLDER   = ROOT / "build" / "crossings"
BENCHES  = ["reference_start", "squarer_start", "detector", "dac", "zin"]
SAMPLES  = 5

# ----------------------------------------------------------------------------
# Crossings of the supply, temperature and passive ranges
# ----------------------------------------------------------------------------
# name                process  vdd   temp  res     cap
CROSSINGS = [
    ("ss_198v_70c",      "ss",    1.98, 70,   "high", "high"),
    ("ff_162v_70c",      "ff",    1.62, 70,   "low",  "low"),
    ("ff_198v_0c",       "ff",    1.98, 0,    "low",  "low"),
    ("ss_passives_low",  "ss",    1.62, 0,    "low",  "low"),
    ("ff_passives_high", "ff",    1.98, 70,   "high", "high"),
]

DESCRIPTIONS = {
    "ss_198v_70c":      "slow devices, high supply, hot",
    "ff_162v_70c":      "fast devices, low supply, hot",
    "ff_198v_0c":       "fast devices, high supply, cold",
    "ss_passives_low":  "slow devices, low res and cap, 1.62 V, 0 C",
    "ff_passives_high": "fast devices, high res and cap, 1.98 V, 70 C",
}


def configuration():
    """The IP's configuration with the crossings added as corners of their own."""
    lines = ['include = "signoff/xo.toml"', ""]
    for name, process, vdd, temp, res, cap in CROSSINGS:
        lines += ["[[corner]]",
                  f'name    = "{name}"',
                  f'process = "{process}"',
                  f"vdd     = {vdd}",
                  f"temp    = {temp}",
                  f'res     = "{res}"',
                  f'cap     = "{cap}"',
                  ""]
    return "\n".join(lines)


def read_table(path):
    """Rows of a specification table that signoff wrote, as lists of cells."""
    if not path.is_file():
        raise RuntimeError(f"{path}: signoff wrote no table")
    rows = []
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise RuntimeError(f"{path}: cannot read '{line}'")
        rows.append(cells)
    if not rows:
        raise RuntimeError(f"{path}: the table has no rows")
    return rows


# ----------------------------------------------------------------------------
# signoff runs
# ----------------------------------------------------------------------------
class Crossing:
    """ngspice runs that signoff sim has begun in the folder of one crossing."""

    def __init__(self, out):
        self.spec  = out / "spec"
        self.begun = 0

    def read(self):
        self.begun = sum(1 for _ in self.spec.glob("*/*/run.log"))

    def describe(self, short=False):
        return f"{self.begun} ngspice runs begun"


def run_signoff(command, name, monitor, out):
    """signoff sim with its output passed above the progress line."""

    def relay(pipe, stream):
        for line in pipe:
            monitor.note(line.rstrip("\n"), stream)

    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True, errors="replace")
    relays = [threading.Thread(target=relay, args=(process.stdout, sys.stdout)),
              threading.Thread(target=relay, args=(process.stderr, sys.stderr))]
    for thread in relays:
        thread.start()
    status = progress.follow(process, Crossing(out), monitor, name, passing=(0, 1))
    for thread in relays:
        thread.join()
    return status


def main(arguments):
    jobs = "4"
    for argument in arguments:
        name, _, value = argument.partition("=")
        if name.upper() != "JOBS" or not value.isdigit() or int(value) < 1:
            print(f"make: '{argument}' is not JOBS=N with N at least 1", file=sys.stderr)
            return 2
        jobs = value

    FOLDER.mkdir(parents=True, exist_ok=True)
    config = FOLDER / "xo_crossings.toml"
    config.write_text(configuration() + "\n")

    report = ["| Crossing | Row | Worst | Unit | Status |", "|---|---|---|---|---|"]
    matrix = {}
    with progress.Monitor("crossings", len(CROSSINGS)) as monitor:
        for number, (name, *_) in enumerate(CROSSINGS, 1):
            monitor.note(f"crossing {number} of {len(CROSSINGS)}: {name}, {DESCRIPTIONS[name]}", sys.stdout)
            out = FOLDER / name
            command = ["signoff", "sim", str(config.relative_to(ROOT)), *BENCHES, "--corner", name,
                       "--samples", str(SAMPLES), "-j", jobs, "--out", str(out.relative_to(ROOT))]

            # signoff sim exits 1 when a row is missed, which is a result here,
            # so only a missing table stops the run.
            run_signoff(command, name, monitor, out)
            try:
                rows = read_table(out / "spec" / "table.md")
            except RuntimeError as error:
                monitor.note(f"crossings: {error}")
                return 1
            for row, limit, worst, unit, where, least, greatest, verdict in rows:
                if verdict.startswith("not measured") and not worst:
                    continue
                report.append(f"| {name} | {row} ({limit}) | {worst} | {unit} | {verdict} |")
                mark = "" if verdict.startswith("met") else " (missed)"
                matrix.setdefault((row, limit, unit), {})[name] = worst + mark

    table = FOLDER / "table.md"
    table.write_text("\n".join(report) + "\n")
    (FOLDER / "table.rst").write_text(list_table(matrix))
    print("\n".join(report))
    print(f"wrote {table} and {FOLDER / 'table.rst'}")
    return 0


def list_table(matrix):
    """Rows against crossings as an RST list-table, for the crossings record."""
    names = [crossing[0] for crossing in CROSSINGS]
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit"] + [f"     - {name}" for name in names]
    for (row, limit, unit), values in matrix.items():
        lines += [f"   * - {row}", f"     - {limit} {unit}".rstrip()]
        lines += [f"     - {values.get(name, 'not run')}" for name in names]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
