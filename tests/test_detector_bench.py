# ============================================================================
# test_detector_bench.py   mean reference and output hold figures
# ============================================================================

import math

import numpy as np
import pytest

from quartz import blocks, detector_bench, detector_fit
from quartz.crystal import F_NOMINAL
from quartz.waveform import MeasurementError

OMEGA   = 2 * math.pi * F_NOMINAL
RAISE_AT = 5e-3
STEP_AT  = 11e-3


def mean_run(tau=0.8e-3, error_high=1.5e-3, error_low=-0.8e-3, ripple=0.4e-3, step=0.05):
    """XI and a first-order mean with its error and ripple, the bench's swing and step."""
    time = np.arange(0, 16e-3, 1e-6)
    level = 0.2 + step * (time > STEP_AT)
    swing = np.where(time > RAISE_AT, 0.5, 0.2)
    xi = level + swing * np.sin(OMEGA * time)

    wanted = level + np.where(time > RAISE_AT, error_high, error_low)
    mean = np.empty_like(time)
    mean[0] = wanted[0]
    for k in range(1, len(time)):
        mean[k] = wanted[k] + (mean[k - 1] - wanted[k]) * math.exp(-(time[k] - time[k - 1]) / tau)
    return time, xi, mean + ripple / 2 * np.sin(OMEGA * time)


# ----------------------------------------------------------------------------
# CLK aggressor
# ----------------------------------------------------------------------------
def write_mean(path, time, xi, mean):
    np.savetxt(path, np.column_stack([time, xi, mean]))


def test_aggressor_shift_is_the_larger_of_both_swings(tmp_path):
    time, xi, mean = mean_run()
    inside = time <= STEP_AT
    quiet = detector_bench.mean_figures(time, xi, mean, RAISE_AT, STEP_AT)
    moved = mean + np.where(time > RAISE_AT, -0.6e-3, 0.2e-3)
    write_mean(tmp_path / "detector_mean_aggressor.data", time[inside], xi[inside], moved[inside])
    figures = detector_bench.aggressor_figures(tmp_path, RAISE_AT, STEP_AT, quiet)
    assert figures["aggressor_mean_shift_mv"] == pytest.approx(-0.6, abs=0.01)
    assert figures["mean_error_200mv_aggressor_mv"] - quiet["mean_error_200mv_mv"] == pytest.approx(0.2, abs=0.01)


def test_a_missing_aggressor_run_fails(tmp_path):
    time, xi, mean = mean_run()
    quiet = detector_bench.mean_figures(time, xi, mean, RAISE_AT, STEP_AT)
    with pytest.raises(MeasurementError, match="no transient output"):
        detector_bench.aggressor_figures(tmp_path, RAISE_AT, STEP_AT, quiet)


# ----------------------------------------------------------------------------
# Mean reference
# ----------------------------------------------------------------------------
def test_mean_figures_read_a_known_first_order_mean():
    time, xi, xm = mean_run()
    result = detector_bench.mean_figures(time, xi, xm, RAISE_AT, STEP_AT)
    assert result["mean_tau_ms"] == pytest.approx(0.8, abs=0.01)
    assert result["mean_error_500mv_mv"] == pytest.approx(1.5, abs=0.02)
    assert result["mean_error_200mv_mv"] == pytest.approx(-0.8, abs=0.02)
    assert result["mean_ripple_mv"] == pytest.approx(0.4, abs=0.01)


def test_a_falling_step_gives_the_same_time():
    time, xi, xm = mean_run(step=-0.05)
    result = detector_bench.mean_figures(time, xi, xm, RAISE_AT, STEP_AT)
    assert result["mean_tau_ms"] == pytest.approx(0.8, abs=0.01)


def test_a_mean_that_does_not_follow_fails():
    time, xi, _ = mean_run()
    with pytest.raises(MeasurementError, match="63 %"):
        detector_bench.mean_figures(time, xi, np.full_like(time, 0.2), RAISE_AT, STEP_AT)


def test_a_run_without_a_step_fails():
    time, xi, xm = mean_run(step=0.0)
    with pytest.raises(MeasurementError, match="moves by"):
        detector_bench.mean_figures(time, xi, xm, RAISE_AT, STEP_AT)


def test_a_window_outside_the_run_fails():
    time, xi, xm = mean_run()
    with pytest.raises(MeasurementError, match="outside"):
        detector_bench.mean_figures(time, xi, xm, 0.5e-3, STEP_AT)


# ----------------------------------------------------------------------------
# Output hold
# ----------------------------------------------------------------------------
def test_level_changes_count_toggles_in_the_last_cycles_only():
    time = np.arange(0, 5e-3, 1e-6)
    steady = np.where(time < 3e-3, 0.0, 1.8)
    assert detector_bench.level_changes(time, steady, 0.9) == 0

    # high for a third of each cycle in the last 32, two changes per cycle
    toggling = np.where((time * F_NOMINAL) % 1 < 1 / 3, 1.8, 0.0)
    changes = detector_bench.level_changes(time, toggling, 0.9)
    assert 62 <= changes <= 64


