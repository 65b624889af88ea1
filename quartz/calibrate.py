# ============================================================================
# calibrate.py             model calibration from code 15 at one corner
# ============================================================================

import sys
from concurrent.futures import ThreadPoolExecutor

from quartz import blocks, calibration, detector_fit

SIGMAS = 3


# ----------------------------------------------------------------------------
# Model of one corner
# ----------------------------------------------------------------------------
def fitted_model(setup):
    """Core and detector parameters from this corner's block simulations."""
    core = blocks.core_blocks(setup)
    parameters, _ = blocks.fit_core(core, setup.corner["temp"])
    parameters.update(blocks.fit_large_signal(setup, parameters, blocks.transistor_drive(setup)))
    dynamics = detector_fit.dynamics_run(setup)
    nominal = detector_fit.threshold_run(setup, both_ways=True)
    parameters.update({"threshold": nominal["threshold"]})
    parameters.update({key: dynamics[key] for key in ("np", "droop", "tau", "tau_lag", "tau_swing", "error")})
    return parameters, {"nominal": nominal, "dynamics": dynamics}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def main(arguments):
    corner = arguments[0] if arguments else None
    try:
        setup = blocks.Setup.from_environment(corner, blocks.ROOT / "build" / "make" / "calibrate" / (corner or "tt"))
        parameters, info = fitted_model(setup)
        spread = detector_fit.mismatch_set(setup)

        # both calibrations run at once, each ngspice run on one thread
        offsets = {"high": SIGMAS * spread["sigma"], "low": -SIGMAS * spread["sigma"]}
        def calibrate(side):
            run = dict(parameters, offset=offsets[side])
            record = calibration.run_calibration(setup.child(f"calibration_{side}"), run, side)
            return calibration.calibration_figures(record, setup.vdd)
        with ThreadPoolExecutor(2) as pool:
            results = dict(zip(offsets, pool.map(calibrate, offsets)))

        lower = min(result["code"] for result in results.values())
        impedance = blocks.transistor_impedance(setup, [lower], "zin_calibrated")
    except (blocks.SimulationError, calibration.search_run.MeasurementError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1

    for side, result in results.items():
        print(f"code_sequence_{side}: " + " ".join(str(c) for c in result["walk"]))
    # both amplitudes and margins print under one name, so the rows judge each
    for side, result in results.items():
        margin = result["amplitude_mv"] - 1e3 * (parameters["threshold"] + offsets[side])
        print_figures({"amplitude_mv": result["amplitude_mv"], "held_margin_mv": margin})
    print_figures({
        "calibrated_code":       lower,
        "calibrated_code_high":  results["high"]["code"],
        "calibrated_code_low":   results["low"]["code"],
        "settled_s":             max(result["settled_s"] for result in results.values()),
        "rneg_kohm":             -impedance[lower].real / 1e3,
        "threshold_mv":          1e3 * info["nominal"]["threshold"],
        "threshold_sigma_mv":    1e3 * spread["sigma"],
        "samples_high_at_zero":  spread["high_at_zero"],
        "samples_low_at_full":   spread["low_at_full"],
        "mean_tau_ms":           1e3 * info["dynamics"]["tau"],
        "mean_error_mv":         1e3 * info["dynamics"]["error"],
        "feedback_vsat_mv":      1e3 * parameters["vsat"],
    })
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
