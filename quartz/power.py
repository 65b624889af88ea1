# ============================================================================
# power.py                 supply power at the calibrated code
# ============================================================================

import sys

from quartz import blocks, calibrate, calibration

AMPLITUDE   = 0.27          # V, crystal start, about what the held codes keep
MEAN_WINDOW = (2e-3, 3e-3)  # s, after 3 Rfb C1 at the slow corner, as in the drive fit


def power_lines(setup, code):
    """Whole analog circuit and crystal, with the logic's buffers on a supply of their own."""
    return setup.transistor_lines() + blocks.analog_top(code, logic="vdd_l") + [
        "vlog  vdd_l  0      {vdd}",
        f".include {blocks.ROOT / 'benches' / 'crystal.spice'}",
        f"xxtal xi xo 0 crystal ag={AMPLITUDE}",
        # The run ends at 3 ms instead of 6 ms, at reltol 1e-3 instead of 1e-4.
        # It read 0.2530 uW against 0.2526 uW in 47 s against 157 s (signoff
        # sim of power at tt, on commit 450ea0b and with this change).
        ".options reltol=1e-3 trtol=1",
    ]


def transistor_power(setup, code):
    """Mean supply power of the analog circuit, detector off, from a transient."""
    start, stop = MEAN_WINDOW
    control = ["save i(vsup) vdd_s",
               f"tran 100n {stop} 0 100n",
               f"meas tran supply_current avg i(vsup) from={start} to={stop}",
               f"meas tran supply_voltage avg v(vdd_s) from={start} to={stop}",
               "let power = -supply_current * supply_voltage",
               "echo \"$&power\" > power.data"]
    setup.run("power_transistors", "supply power at the calibrated code", power_lines(setup, code),
              control, ["power.data"])
    return float((setup.folder / "power.data").read_text().split()[0])


def main(arguments):
    try:
        setup = blocks.Setup.from_environment("tt", blocks.ROOT / "build" / "make" / "power" / "tt")
        parameters, _ = calibrate.fitted_model(setup)
        record = calibration.run_calibration(setup.child("calibration"), dict(parameters, offset=0.0),
                                             "calibration")
        result = calibration.calibration_figures(record, setup.vdd)
        power = transistor_power(setup, result["code"])
    except (blocks.SimulationError, calibration.search_run.MeasurementError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    # the code comes from the model, the power from the extracted core at that code
    print("code_sequence: " + " ".join(str(c) for c in result["walk"]))
    print(f"calibrated_code = {result['code']}")
    print(f"power_uw = {1e6 * power:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