def test_final_level_reads_the_last_sample_either_way():
    time = np.arange(0, 5e-3, 1e-6)
    rising = np.where(time < 3e-3, 0.0, 1.8)
    assert detector_bench.final_level(time, rising, 0.9) == 1
    assert detector_bench.final_level(time, 1.8 - rising, 0.9) == 0


# ----------------------------------------------------------------------------
# Valid time after the enable
# ----------------------------------------------------------------------------
def enable_run(pulses):
    """DET_EN rising at 50 us and an output high over the given (start, stop) spans."""
    time = np.arange(0, 8e-3, 1e-6)
    enable = np.where(time < 50e-6, 0.0, 1.8)
    output = np.zeros_like(time)
    for start, stop in pulses:
        output[(time >= start) & (time < stop)] = 1.8
    return time, output, enable


def test_valid_time_ends_at_the_last_wrong_level():
    time, output, enable = enable_run([(0.2e-3, 2.45e-3)])
    assert detector_bench.valid_time(time, output, enable, 0.9, 0) == pytest.approx(2.4e-3, abs=2e-6)


def test_valid_time_of_an_output_that_rises_and_stays():
    time, output, enable = enable_run([(0.15e-3, 1.0)])
    assert detector_bench.valid_time(time, output, enable, 0.9, 1) == pytest.approx(0.1e-3, abs=2e-6)


def test_an_output_that_ends_wrong_is_never_valid():
    time, output, enable = enable_run([(0.2e-3, 1.0)])
    assert detector_bench.valid_time(time, output, enable, 0.9, 0) == pytest.approx(time[-1] - 50e-6, abs=2e-6)


def test_an_output_that_never_leaves_its_level_is_valid_at_once():
    time, output, enable = enable_run([])
    assert detector_bench.valid_time(time, output, enable, 0.9, 0) == 0.0


def test_an_enable_that_does_not_rise_once_fails():
    time, output, _ = enable_run([])
    with pytest.raises(MeasurementError, match="rises 0 times"):
        detector_bench.valid_time(time, output, np.zeros_like(time), 0.9, 0)


def test_garbled_data_fails(tmp_path):
    path = tmp_path / "detector_mean.data"
    path.write_text("0 0.2 0.2\n1e-6 0.2\n")
    with pytest.raises(MeasurementError):
        detector_bench.read_columns(path, 3)
    assert detector_bench.main([]) == 1


# ----------------------------------------------------------------------------
# Model parameters from the dynamics run
# ----------------------------------------------------------------------------
def dynamics_file(path, tau=1.0e-3, lag=0.2e-3, error=2e-3, droop=900.0, drop=0.15):
    """Columns time, XI, first stage, mean and valley of the dynamics run."""
    time = np.arange(0, detector_fit.DROOP_WINDOW[1] + 10e-6, 1e-6)
    on = (time > detector_fit.SWING_ON) & (time < detector_fit.SWING_OFF)
    level = detector_fit.XI_DC + detector_fit.MEAN_STEP * (time > detector_fit.STEP_AT)
    xi = level + detector_fit.PROBE_SWING * np.sin(OMEGA * time) * on
    rise = np.clip(time - detector_fit.STEP_AT, 0, None)
    stage = level - detector_fit.MEAN_STEP * (time > detector_fit.STEP_AT) * np.exp(-rise / (tau - lag))
    mean = level + error - detector_fit.MEAN_STEP * (time > detector_fit.STEP_AT) * np.exp(-rise / tau)
    valley = np.where(time < detector_fit.SWING_ON, 1.0, 1.0 - drop)
    valley = np.where(time > detector_fit.SWING_OFF,
                      1.0 - drop + droop * (time - detector_fit.SWING_OFF), valley)
    np.savetxt(path, np.column_stack([time, xi, stage, mean, valley]))
    return path


def test_dynamics_give_the_mean_and_valley_parameters(tmp_path):
    result = detector_fit.read_dynamics(dynamics_file(tmp_path / "dynamics.data"), 27)
    assert result["tau"] == pytest.approx(1.0e-3, rel=0.01)
    assert result["tau_lag"] == pytest.approx(0.2e-3, rel=0.05)
    assert result["error"] == pytest.approx(2e-3, abs=1e-5)
    assert result["droop"] == pytest.approx(900, rel=1e-3)
    ut = blocks.thermal_voltage(27)
    assert detector_fit.valley_drop(0.3, result["np"], result["droop"], ut) == pytest.approx(0.15, rel=1e-3)


def test_dynamics_with_a_first_stage_slower_than_the_mean_fail(tmp_path):
    path = dynamics_file(tmp_path / "dynamics.data", tau=0.5e-3, lag=-0.5e-3)
    with pytest.raises(blocks.SimulationError, match="first stage"):
        detector_fit.read_dynamics(path, 27)


def test_garbled_dynamics_fail(tmp_path):
    path = tmp_path / "dynamics.data"
    path.write_text("start slope rest valley droop\n-0.02 -0.1 1.0 0.77 900\n")
    with pytest.raises(blocks.SimulationError):
        detector_fit.read_dynamics(path, 27)
