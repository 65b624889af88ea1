# ============================================================================
# test_model.py            model fit, calibration and start-up measurements
# ============================================================================

import math

import numpy as np
import pytest

from quartz import blocks, calibration, detector_fit, startup
from quartz.crystal import F_NOMINAL
from quartz.waveform import MeasurementError

UT = blocks.thermal_voltage(27)


# ----------------------------------------------------------------------------
# Agreement of the model with the transistors
# ----------------------------------------------------------------------------
def test_agreement_picks_the_worst_code_in_either_order():
    transistors = {4: complex(-200e3, -1e6), 5: complex(-250e3, -1e6)}
    model = {4: complex(-190e3, -1e6), 5: complex(-265e3, -1e6)}
    worst, errors = blocks.agreement(model, transistors)
    assert worst == pytest.approx(6.0)
    assert errors[4] == pytest.approx(-5.0)

    model = {4: complex(-212e3, -1e6), 5: complex(-240e3, -1e6)}
    worst, errors = blocks.agreement(model, transistors)
    assert worst == pytest.approx(6.0)
    assert errors[5] == pytest.approx(-4.0)


def test_agreement_fails_on_a_lossy_transistor_code():
    with pytest.raises(blocks.SimulationError):
        blocks.agreement({4: complex(-1e5, 0)}, {4: complex(2e4, 0)})


