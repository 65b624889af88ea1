# ============================================================================
# search_run.py            code sequence and clock of the search run
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from quartz.crystal import model_values, ring_frequency
from quartz.waveform import (F_NOMINAL, MeasurementError, clock_figures, crossings, read_columns,
                             remove_warp, warp_ppm)

FLOOR_CODE    = 3
START_CODE    = 15
SETTLE_GUARD  = 3          # periods skipped after SETTLED before the window
COLUMNS       = 13         # time clk code0-3 settled det_en amp_ok xi xo, reference pins
MINIMUM_DWELL = 1e-6       # s, shorter codes are bit-skew glitches


def code_trace(bits, level):
    """Code at each time point from its four bit waveforms, least significant first."""
    code = np.zeros(bits[0].shape, dtype=int)
    for weight, bit in enumerate(bits):
        code += (bit > level).astype(int) << weight
    return code


def sequence(time, code, minimum=MINIMUM_DWELL):
    """Successive distinct codes, each held at least the minimum dwell."""
    edges = np.flatnonzero(np.diff(code)) + 1
    starts = np.concatenate([[0], edges])
    ends = np.concatenate([edges, [len(code) - 1]])

    # The four bits pass through separate buffers and cross their threshold a
    # few nanoseconds apart, so 14 to 13 can show 15 or 12 in between.
    steps = []
    for start, end in zip(starts, ends):
        held = time[end] - time[start] >= minimum or end == len(code) - 1
        if held and (not steps or steps[-1] != int(code[start])):
            steps.append(int(code[start]))
    return steps


def check_walk(time, code, rises):
    """Codes from 15 to the held one, failing unless the search completed."""
    steps = sequence(time, code)

    # the search holds only if the code left 15 one step at a time and SETTLED rose there
    walk = [c for c in steps if c != 0]
    if START_CODE not in walk or not len(rises):
        raise MeasurementError(f"no completed search: codes {steps}, SETTLED rises {len(rises)}")
    walk = walk[walk.index(START_CODE):]
    if len(walk) < 2 or min(walk) < FLOOR_CODE:
        raise MeasurementError(f"code never left {START_CODE} or fell below the floor: {walk}")
    if any(abs(b - a) != 1 for a, b in zip(walk, walk[1:])):
        raise MeasurementError(f"code did not step one at a time: {walk}")

    # a search ends at the floor or after a climb, never part way down
    if walk[-1] != FLOOR_CODE and walk[-2] != walk[-1] - 1:
        raise MeasurementError(f"no completed search: settled part way down at {walk[-1]}")
    if np.any(code[time >= rises[0]] != walk[-1]):
        raise MeasurementError("code moved after SETTLED")
    return walk


def run_figures(time, clock, bits, settled, level, reference, exact):
    code = code_trace(bits, level)
    steps = sequence(time, code)
    rises = crossings(time, settled, level, rising=True)
    figures = {
        "settled_code":   int(code[-1]),
        "code_changes":   len(steps) - 1,
        "settled_ms":     1e3 * rises[0] if len(rises) else -1.0,
    }
    check_walk(time, code, rises)

    start = rises[0] + SETTLE_GUARD / F_NOMINAL
    clock_result = clock_figures(time, clock, level, start)
    remove_warp(clock_result, warp_ppm(time, reference, start, exact))
    for name in ["freq_raw_ppm", "freq_warp_ppm", "freq_error_ppm", "duty_pct"]:
        figures[name] = clock_result[name]
    figures["window_periods"] = clock_result["periods"]
    return figures, steps


def read_run(path, supply):
    """Columns of the run bench's output, its figures and its code sequence."""
    columns = read_columns(path, COLUMNS)
    time, clock, bits, settled = columns[0], columns[1], columns[2:6], columns[6]
    reference = columns[11] - columns[12]
    exact = ring_frequency(model_values())
    figures, steps = run_figures(time, clock, bits, settled, supply / 2, reference, exact)
    return columns, figures, steps


def report(figures, steps):
    print("code_sequence: " + " ".join(str(c) for c in steps))
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    name = arguments[0] if arguments else "run.data"
    supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        _, figures, steps = read_run(folder / name, supply)
    except (MeasurementError, ValueError, OSError) as error:
        print(f"run: {error}", file=sys.stderr)
        return 1
    report(figures, steps)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
