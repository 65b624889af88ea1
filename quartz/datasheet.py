# ============================================================================
# datasheet.py             datasheet tables and plots from one sign-off run
# ============================================================================

import csv
import io
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from quartz import impedance
from quartz.crystal import F_NOMINAL

ROOT              = Path(__file__).resolve().parent.parent
LIMITS            = ROOT / "signoff" / "xo.limits.toml"
CONFIG            = ROOT / "signoff" / "xo.toml"
OUTPUT            = ROOT / "doc" / "datasheet"
DEFAULT_RUN       = "build/signoff/xo"
CORNERS           = ("tt", "ss", "ff")
STARTUP_CORNER    = "ss"
DRAWN             = ("xo_bias", "xo_dac", "xo_pierce", "xo_loadcap", "xo_detector", "xo_squarer")
CODES             = range(1, 16)
SIGMAS            = 3
WAIT_CYCLES       = {0: 32, 1: 512, 2: 8192, 3: 32768}    # crystal cycles by wait_select
CALIBRATION_WAIT  = 3
READING_WINDOW    = 10e-3          # s, amplitude window closing each interval
READING_GUARD     = 1e-3           # s, between that window and the interval's end
FIGURE_SIZE       = (7, 4)         # inches
DPI               = 80
HEADER            = ["row", "where", "value", "unit", "netlist"]


class DatasheetError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# What each figure was simulated on
# ----------------------------------------------------------------------------
MODEL      = "model"
LEAVES     = "extracted leaves"

BENCH_SOURCES = {
    "model":           "model against extracted leaves",
    "startup":         MODEL,
    "zin":             LEAVES,
    "power":           LEAVES,
    "clock":           LEAVES,
    "ripple":          LEAVES,
    "run":             LEAVES,
    "reference_start": LEAVES,
    "reference_loop":  LEAVES,
    "squarer_start":   LEAVES,
    "squarer_drive":   LEAVES,
    "detector":        LEAVES,
    "dac":             LEAVES,
    "logic":           "search RTL around the model",
    "flow":            "routed search",
}

# The calibrate command prints figures of the model, of the extracted core at
# the calibrated code and of the detector's mismatch set.
FIGURE_SOURCES = {
    "calibrate.amplitude_mv":         MODEL,
    "calibrate.held_margin_mv":       MODEL,
    "calibrate.rneg_kohm":            LEAVES,
    "calibrate.threshold_sigma_mv":   LEAVES,
    "calibrate.samples_high_at_zero": LEAVES,
    "calibrate.samples_low_at_full":  LEAVES,
    "logic.unknown_outputs":          "search RTL",
}

UNITS = {"kOhm": "kΩ", "uW": "µW", "us": "µs", "uS": "µS"}


def source(row):
    figure = row["figure"]
    bench = figure.partition(".")[0]
    if figure in FIGURE_SOURCES:
        return FIGURE_SOURCES[figure]
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    raise DatasheetError(f"row {row['name']}: no source is known for bench {bench}")


# ----------------------------------------------------------------------------
# Rows of the specification and of the sign-off configuration
# ----------------------------------------------------------------------------
def read_toml(path):
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_rows(limits=LIMITS, config=CONFIG):
    """Rows of the limits file, then the configuration's own rows, each marked with its file."""
    rows = []
    for path, part in ((limits, "specification"), (config, "design")):
        for entry in read_toml(path).get("spec", []):
            rows.append({"name": entry["name"], "about": entry.get("about", entry["name"]),
                         "figure": entry["figure"], "min": entry.get("min"), "max": entry.get("max"),
                         "unit": entry.get("unit", ""), "stretch": entry.get("stretch", False),
                         "part": part})
    return rows


def read_corners(limits=LIMITS):
    return {corner["name"]: corner for corner in read_toml(limits)["corner"]}


def limit_text(row):
    words = [f"at {word} {row[key]:.7g}" for word, key in (("least", "min"), ("most", "max"))
             if row[key] is not None]
    return ", ".join(words) or "no limit"