# ----------------------------------------------------------------------------
# Block readers
# ----------------------------------------------------------------------------
def write_injections(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_injections_give_the_z_matrix_of_each_code(tmp_path):
    lines = []
    for code in blocks.FIT_CODES:
        lines += [f"{code} xi 1 2 3 4", f"{code} xo 5 6 7 8"]
    matrices = blocks.read_injections(write_injections(tmp_path / "inject.data", lines))
    z = matrices[blocks.FIT_CODES[0]]
    assert z[0, 0] == complex(1, 2) and z[1, 0] == complex(3, 4)
    assert z[0, 1] == complex(5, 6) and z[1, 1] == complex(7, 8)


def test_injections_fail_when_one_is_missing_or_garbled(tmp_path):
    code = blocks.FIT_CODES[0]
    with pytest.raises(blocks.SimulationError):
        blocks.read_injections(write_injections(tmp_path / "a.data", [f"{code} xi 1 2 3 4"]))
    with pytest.raises(blocks.SimulationError):
        blocks.read_injections(write_injections(tmp_path / "b.data", [f"{code} xi 1 2 3"]))


def test_ekv_current_is_exponential_in_weak_inversion_and_zero_at_zero_drain():
    low = blocks.ekv_current(0.30, 0.3, 1e-5, 1.4, 0.6, UT)
    high = blocks.ekv_current(0.30 + 1.4 * UT, 0.3, 1e-5, 1.4, 0.6, UT)
    assert high / low == pytest.approx(math.e, rel=0.02)
    assert blocks.ekv_current(0.5, 0.0, 1e-5, 1.4, 0.6, UT) == pytest.approx(0.0, abs=1e-15)


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------
def test_valley_drop_with_little_droop_is_the_constant_node_value():
    n = 1.8
    constant = n * UT * blocks.log_bessel0(0.3 / (n * UT))
    assert detector_fit.valley_drop(0.3, n, 1.0, UT) == pytest.approx(constant, abs=1e-4)
    assert detector_fit.valley_drop(0.15, n, 1.0, UT) < 0.6 * constant


def test_valley_drop_fails_on_a_garbled_parameter():
    with pytest.raises(blocks.SimulationError):
        detector_fit.valley_drop(0.3, 1.8, -5.0, UT)


def test_follower_slope_inverts_the_valley_drop():
    drop = detector_fit.valley_drop(0.3, 1.8, 700.0, UT)
    assert detector_fit.follower_slope(drop, 0.3, 700.0, UT) == pytest.approx(1.8, rel=1e-3)


def test_follower_slope_fails_outside_the_swing():
    with pytest.raises(blocks.SimulationError):
        detector_fit.follower_slope(0.35, 0.3, 700.0, UT)
    with pytest.raises(blocks.SimulationError):
        detector_fit.follower_slope(-0.01, 0.3, 700.0, UT)


def test_trip_is_the_mean_error_and_the_drop_at_the_offset_threshold():
    parameters = {"threshold": 0.3, "offset": -0.02, "np": 1.8, "droop": 700.0, "error": 2e-3, "rfb": 1e8}
    values = detector_fit.model_card_values(parameters, 27)
    assert "threshold" not in values and "offset" not in values
    assert values["rfb"] == 1e8
    drop = detector_fit.valley_drop(0.28, 1.8, 700.0, UT)
    assert values["trip"] == pytest.approx(2e-3 + drop, abs=1e-6)
    higher = detector_fit.model_card_values(dict(parameters, offset=0.02), 27)
    assert higher["trip"] > values["trip"] + 0.02


# ----------------------------------------------------------------------------
# Calibration record
# ----------------------------------------------------------------------------
def sampled_sine(amplitude, seconds=0.2, mean=0.25):
    time = np.arange(0, seconds, calibration.SAMPLE_STEP)
    return time, mean + amplitude * np.sin(2 * math.pi * F_NOMINAL * time)


def test_envelope_reads_the_amplitude_of_a_sampled_sine():
    time, xi = sampled_sine(0.3)
    _, amplitudes = calibration.envelope(time, xi)
    assert np.all(np.abs(amplitudes - 0.3) < 0.3 * 2e-3)


def test_envelope_is_not_doubled_or_halved():
    time, xi = sampled_sine(0.15)
    _, amplitudes = calibration.envelope(time, xi)
    assert amplitudes.mean() == pytest.approx(0.15, rel=5e-3)


def test_settled_amplitude_extrapolates_a_decay():
    time = np.linspace(10, 12, 200)
    amplitude = 0.32 + 0.05 * np.exp(-(time - 10) / 0.4)
    assert calibration.settled_amplitude(time, amplitude, 10) == pytest.approx(0.32, abs=1e-4)


def test_settled_amplitude_of_a_rise_from_below():
    time = np.linspace(10, 12, 200)
    amplitude = 0.32 - 0.05 * np.exp(-(time - 10) / 0.4)
    assert calibration.settled_amplitude(time, amplitude, 10) == pytest.approx(0.32, abs=1e-4)


def search_record(codes, settle_index=None, supply=1.8):
    """A record that holds each code for 100 samples, SETTLED from settle_index."""
    length = 100 * len(codes)
    time = np.arange(length) * 1e-3
    code = np.repeat(codes, 100)
    settled = np.zeros(length)
    if settle_index is not None:
        settled[settle_index:] = supply
    record = {"time": time, "code": code, "settled": settled}
    time_xi, xi = sampled_sine(0.3, seconds=time[-1] + 1e-3)
    record["xi"] = np.interp(time, time_xi, xi)
    return record


def test_an_incomplete_search_fails():
    record = search_record([15, 14, 13, 12])
    with pytest.raises(MeasurementError):
        calibration.calibration_figures(record, 1.8)


def test_a_search_stuck_at_15_fails():
    record = search_record([15, 15, 15], settle_index=250)
    with pytest.raises(MeasurementError):
        calibration.calibration_figures(record, 1.8)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------
def test_clock_starts_after_the_last_window_below_the_hysteresis():
    centres = np.arange(10) * 0.01
    swing = np.array([0.001, 0.002, 0.006, 0.004, 0.007, 0.01, 0.02, 0.02, 0.02, 0.02])
    assert startup.clock_start(centres, swing) == pytest.approx(0.04)


def test_a_clock_that_never_runs_fails():
    with pytest.raises(blocks.SimulationError):
        startup.clock_start(np.arange(3) * 0.01, np.array([0.001, 0.002, 0.001]))
