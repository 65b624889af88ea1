# ============================================================================
# detector_fit.py          detector block simulations for the model
# ============================================================================

import math

import numpy as np
from scipy import integrate, optimize

from quartz import blocks, detector_bench
from quartz.crystal import F_NOMINAL
from quartz.waveform import MeasurementError, read_columns

SAMPLES      = 30            # mismatch seeds 1 to 30
XI_DC        = 0.2           # V, the pin's DC level in use
PROBE_SWING  = 0.3           # V, swing of the dynamics run, near the threshold
MEAN_STEP    = 0.05          # V, step of the XI mean
SWING_ON     = 0.2e-3        # s
STEP_AT      = 3.5e-3        # s
SWING_OFF    = 6.0e-3        # s
DROOP_WINDOW = (6.005e-3, 6.025e-3)

# The detector is enabled at 50 us from its off state, and AMP_OK is first
# read 4.85 ms later, where the search takes its first reading after an
# enable at the shortest wait (4.82 ms).
ZERO_AT      = 4.9           # ms, AMP_OK at zero swing
RAMP_FROM    = 5.0           # ms, start of the 8 ms ramp to 500 mV
RAMP_TOP     = RAMP_FROM + 8.5   # ms, the ramp's end and 0.5 ms at 500 mV
RAMP_END     = RAMP_TOP + 8.0    # ms, back at zero when ramped both ways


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
def threshold_run(setup, seed=None, both_ways=False):
    """AMP_OK at zero swing and at 500 mV, and the swing at which it rises.

    With both_ways the swing ramps back down at the same rate, and the
    threshold is the mean of the rising and the falling crossing, since the
    comparator lags a ramp by 5 mV to 20 mV either way. The mismatch set
    ramps up alone, because the lag barely differs between samples.
    """
    name = "detector_nominal" if seed is None else f"detector_seed{seed}"
    ramp = f"min(max((time - {RAMP_FROM}m) / 8m, 0), 1)"
    stop = f"{RAMP_TOP}m"
    if both_ways:
        ramp = (f"min(max((time - {RAMP_FROM}m) / 8m, 0), "
                f"min(max(({RAMP_END}m - time) / 8m, 0), 1))")
        stop = f"{RAMP_END}m"
    swing = [
        "vdet  det_s  0      pulse(0 {vdd} 50u 2n 2n 1 2)",
        "rdet  det_s  det_a  10k",
        "xbd   det_a  0 0 vdd vdd det_en sky130_fd_sc_hd__buf_1",
        f"benv  swing  0      v = 0.5 * {ramp}",
        f"bxi   xi_s   0      v = {XI_DC} + v(swing) * sin(2 * pi * 32768 * time)",
    ]
    # 2 us steps move the threshold by under 0.02 mV against the detector
    # bench's 1 us (seeds 1 and 2 at tt) in two thirds of the time
    control = [
        "save amp_b swing vdd",
        f"tran 2u {stop} 0 2u",
        f"meas tran supply   find v(vdd) at={ZERO_AT}m",
        "let half = supply / 2",
        f"meas tran ok_zero  find v(amp_b) at={ZERO_AT}m",
        f"meas tran ok_full  find v(amp_b) at={RAMP_TOP}m",
        f"meas tran trip     when v(amp_b)=half rise=1 from={RAMP_FROM}m",
        "meas tran swing_at find v(swing) at=trip",
    ]
    if both_ways:
        control += [
            f"meas tran trip_down  when v(amp_b)=half fall=1 from={RAMP_TOP}m",
            "meas tran swing_down find v(swing) at=trip_down",
            "let swing_at = (swing_at + swing_down) / 2",
        ]
    control += [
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
    """Valley drop and droop, and the mean reference's step time and error."""
    swing = [
        "vdet  det_a  0      {vdd}",
        "xbd   det_a  0 0 vdd vdd det_en sky130_fd_sc_hd__buf_1",
        f"bxi   xi_s   0      v = {XI_DC} + {MEAN_STEP} * (time > {STEP_AT})"
        f" + {PROBE_SWING} * sin(2 * pi * 32768 * time) * (time > {SWING_ON}) * (time < {SWING_OFF})",
    ]
    # At the default reltol the mean's balance of nA pulses drifts by mV.
    control = [
        "option reltol=1e-4",
        "set wr_singlescale",
        "save xi xdut.xa xdut.xm xdut.vv",
        f"tran 1u {DROOP_WINDOW[1] + 10e-6} 0 1u",
        "wrdata dynamics.data xi xdut.xa xdut.xm xdut.vv",
    ]
    setup.run("detector_dynamics", "valley follower and mean reference dynamics",
              detector_lines(setup, swing), control, ["dynamics.data"])
    return read_dynamics(setup.folder / "dynamics.data", setup.corner["temp"])


def read_dynamics(path, temp_c):
    """Model parameters of the valley follower and the mean reference from one run."""
    try:
        time, xi, stage, mean, valley = read_columns(path, 5)
        tau_stage = detector_bench.step_time(time, xi, stage, STEP_AT, SWING_OFF)
        tau = detector_bench.step_time(time, xi, mean, STEP_AT, SWING_OFF)
        error = detector_bench.average(time, mean - xi, STEP_AT)
        drop = (np.interp(SWING_ON - 10e-6, time, valley)
                - detector_bench.average(time, valley, STEP_AT, 16))
    except MeasurementError as error:
        raise blocks.SimulationError(str(error)) from None
    droop = (np.interp(DROOP_WINDOW[1], time, valley)
             - np.interp(DROOP_WINDOW[0], time, valley)) / (DROOP_WINDOW[1] - DROOP_WINDOW[0])
    if droop <= 0:
        raise blocks.SimulationError(f"valley node does not droop after the swing: {droop:g} V/s")
    if not 0 < tau_stage <= tau:
        raise blocks.SimulationError(f"first stage's step time {tau_stage:g} s does not lie within "
                                     f"the mean's {tau:g} s")
    return {"tau": float(tau), "tau_lag": float(tau - tau_stage), "tau_swing": PROBE_SWING,
            "error": float(error), "droop": float(droop),
            "np": follower_slope(drop, PROBE_SWING, droop, blocks.thermal_voltage(temp_c))}


def valley_drop(swing, n, droop, ut, cycles=12, averaged=4):
    """Mean less the valley node, averaged over a cycle, for the model's follower equation.

    The node droops between valleys, so its average lies off the constant-node
    value n UT ln I0(swing / n UT) by a part of the droop per cycle. The
    equation is run from that value until the last cycles repeat.
    """
    if not (swing > 0 and n > 0 and droop > 0 and ut > 0):
        raise blocks.SimulationError(f"valley drop asked for swing {swing:g} V, n {n:g}, droop {droop:g} V/s")
    period = 1 / F_NOMINAL
    omega = 2 * math.pi * F_NOMINAL
    scale = n * ut

    def slope(t, v):
        return droop * (1 - np.exp(np.minimum((v - swing * np.sin(omega * t)) / scale, 40)))

    def jacobian(t, v):
        return [[-droop / scale * np.exp(min((v[0] - swing * math.sin(omega * t)) / scale, 40))]]

    start = -scale * blocks.log_bessel0(swing / scale)
    solved = integrate.solve_ivp(slope, (0, cycles * period), [start], method="Radau", jac=jacobian,
                                 rtol=1e-8, atol=1e-9, max_step=period / 200, dense_output=True)
    if not solved.success:
        raise blocks.SimulationError(f"valley equation failed: {solved.message}")
    time = np.linspace((cycles - averaged) * period, cycles * period, 400 * averaged + 1)
    return float(-np.trapezoid(solved.sol(time)[0], time) / (averaged * period))


def follower_slope(drop, swing, droop, ut):
    """Slope factor n for which the model's follower gives the circuit's average valley drop."""
    if not 0 < drop < swing:
        raise blocks.SimulationError(f"valley drop {drop:g} V lies outside 0 to {swing:g} V")

    def residual(n):
        return valley_drop(swing, n, droop, ut) - drop

    try:
        return float(optimize.brentq(residual, 0.3, 20, xtol=1e-4))
    except ValueError:
        raise blocks.SimulationError(f"no slope factor gives a valley drop of {drop:g} V") from None


def model_card_values(parameters, temp_c):
    """Model parameters with the detector's threshold and offset turned into its trip level."""
    values = {key: value for key, value in parameters.items() if key not in ("threshold", "offset")}
    amplitude = parameters["threshold"] + parameters.get("offset", 0.0)
    values["trip"] = parameters["error"] + valley_drop(amplitude, parameters["np"], parameters["droop"],
                                                       blocks.thermal_voltage(temp_c))
    return values
