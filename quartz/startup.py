# ============================================================================
# startup.py               start-up record from a 1 mV kick
# ============================================================================

import os
import sys

import numpy as np

from quartz import blocks, calibrate, calibration, deck
from quartz.crystal import F_NOMINAL
from quartz.units import InputError

KICK         = 1e-3       # V, gate amplitude of the start
WAIT_SELECT  = 2          # 8192 cycles, 250 ms
INTERVAL     = 8192 / F_NOMINAL
CLOCK_SWING  = 5e-3       # V, the model squarer's hysteresis on XI - XO


def clock_start(centres, swing, hysteresis=CLOCK_SWING):
    """First window after which XI - XO always swings past the squarer's hysteresis."""
    running = swing > hysteresis
    if not running.any() or not running[-1]:
        raise blocks.SimulationError("the squarer's clock never runs for good")
    stopped = np.flatnonzero(~running)
    first = 0 if not len(stopped) else stopped[-1] + 1
    return float(centres[first])


def interval_count(time, detector_enable, settled, supply, interval):
    """Whole intervals from the detector's first enable to SETTLED."""
    crossings = calibration.search_run.crossings
    enables = crossings(time, detector_enable, supply / 2, rising=True)
    rises = crossings(time, settled, supply / 2, rising=True)
    if not len(enables) or not len(rises) or rises[0] <= enables[0]:
        raise blocks.SimulationError("no detector enable before SETTLED in the record")
    count = (rises[0] - enables[0]) / interval
    if abs(count - round(count)) > 0.05:
        raise blocks.SimulationError(f"SETTLED rose {count:.3f} intervals after the enable, not at an interval end")
    return int(round(count))


def startup_figures(record, supply):
    time = record["time"]
    centres, amplitude = calibration.envelope(time, record["xi"])
    _, difference = calibration.envelope(time, record["xi"] - record["xo"])
    rises = calibration.search_run.crossings(time, record["settled"], supply / 2, rising=True)
    walk = calibration.search_run.check_walk(time, record["code"], rises)
    intervals = interval_count(time, record["det_en"], record["settled"], supply, INTERVAL)
    return {"clock_ms": 1e3 * clock_start(centres, difference), "settle_s": float(rises[0]),
            "intervals": intervals, "code": walk[-1], "walk": walk, "centres": centres,
            "amplitude": amplitude}


def plot_startup(path, record, figures, corner):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(3, 1, sharex=True, figsize=(7, 5), dpi=80)
    axes[0].plot(figures["centres"], 1e3 * figures["amplitude"], color="C0")
    axes[0].set_ylabel("XI amplitude (mV)")
    axes[1].step(record["time"], record["code"], where="post", color="C3")
    axes[1].set_ylabel("code")
    axes[2].plot(record["time"], record["settled"], color="k")
    axes[2].set_ylabel("SETTLED (V)")
    axes[2].set_xlabel("time (s)")
    axes[0].set_title(f"javel-quartz start-up from a 1 mV kick, model, corner {corner}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(arguments):
    # the start-up rows sit at the slow corner, so that is the default
    if not any(argument.upper().startswith("CORNER=") for argument in arguments):
        arguments = arguments + ["CORNER=ss"]
    try:
        _, values = deck.parse(["startup"] + arguments, {"startup": "CORNER"})
    except InputError as error:
        print(f"make: {error}", file=sys.stderr)
        return 2
    corner = values["CORNER"]["name"]
    try:
        setup = blocks.Setup.from_environment(corner, blocks.ROOT / "build" / "make" / "startup" / corner)
        parameters, _ = calibrate.fitted_model(setup)
        record = calibration.run_calibration(setup.child("startup"), dict(parameters, offset=0.0),
                                             "startup", wait_select=WAIT_SELECT, amplitude=KICK)
        figures = startup_figures(record, setup.vdd)
    except (blocks.SimulationError, calibration.search_run.MeasurementError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    print("code_sequence: " + " ".join(str(c) for c in figures["walk"]))
    print(f"settled_code = {figures['code']}")
    print(f"intervals = {figures['intervals']}")
    print(f"clock_ms = {figures['clock_ms']:.6g}")
    print(f"settle_s = {figures['settle_s']:.6g}")
    if "SIGNOFF_DIR" not in os.environ:
        picture = setup.folder / "startup.png"
        plot_startup(picture, record, figures, corner)
        print(f"wrote {picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