def margin(row, value):
    """Distance inside the nearer limit, negative when the value misses it."""
    sides = [sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max")) if row[key] is not None]
    return min(sides, default=0.0)


def worst(row, values):
    """The value nearest its limit, or furthest past it, with where it was found."""
    return min(values, key=lambda pair: margin(row, pair[0]))


# ----------------------------------------------------------------------------
# values.csv
# ----------------------------------------------------------------------------
def read_values(path, rows):
    """Values of each row as (value, where, netlist), failing on any line it cannot read."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no values.csv")
    names = {row["name"] for row in rows}
    values = {}
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(HEADER)}")
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(HEADER):
            raise DatasheetError(f"{path}:{number}: cannot read '{','.join(line)}'")
        name, where, text, _, netlist = line
        if name not in names:
            raise DatasheetError(f"{path}:{number}: row {name} is in neither signoff file")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: '{text}' is not a number") from None
        if not math.isfinite(value) or not where:
            raise DatasheetError(f"{path}:{number}: cannot read '{','.join(line)}'")
        values.setdefault(name, []).append((value, where, netlist))
    return values


# ----------------------------------------------------------------------------
# Electrical characteristics
# ----------------------------------------------------------------------------
def number(value, digits=5):
    return f"{value:.{digits}g}"


def characteristics_rows(rows, values):
    """Description, limit, worst, where, unit and source of every row."""
    table = []
    for row in rows:
        about, origin = row["about"], source(row)
        limit = limit_text(row) + " (stretch)" * bool(row["stretch"])
        unit = UNITS.get(row["unit"], row["unit"])
        found = values.get(row["name"])
        if not found:
            table.append([about, limit, "not measured", "", unit, ""])
            continue
        value, where = worst(row, [(v, w) for v, w, _ in found])
        text = number(value) + " (missed)" * (margin(row, value) < 0)
        table.append([about, limit, text, where, unit, origin])
    return table


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def characteristics_text(rows, values, label):
    header = ["Parameter", "Limit", "Worst", "Where", "Unit", "Source"]
    widths = [34, 16, 10, 14, 6, 20]
    table = characteristics_rows(rows, values)
    parts = [row["part"] for row in rows]
    specification = [cells for cells, part in zip(table, parts) if part == "specification"]
    design = [cells for cells, part in zip(table, parts) if part == "design"]
    return "\n".join([
        f"The tables below give the worst value of each row over its corners, from {label}. "
        "The limits of the first table are the specification's, and the second holds the rows "
        "that the design adds to them. A stretch row gates nothing.",
        "",
        list_table(header, specification, widths),
        "The rows that the design adds are listed in the following table.",
        "",
        list_table(header, design, widths),
    ])


# ----------------------------------------------------------------------------
# Pin impedance
# ----------------------------------------------------------------------------
def read_impedance(path, supply):
    """Negative resistance (kOhm) and load capacitance (pF) of codes 1 to 15 at one supply."""
    if not Path(path).is_file():
        raise DatasheetError(f"{path}: missing, so the run lacks this bench")
    try:
        table = impedance.read_table(path)
    except impedance.MeasurementError as error:
        raise DatasheetError(str(error)) from None
    try:
        points = {code: impedance.impedance_at(table, code, supply) for code in CODES}
        return {code: (impedance.negative_resistance(z) / 1e3, impedance.load_capacitance(z) * 1e12)
                for code, z in points.items()}
    except impedance.MeasurementError as error:
        raise DatasheetError(f"{path}: {error}") from None


def impedance_curves(run, corners):
    return {name: read_impedance(run / "spec" / "zin" / name / "zin.data", corners[name]["vdd"])
            for name in CORNERS}


def plot_impedance(curves, supplies, note):
    pyplot = _pyplot()
    figure, (left, right) = pyplot.subplots(1, 2, figsize=FIGURE_SIZE, dpi=DPI)
    for name, curve in curves.items():
        codes = sorted(curve)
        label = f"{name}, {supplies[name]:g} V"
        left.plot(codes, [curve[c][0] for c in codes], marker="o", markersize=3, label=label)
        right.plot(codes, [curve[c][1] for c in codes], marker="o", markersize=3, label=label)
    left.set_ylabel("negative resistance (kΩ)")
    right.set_ylabel("effective load capacitance (pF)")
    for axes in (left, right):
        axes.set_xlabel("code")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    figure.suptitle("Pin impedance at 32.768 kHz, extracted core and reference, each corner's supply", fontsize=10)
    return _png(figure, note)


# ----------------------------------------------------------------------------
# Calibration records
# ----------------------------------------------------------------------------
def bench_log(folder):
    """The log of one bench run: run.log for a deck, command.log for a command."""
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: missing, so the run lacks this bench")
    for name in ("run.log", "command.log"):
        if (folder / name).is_file():
            return folder / name
    raise DatasheetError(f"{folder}: no run.log or command.log")


def read_printed(path, names):
    """Figures printed as 'name = number', each once."""
    text = path.read_text(errors="replace")
    figures = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise DatasheetError(f"{path}: {name} is printed {len(found)} times, expected once")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise DatasheetError(f"{path}: {name} = '{found[0]}' is not a number") from None
        if not math.isfinite(figures[name]):
            raise DatasheetError(f"{path}: {name} is not finite")
    return figures


def read_sequence(path, name):
    found = re.findall(rf"^{name}:\s*([\d ]+?)\s*$", path.read_text(errors="replace"), re.MULTILINE)
    if len(found) != 1:
        raise DatasheetError(f"{path}: {name} is printed {len(found)} times, expected once")
    return [int(code) for code in found[0].split()]


def read_record(path, supply):
    from quartz import calibration

    if not path.is_file():
        raise DatasheetError(f"{path}: no record")
    try:
        return calibration.read_record(path, supply)
    except (ValueError, calibration.blocks.SimulationError) as error:
        raise DatasheetError(f"{path}: cannot read the record ({str(error).splitlines()[0]})") from None


def interval_readings(record, supply, window=READING_WINDOW):
    """Code held in each wait interval and the gate amplitude over its last window.

    The intervals start when DET_EN rises and the last one ends when SETTLED
    rises, so the record's own ends fix the interval length. The record's
    edges are only as exact as its output step, so the code is read at each
    interval's middle and the window closes a guard before its end.
    """
    from quartz import waveform

    time, level = record["time"], supply / 2
    enable = waveform.crossings(time, record["det_en"], level, rising=True)
    settled = waveform.crossings(time, record["settled"], level, rising=True)
    if not len(enable) or not len(settled) or settled[0] <= enable[0]:
        raise DatasheetError("the record has no DET_EN rise followed by SETTLED")
    length = WAIT_CYCLES[CALIBRATION_WAIT] / F_NOMINAL
    count = round((settled[0] - enable[0]) / length)
    if count < 1 or abs((settled[0] - enable[0]) / count / length - 1) > 0.01:
        raise DatasheetError(f"the search's intervals do not fit the wait of {WAIT_CYCLES[CALIBRATION_WAIT]} cycles")
    interval = (settled[0] - enable[0]) / count
    ends = enable[0] + interval * np.arange(1, count + 1)

    readings = []
    for end in ends:
        inside = (time >= end - READING_GUARD - window) & (time < end - READING_GUARD)
        if inside.sum() < 20:
            raise DatasheetError(f"the record is too sparse before {end:.3f} s")
        middle = np.searchsorted(time, end - interval / 2)
        xi = record["xi"][inside]
        readings.append((int(record["code"][middle]), (xi.max() - xi.min()) / 2))
    return readings


def calibration_results(run, corners):
    """Threshold, its sigma, and the two calibrations of each corner."""
    from quartz import calibration

    results = {}
    for name in CORNERS:
        folder = run / "spec" / "calibrate" / name
        supply = corners[name]["vdd"]
        printed = read_printed(bench_log(folder), ["threshold_mv", "threshold_sigma_mv"])
        sides = {}
        for side in ("high", "low"):
            path = folder / f"calibration_{side}" / "record.data"
            record = read_record(path, supply)
            try:
                held = calibration.calibration_figures(record, supply)
            except (calibration.blocks.SimulationError, calibration.search_run.MeasurementError) as error:
                raise DatasheetError(f"{path}: {error}") from None
            try:
                readings = interval_readings(record, supply)
            except DatasheetError as error:
                raise DatasheetError(f"{path}: {error}") from None
            sides[side] = {"code": held["code"], "amplitude_mv": held["amplitude_mv"],
                           "settled_s": held["settled_s"], "readings": readings}
        results[name] = {"threshold_mv": printed["threshold_mv"],
                         "sigma_mv": printed["threshold_sigma_mv"], "sides": sides}
    return results


def plot_calibration(results, note):
    pyplot = _pyplot()
    from matplotlib.ticker import MaxNLocator

    figure, axes = pyplot.subplots(1, len(results), sharey=True, figsize=FIGURE_SIZE, dpi=DPI)
    for panel, (name, result) in zip(np.atleast_1d(axes), results.items()):
        threshold, spread = result["threshold_mv"], SIGMAS * result["sigma_mv"]
        panel.axhline(threshold, color="0.3", lw=1, label="threshold")
        for offset, band in ((spread, f"threshold ± {SIGMAS}σ"), (-spread, None)):
            panel.axhline(threshold + offset, color="0.3", lw=1, ls="--", label=band)
        for side, marker, sign in (("high", "^", "+"), ("low", "v", "−")):
            readings = result["sides"][side]["readings"]
            panel.plot([code for code, _ in readings], [1e3 * amplitude for _, amplitude in readings],
                       marker=marker, markersize=4, lw=0.8, label=f"offset {sign}3σ")
        panel.set_title(name, fontsize=9)
        panel.xaxis.set_major_locator(MaxNLocator(integer=True))
        panel.set_xlabel("code")
        panel.grid(alpha=0.3)
    np.atleast_1d(axes)[0].set_ylabel("XI amplitude at interval end (mV)")
    np.atleast_1d(axes)[0].legend(fontsize=7)
    figure.suptitle("Held amplitude against code in the calibration from code 15, model", fontsize=10)
    return _png(figure, note)


def calibration_text(results, values, label):
    rneg = {where: value for value, where, _ in values.get("rneg_calibrated", [])}
    rows = []
    for name, result in results.items():
        high, low = result["sides"]["high"], result["sides"]["low"]
        spread = SIGMAS * result["sigma_mv"]
        rows.append([name, number(result["threshold_mv"], 4), number(result["sigma_mv"], 3),
                     f"{low['code']}, {number(low['amplitude_mv'], 4)} mV",
                     number(low["amplitude_mv"] - result["threshold_mv"] + spread, 3),
                     f"{high['code']}, {number(high['amplitude_mv'], 4)} mV",
                     number(high["amplitude_mv"] - result["threshold_mv"] - spread, 3),
                     f"{max(low['settled_s'], high['settled_s']):.1f}",
                     number(rneg[name], 4) if name in rneg else "not measured"])
    header = ["Corner", "Threshold (mV)", "Sigma (mV)", "Held code and amplitude, −3σ",
              "Held margin, −3σ (mV)", "Held code and amplitude, +3σ", "Held margin, +3σ (mV)",
              "SETTLED (s)", "Rneg at the lower code (kΩ)"]
    return "\n".join([
        f"The table below gives the calibration at each corner from {label}. The threshold and "
        "its sigma come from the detector's transistors and its mismatch set, the held code, "
        "its amplitude and the time at which SETTLED rises come from the model, and the "
        "negative resistance at the lower of the two held codes comes from the extracted core. "
        "The held margin is the held amplitude less the threshold at the same offset.",
        "",
        list_table(header, rows),
    ])


# ----------------------------------------------------------------------------
# Start-up record
# ----------------------------------------------------------------------------
def startup_results(run, corners):
    from quartz import calibration

    folder = run / "spec" / "startup" / STARTUP_CORNER
    supply = corners[STARTUP_CORNER]["vdd"]
    log = bench_log(folder)
    record = read_record(folder / "startup" / "record.data", supply)
    centres, amplitude = calibration.envelope(record["time"], record["xi"])
    if len(centres) < 2:
        raise DatasheetError(f"{folder / 'startup' / 'record.data'}: too short for an envelope")
    return {"record": record, "figures": {"centres": centres, "amplitude": amplitude},
            "sequence": read_sequence(log, "code_sequence"),
            "settled_code": int(read_printed(log, ["settled_code"])["settled_code"])}


def plot_startup_record(result, note):
    from quartz import startup

    _pyplot()
    stream = io.BytesIO()
    startup.plot_startup(stream, result["record"], result["figures"], STARTUP_CORNER)
    return _stamp(stream.getvalue(), note)


def startup_text(result, values, label):
    from quartz import startup

    def figure(name, unit):
        found = values.get(name)
        return f"is {number(found[0][0], 4)} {unit}" if found else "is not measured"

    cycles = WAIT_CYCLES[startup.WAIT_SELECT]
    sequence = ", ".join(str(code) for code in result["sequence"])
    return "\n".join([
        f"The start-up record of {label} starts the model from a {1e3 * startup.KICK:g} mV kick at "
        f"{STARTUP_CORNER}, with the search at the interval of {cycles} cycles. The time from the "
        f"kick to a valid clock {figure('startup_clock', 'ms')}, and the time to SETTLED "
        f"{figure('startup_settle', 's')}. The search walks through the codes {sequence} and holds "
        f"code {result['settled_code']}.",
        "",
    ])


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
def cell_size(path):
    """Width and height in micrometres of the GDS's top cell."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no layout")
    try:
        import klayout.db as database
    except ImportError:
        raise DatasheetError("KLayout's Python module is needed for the cell sizes") from None
    layout = database.Layout()
    try:
        layout.read(str(path))
        box = layout.top_cell().dbbox()
    except RuntimeError as error:
        raise DatasheetError(f"{path}: {str(error).splitlines()[0]}") from None
    if box.empty():
        raise DatasheetError(f"{path}: the layout is empty")
    return box.width(), box.height()


def layout_text(run, label):
    rows = []
    for cell in DRAWN:
        width, height = cell_size(run / "cells" / cell / "flat.gds")
        rows.append([cell, f"{width:.1f}", f"{height:.1f}", f"{width * height:,.0f}"])
    return "\n".join([
        f"The table below gives the size of each drawn cell, the bounding box of the layout "
        f"that {label} extracted.",
        "",
        list_table(["Cell", "Width (µm)", "Height (µm)", "Area (µm²)"], rows),
    ])


# ----------------------------------------------------------------------------
# Pictures
# ----------------------------------------------------------------------------
def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def _png(figure, note):
    pyplot = _pyplot()
    figure.tight_layout()
    stream = io.BytesIO()
    figure.savefig(stream, format="png", metadata={"Description": note})
    pyplot.close(figure)
    return stream.getvalue()


def _stamp(data, note):
    """The note as the PNG's description, for a picture that another module drew."""
    from PIL import Image, PngImagePlugin

    text = PngImagePlugin.PngInfo()
    text.add_text("Description", note)
    stream = io.BytesIO()
    Image.open(io.BytesIO(data)).save(stream, format="PNG", pnginfo=text)
    return stream.getvalue()


# ----------------------------------------------------------------------------
# Fragments
# ----------------------------------------------------------------------------
def caption(text, note):
    return f".. {note}\n\n{text}\n"


def fragments(run, label):
    """Every fragment as bytes, so that nothing is written unless all of them are made."""
    if not run.is_dir():
        raise DatasheetError(f"{run}: no such run folder")
    rows = read_rows()
    corners = read_corners()
    values = read_values(run / "spec" / "values.csv", rows)
    note = f"Generated by make datasheet from {display(run)}, {label}."

    curves = impedance_curves(run, corners)
    calibrations = calibration_results(run, corners)
    start = startup_results(run, corners)
    texts = {
        "characteristics.rst":     characteristics_text(rows, values, label),
        "zin.rst":                 "Figure 1. Negative resistance and effective load capacitance "
                                   "against code at each corner's own supply, from the zin bench on "
                                   f"the extracted core, in {label}.",
        "calibration.rst":         calibration_text(calibrations, values, label),
        "calibration_figure.rst":  "Figure 2. XI amplitude at the end of each 1 s wait interval "
                                   "against the code held in it, in the calibrations with the "
                                   "detector offset at +3σ and −3σ, beside the threshold and its "
                                   f"3σ band, from the model, in {label}.",
        "startup.rst":             startup_text(start, values, label),
        "startup_figure.rst":      "Figure 3. XI amplitude, code and SETTLED in the start-up at "
                                   f"{STARTUP_CORNER}, from the model, in {label}.",
        "layout.rst":              layout_text(run, label),
    }
    files = {name: caption(text, note).encode() for name, text in texts.items()}
    files["zin.png"] = plot_impedance(curves, {name: corners[name]["vdd"] for name in CORNERS}, note)
    files["calibration.png"] = plot_calibration(calibrations, note)
    files["startup.png"] = plot_startup_record(start, note)
    return files


def display(run):
    try:
        return str(run.resolve().relative_to(ROOT))
    except ValueError:
        return str(run)


def write(files, output=OUTPUT):
    output.mkdir(parents=True, exist_ok=True)
    for name, data in files.items():
        partial = output / f".{name}.partial"
        partial.write_bytes(data)
        os.replace(partial, output / name)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def parse(arguments):
    settings = {"RUN": DEFAULT_RUN, "LABEL": os.environ.get("DATASHEET_LABEL", "").strip()}
    for argument in arguments:
        name, _, text = argument.partition("=")
        name = name.strip().upper()
        if name not in settings or not text.strip():
            raise DatasheetError(f"'{argument}' is not RUN=FOLDER or LABEL=\"words\"")
        settings[name] = text.strip()
    run = Path(settings["RUN"])
    run = run if run.is_absolute() else ROOT / run
    label = settings["LABEL"] or f"the sign-off run in {display(run)}"
    return run, label


def main(arguments):
    try:
        run, label = parse(arguments)
    except DatasheetError as error:
        print(f"make: {error}", file=sys.stderr)
        return 2
    try:
        files = fragments(run, label)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    write(files)
    print(f"wrote {len(files)} files under {display(OUTPUT)} from {display(run)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
