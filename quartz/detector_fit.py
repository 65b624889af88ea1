# ============================================================================
# detector_fit.py          detector block simulations for the model
# ============================================================================

import math

import numpy as np
from scipy import optimize

from quartz import blocks

SAMPLES      = 30            # mismatch seeds 1 to 30
XI_DC        = 0.2           # V, the pin's DC level in use
PROBE_SWING  = 0.3           # V, swing of the dynamics run, near the threshold
MEAN_OFFSET  = 0.05          # V, start of the mean reference either side of XI
MEAN_PERIODS = 5             # periods averaged at each end of the mean's window
SWING_ON     = 0.2e-3        # s
SWING_OFF    = 3.0e-3        # s
MEAN_WINDOW  = (0.5e-3, 3.0e-3)
VALLEY_AT    = (2.5e-3, 3.0e-3)
DROOP_WINDOW = (3.005e-3, 3.025e-3)


def detector_lines(setup, swing_lines, mismatch_seed=None):
    return setup.transistor_lines(mismatch_seed) + [
        "vsup  vdd_s  0      {vdd}",
        "rsup  vdd_s  vdd    2",
        "ven   en_s   0      {vdd}",
        "ren   en_s   en     10k",
    ] + swing_lines + [
        "rxi   xi_s   xi     10k",
        "cpad  xi     0      1p",
        "xref  vdd 0 en pbias nbias dbias awake xo_bias",
        "xdut  vdd 0 xi det_en dbias amp_ok xo_detector",
        "xamp  amp_ok 0 0 vdd vdd amp_b sky130_fd_sc_hd__buf_1",
        "cpb   pbias  vdd  500f",
        "cnb   nbias  0    50f",
    ]


# ----------------------------------------------------------------------------
# Threshold, nominal and over the mismatch set
# ----------------------------------------------------------------------------
def threshold_run(setup, seed=None):
    """AMP_OK at zero swing and at 500 mV, and the swing at which it rises."""
    name = "detector_nominal" if seed is None else f"detector_seed{seed}"
    swing = [
        "vdet  det_s  0      pulse(0 {vdd} 50u 2n 2n 1 2)",
        "rdet  det_s  det_a  10k",
        "xbd   det_a  0 0 vdd vdd det_en sky130_fd_sc_hd__buf_1",
        f"benv  swing  0      v = 0.5 * min(max((time - 2m) / 8m, 0), 1)",
        f"bxi   xi_s   0      v = {XI_DC} + v(swing) * sin(2 * pi * 32768 * time)",
    ]
    # 2 us steps move the threshold by under 0.02 mV against the detector
    # bench's 1 us (seeds 1 and 2 at tt) in two thirds of the time
    control = [
        "save amp_b swing vdd",
        "tran 2u 10.5m 0 2u",
        "meas tran supply   find v(vdd) at=2m",
        "let half = supply / 2",
        "meas tran ok_zero  find v(amp_b) at=2m",
        "meas tran ok_full  find v(amp_b) at=10.5m",
        "meas tran trip     when v(amp_b)=half rise=1 from=2m",
        "meas tran swing_at find v(swing) at=trip",
        "let zero_high = ok_zero gt half",
        "let full_high = ok_full gt half",
        f"echo \"$&zero_high $&full_high $&swing_at\" > {name}.data",
    ]
    setup.run(name, "detector threshold against a ramped swing",
              detector_lines(setup, swing, seed), control, [f"{name}.data"])
    zero_high, full_high, swing_at = (float(x) for x in (setup.folder / f"{name}.data").read_text().split())
    return {"high_at_zero": int(zero_high), "high_at_full": int(full_high), "threshold": swing_at}


def mismatch_set(setup):
    """Every sample's run, and the sigma of their thresholds."""
    runs = [threshold_run(setup, seed) for seed in range(1, SAMPLES + 1)]
    thresholds = np.array([run["threshold"] for run in runs])
    return {
        "sigma": float(np.std(thresholds, ddof=1)),
        "high_at_zero": sum(run["high_at_zero"] for run in runs),
        "low_at_full": sum(1 - run["high_at_full"] for run in runs),
        "thresholds": thresholds,
    }


