# ============================================================================
# amplitude.py             amplitude each code holds, from the core drive
# ============================================================================

import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from quartz import deck, progress, waveform
from quartz.crystal import F_NOMINAL
from quartz.units import InputError

CODES        = range(2, 16)
AMPLITUDES   = (0.1, 0.2, 0.3, 0.4, 0.5)
DRIVE_PER_V  = 1.572617e-06      # A of motional current per volt of gate amplitude
RS_CRYSTAL   = 50e3              # Ohm, the specified crystal


class MeasurementError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Figures of one drive level
# ----------------------------------------------------------------------------
def drive_figures(time, xi, xo, drive, frequency=F_NOMINAL):
    """Pin DC, pin amplitudes and Rneg = -2 mean(i v) / I^2 over whole periods."""
    period = 1 / frequency
    periods = math.floor((time[-1] - time[0]) / period)
    if periods < 4:
        raise MeasurementError(f"only {periods} periods written")
    keep = time <= time[0] + periods * period
    t, a, b = time[keep], xi[keep], xo[keep]
    span = t[-1] - t[0]
    current = drive * np.cos(2 * math.pi * frequency * t)
    power = np.trapezoid(current * (a - b), t) / span
    return {
        "xi_dc_mv": 1e3 * np.trapezoid(a, t) / span,
        "xo_dc_mv": 1e3 * np.trapezoid(b, t) / span,
        "xi_amplitude_mv": 1e3 * (a.max() - a.min()) / 2,
        "xo_amplitude_mv": 1e3 * (b.max() - b.min()) / 2,
        "rneg_kohm": -2 * power / drive**2 / 1e3,
    }


def held_amplitude(rows, rs=RS_CRYSTAL):
    """Gate amplitude where Rneg falls to Rs, by interpolation between drive levels."""
    points = sorted((row["xi_amplitude_mv"], row["rneg_kohm"] * 1e3) for row in rows)
    for (a0, r0), (a1, r1) in zip(points, points[1:]):
        if r0 >= rs > r1:
            return a0 + (r0 - rs) * (a1 - a0) / (r0 - r1), ""
    if points[-1][1] >= rs:
        return points[-1][0], "above"
    return points[0][0], "below"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_code(corner, code, monitor=None):
    folder = deck.ROOT / "build" / "make" / "amplitude" / corner["name"] / f"code{code}"
    try:
        deck.simulate("amplitude", {"CORNER": corner, "CODE": code}, folder,
                      monitor=monitor, name=f"code {code}", count=len(AMPLITUDES))
    except waveform.MeasurementError as error:
        raise MeasurementError(f"code {code}: {error}") from None
    return read_code(folder, code)


def read_code(folder, code):
    rows = []
    for amplitude in AMPLITUDES:
        data = folder / f"amplitude_{amplitude:g}"
        if not data.is_file():
            raise MeasurementError(f"code {code}: {data} was not written")
        time, xi, xo = np.loadtxt(data, ndmin=2).T
        row = drive_figures(time, xi, xo, amplitude * DRIVE_PER_V)
        row["drive_mv"] = 1e3 * amplitude
        rows.append(row)
    return rows


def main(arguments):
    try:
        _, values = deck.parse(["amplitude"] + arguments, {"amplitude": "CORNER JOBS"})
    except InputError as error:
        print(f"make: {error}", file=sys.stderr)
        return 2

    corner = values["CORNER"]
    try:
        with progress.Monitor(f"amplitude {corner['name']}", len(CODES)) as monitor, \
                ThreadPoolExecutor(values["JOBS"]) as pool:
            results = dict(zip(CODES, pool.map(lambda c: run_code(corner, c, monitor), CODES)))
    except MeasurementError as error:
        print(f"amplitude: {error}", file=sys.stderr)
        return 1

    print(f"corner {corner['name']}, {corner['vdd']} V, {corner['temp']} C, schematic")
    print(f"{'code':>4} {'drive':>6} {'XI amp':>7} {'XO amp':>7} {'XI DC':>6} {'XO DC':>6} {'Rneg':>7}")
    print(f"{'':>4} {'mV':>6} {'mV':>7} {'mV':>7} {'mV':>6} {'mV':>6} {'kOhm':>7}")
    for code, rows in results.items():
        for row in rows:
            print(f"{code:>4} {row['drive_mv']:>6.0f} {row['xi_amplitude_mv']:>7.1f} "
                  f"{row['xo_amplitude_mv']:>7.1f} {row['xi_dc_mv']:>6.1f} "
                  f"{row['xo_dc_mv']:>6.1f} {row['rneg_kohm']:>7.1f}")
    print()
    print(f"{'code':>4} {'held amplitude':>15}")
    for code, rows in results.items():
        amplitude, bound = held_amplitude(rows)
        text = {"": f"{amplitude:.0f} mV", "above": f"above {amplitude:.0f} mV",
                "below": f"below {amplitude:.0f} mV"}[bound]
        print(f"{code:>4} {text:>15}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
