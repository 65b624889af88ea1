# ============================================================================
# test_detector_bench.py   mean reference and output hold figures
# ============================================================================

import math

import numpy as np
import pytest

from quartz import detector_bench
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


def test_garbled_data_fails(tmp_path):
    path = tmp_path / "detector_mean.data"
    path.write_text("0 0.2 0.2\n1e-6 0.2\n")
    with pytest.raises(MeasurementError):
        detector_bench.read_columns(path, 3)
    assert detector_bench.main([]) == 1
