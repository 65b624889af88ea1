# ============================================================================
# test_amplitude.py        large-signal drive figures
# ============================================================================

import math

import numpy as np
import pytest

from quartz.amplitude import MeasurementError, drive_figures, held_amplitude

FREQUENCY = 32768.0


def pins(resistance, drive, offset=(0.4, 0.3), periods=8, points=400):
    time = np.linspace(0, periods / FREQUENCY, periods * points + 1)
    current = drive * np.cos(2 * math.pi * FREQUENCY * time)
    difference = resistance * current
    return time, offset[0] + difference / 3, offset[1] - 2 * difference / 3


def test_negative_resistor_reads_positive_rneg():
    time, xi, xo = pins(-200e3, 1e-6)
    assert drive_figures(time, xi, xo, 1e-6)["rneg_kohm"] == pytest.approx(200, rel=1e-3)


def test_lossy_load_reads_negative_rneg():
    time, xi, xo = pins(80e3, 1e-6)
    assert drive_figures(time, xi, xo, 1e-6)["rneg_kohm"] == pytest.approx(-80, rel=1e-3)


def test_pin_levels_and_swings():
    time, xi, xo = pins(-300e3, 1e-6)
    figures = drive_figures(time, xi, xo, 1e-6)
    assert figures["xi_dc_mv"] == pytest.approx(400, abs=0.5)
    assert figures["xo_dc_mv"] == pytest.approx(300, abs=0.5)
    assert figures["xi_amplitude_mv"] == pytest.approx(100, rel=1e-3)
    assert figures["xo_amplitude_mv"] == pytest.approx(200, rel=1e-3)


def test_too_short_a_record_fails():
    time, xi, xo = pins(-200e3, 1e-6, periods=2)
    with pytest.raises(MeasurementError):
        drive_figures(time, xi, xo, 1e-6)


def test_held_amplitude_interpolates_to_rs():
    rows = [{"xi_amplitude_mv": a, "rneg_kohm": r} for a, r in [(100, 150), (200, 100), (300, 40)]]
    amplitude, bound = held_amplitude(rows)
    assert bound == ""
    assert amplitude == pytest.approx(200 + 50 / 60 * 100)


def test_held_amplitude_beyond_the_drive_range():
    rows = [{"xi_amplitude_mv": a, "rneg_kohm": r} for a, r in [(100, 150), (500, 60)]]
    assert held_amplitude(rows) == (500, "above")