# ----------------------------------------------------------------------------
# Valley follower and mean reference dynamics
# ----------------------------------------------------------------------------
def dynamics_run(setup):
    """Valley drop and droop, and the mean reference's slope from two starts."""
    swing = [
        "vdet  det_a  0      {vdd}",
        "xbd   det_a  0 0 vdd vdd det_en sky130_fd_sc_hd__buf_1",
        f"bxi   xi_s   0      v = {XI_DC} + {PROBE_SWING} * sin(2 * pi * 32768 * time)"
        f" * (time > {SWING_ON}) * (time < {SWING_OFF})",
        ".param mean_start = 0",
        f".ic v(xdut.xm) = {{{XI_DC} + mean_start}}",
    ]
    # XM ripples with the swing, so its drift is read from whole-period means
    period = 1 / 32768
    start, stop = MEAN_WINDOW
    stop = start + math.floor((stop - start) / period) * period
    span = MEAN_PERIODS * period
    control = ["echo \"start slope rest valley droop\" > dynamics.data"]
    for offset in (-MEAN_OFFSET, MEAN_OFFSET):
        control += [
            f"alterparam mean_start = {offset}", "reset",
            "save xdut.xm xdut.vv",
            "option reltol=1e-6",
            f"tran 0.5u {DROOP_WINDOW[1] + 10e-6} 0 0.5u",
            f"meas tran mean_a  avg  v(xdut.xm) from={start} to={start + span}",
            f"meas tran mean_b  avg  v(xdut.xm) from={stop - span} to={stop}",
            f"meas tran rest    find v(xdut.vv) at={SWING_ON - 10e-6}",
            f"meas tran valley  avg  v(xdut.vv) from={VALLEY_AT[0]} to={VALLEY_AT[1]}",
            f"meas tran droop_a find v(xdut.vv) at={DROOP_WINDOW[0]}",
            f"meas tran droop_b find v(xdut.vv) at={DROOP_WINDOW[1]}",
            f"let slope = (mean_b - mean_a) / {stop - start - span}",
            f"let droop = (droop_b - droop_a) / {DROOP_WINDOW[1] - DROOP_WINDOW[0]}",
            f"echo \"{offset} $&slope $&rest $&valley $&droop\" >> dynamics.data",
        ]
    setup.run("detector_dynamics", "valley follower and mean reference dynamics",
              detector_lines(setup, swing), control, ["dynamics.data"])
    return read_dynamics(setup.folder / "dynamics.data", setup.corner["temp"])


def read_dynamics(path, temp_c):
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if rows.shape != (2, 5):
        raise blocks.SimulationError(f"{path}: expected two rows of five values")
    (low, slope_low, rest, valley, droop), (high, slope_high, *_ ) = rows
    if not slope_low > 0 > slope_high:
        raise blocks.SimulationError(f"mean reference does not return to XI: slopes {slope_low:g}, {slope_high:g}")
    tau = (high - low) / (slope_low - slope_high)
    if droop <= 0:
        raise blocks.SimulationError(f"valley node does not droop after the swing: {droop:g} V/s")
    return {"tau": float(tau), "droop": float(droop),
            "np": follower_slope(rest - valley, PROBE_SWING, blocks.thermal_voltage(temp_c))}


def follower_slope(drop, swing, ut):
    """Slope factor n for which n UT ln I0(swing / n UT) equals the valley's drop."""
    if not 0 < drop < swing:
        raise blocks.SimulationError(f"valley drop {drop:g} V lies outside 0 to {swing:g} V")

    def residual(n):
        return n * ut * blocks.log_bessel0(swing / (n * ut)) - drop

    return float(optimize.brentq(residual, 0.3, 20))
