# ============================================================================
# detector_bench.py        mean reference and output hold of the detector
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from quartz.waveform import F_NOMINAL, MeasurementError, crossings, read_columns

PERIOD = 1 / F_NOMINAL
WINDOW = 32                   # crystal cycles in each window
SETTLED = 1 - np.exp(-1)      # fraction of the step that defines the time constant


def window(time, stop, periods=WINDOW):
    """Samples of the whole periods that end at stop."""
    start = stop - periods * PERIOD
    if start < time[0] or stop > time[-1] + 1e-9:
        raise MeasurementError(f"window {start * 1e3:.3f} ms to {stop * 1e3:.3f} ms lies outside the run")
    return (time >= start) & (time <= stop)


def average(time, signal, stop, periods=WINDOW):
    """Mean over whole periods, with both ends interpolated so that a swing cancels."""
    inside = window(time, stop, periods)
    start = stop - periods * PERIOD
    t = np.concatenate([[start], time[inside], [stop]])
    y = np.concatenate([[np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]])
    return np.trapezoid(y, t) / (stop - start)


# ----------------------------------------------------------------------------
# Mean reference
# ----------------------------------------------------------------------------
def step_time(time, xi, signal, step_at, stop):
    """Time from a step of the XI mean until the signal has covered 63 % of it."""
    start = average(time, signal, step_at)
    step = average(time, xi, stop) - average(time, xi, step_at)
    if abs(step) < 1e-3:
        raise MeasurementError(f"the XI mean moves by {1e3 * step:.3f} mV at {step_at * 1e3:.3f} ms")
    target = start + SETTLED * step
    after = (time > step_at) & (time <= stop)
    reached = np.flatnonzero(np.sign(step) * (signal[after] - target) >= 0)
    if len(reached) == 0:
        raise MeasurementError(f"the mean does not reach 63 % of the step within "
                               f"{(stop - step_at) * 1e3:.3f} ms")
    index = np.flatnonzero(after)[reached[0]]
    t0, t1, v0, v1 = time[index - 1], time[index], signal[index - 1], signal[index]
    crossing = t0 + (target - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return crossing - step_at


def mean_figures(time, xi, xm, raise_at, step_at):
    """Error at 200 mV before raise_at, error and ripple at 500 mV before step_at, the step's 63 % time."""
    before = window(time, step_at)
    return {
        "mean_error_200mv_mv": 1e3 * average(time, xm - xi, raise_at),
        "mean_error_500mv_mv": 1e3 * average(time, xm - xi, step_at),
        "mean_ripple_mv":      1e3 * (xm[before].max() - xm[before].min()),
        "mean_tau_ms":         1e3 * step_time(time, xi, xm, step_at, time[-1]),
    }


# ----------------------------------------------------------------------------
# Output hold
# ----------------------------------------------------------------------------
def level_changes(time, output, half):
    """Changes of the logic level in the last whole periods of a run."""
    inside = window(time, time[-1])
    high = output[inside] > half
    return int(np.count_nonzero(high[1:] != high[:-1]))


def final_level(time, output, half):
    """Logic level at the end of a run, 1 for high."""
    return int(output[-1] > half)


# ----------------------------------------------------------------------------
# Valid time after the enable
# ----------------------------------------------------------------------------
def valid_time(time, output, enable, half, expected):
    """Time from the enable's rise until the output comes to rest at the expected level.

    An output that ends at the wrong level never became valid, so the figure
    is the whole time after the enable.
    """
    rises = crossings(time, enable, half, rising=True)
    if len(rises) != 1:
        raise MeasurementError(f"the enable rises {len(rises)} times, expected once")
    start = rises[0]
    after = time >= start
    high = output[after] > half
    if high[-1] != bool(expected):
        return time[-1] - start
    changes = np.flatnonzero(high[1:] != high[:-1])
    if len(changes) == 0:
        return 0.0
    index = np.flatnonzero(after)[changes[-1] + 1]
    settle = crossings(time[index - 1:index + 1], output[index - 1:index + 1], half,
                       rising=bool(expected))
    return (settle[0] if len(settle) else time[index]) - start


# ----------------------------------------------------------------------------
# CLK aggressor
# ----------------------------------------------------------------------------
def aggressor_figures(folder, raise_at, step_at, quiet):
    """Mean errors with the CLK aggressor, and the larger of their shifts."""
    time, xi, xm = read_columns(folder / "detector_mean_aggressor.data", 3)
    figures = {
        "mean_error_200mv_aggressor_mv": 1e3 * average(time, xm - xi, raise_at),
        "mean_error_500mv_aggressor_mv": 1e3 * average(time, xm - xi, step_at),
    }
    shifts = [figures[f"mean_error_{level}_aggressor_mv"] - quiet[f"mean_error_{level}_mv"]
              for level in ("200mv", "500mv")]
    figures["aggressor_mean_shift_mv"] = max(shifts, key=abs)
    return figures


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        raise_at, step_at = (float(a) for a in arguments[:2])
        time, xi, xm = read_columns(folder / "detector_mean.data", 3)
        result = mean_figures(time, xi, xm, raise_at, step_at)
        for side in ("above", "below"):
            time, output = read_columns(folder / f"detector_{side}.data", 2)
            result[f"ok_changes_{side}"] = level_changes(time, output, supply / 2)
            result[f"ok_level_{side}"] = final_level(time, output, supply / 2)
        for side, expected in (("below", 0), ("above", 1)):
            time, output, enable = read_columns(folder / f"detector_enable_{side}.data", 3)
            result[f"valid_{side}_ms"] = 1e3 * valid_time(time, output, enable, supply / 2, expected)
        result["valid_ms"] = max(result["valid_below_ms"], result["valid_above_ms"])
        result.update(aggressor_figures(folder, raise_at, step_at, result))
    except (ValueError, MeasurementError) as error:
        print(f"detector_bench: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
