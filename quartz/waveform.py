# ============================================================================
# waveform.py              clock frequency, duty and period deviation
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from quartz.crystal import model_values, ring_frequency

F_NOMINAL = 32768.0


class MeasurementError(RuntimeError):
    pass


def read_columns(path, count):
    """Time and signal columns written by ngspice wrdata with a single scale."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no transient output")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != count or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: expected {count} finite columns, found shape {data.shape}")
    return data.T


def crossings(time, signal, level, rising=True):
    """Times where the signal crosses a level, by linear interpolation."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rising_edges(time, signal, level, start=0.0, minimum_periods=10):
    """Rising crossings after the window's start, at least one more than the minimum periods."""
    window = time >= start
    rising = crossings(time[window], signal[window], level, rising=True)
    if len(rising) < minimum_periods + 1:
        raise MeasurementError(f"{len(rising)} rising edges after {start * 1e3:.3f} ms, "
                               f"need {minimum_periods + 1}")
    return rising


def edge_frequency(rising):
    return (len(rising) - 1) / (rising[-1] - rising[0])


def clock_figures(time, clock, level, start=0.0, minimum_periods=10):
    """Frequency error, duty cycle and peak-to-peak period from rising and falling edges."""
    rising = rising_edges(time, clock, level, start, minimum_periods)
    window = time >= start
    falling = crossings(time[window], clock[window], level, rising=False)
    periods = np.diff(rising)

    # high time of each whole period, from its rising edge to the next falling edge
    high = []
    for begin, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > begin) & (falling < end)]
        if len(inside) != 1:
            raise MeasurementError(f"period at {begin * 1e3:.4f} ms has {len(inside)} falling edges")
        high.append(inside[0] - begin)
    duty = 100 * np.sum(high) / np.sum(periods)

    return {
        "freq_raw_ppm": 1e6 * (edge_frequency(rising) / F_NOMINAL - 1),
        "duty_pct":     duty,
        "period_pp_ns": 1e9 * (periods.max() - periods.min()),
        "periods":      len(periods),
    }


# ----------------------------------------------------------------------------
# Integrator warp from the reference crystal
# ----------------------------------------------------------------------------
def warp_ppm(time, reference, start, exact, minimum_periods=10):
    """Reference crystal's measured frequency against its exact one, over the clock's window.

    The reference is the voltage across the reference crystal, read at its
    rising zero crossings as the clock is read at its own.
    """
    rising = rising_edges(time, reference, 0.0, start, minimum_periods)
    return 1e6 * (edge_frequency(rising) / exact - 1)


def remove_warp(figures, warp):
    """Frequency error less the integrator's warp, beside the raw figure and the warp."""
    figures["freq_warp_ppm"] = warp
    figures["freq_error_ppm"] = figures["freq_raw_ppm"] - warp
    return figures


def pin_figures(time, xi, xo, start, frequency=F_NOMINAL):
    """Gate amplitude and the XI-XO mean offset over whole periods of the window."""
    # A deck that writes from its own start time holds no data before it, so
    # the whole periods are counted from its first point.
    start = max(start, time[0])
    periods = np.floor((time[-1] - start) * frequency)
    if periods < 1:
        raise MeasurementError(f"no whole period after {start * 1e3:.3f} ms")
    window = (time >= start) & (time <= start + periods / frequency)
    time, xi, xo = time[window], xi[window], xo[window]
    span = time[-1] - time[0]
    return {
        "amplitude_mv":   1e3 * (xi.max() - xi.min()) / 2,
        "mean_offset_mv": 1e3 * np.trapezoid(xi - xo, time) / span,
    }


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    name = arguments[0] if arguments else "clock.data"
    start = float(arguments[1]) if len(arguments) > 1 else 0.0
    supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        time, clock, xi, xo, reference_i, reference_o = read_columns(folder / name, 6)
        result = clock_figures(time, clock, supply / 2, start)
        exact = ring_frequency(model_values())
        remove_warp(result, warp_ppm(time, reference_i - reference_o, start, exact))
        result.update(pin_figures(time, xi, xo, start))
    except (MeasurementError, ValueError, OSError) as error:
        print(f"waveform: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
