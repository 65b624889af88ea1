# ============================================================================
# test_waveform.py         clock frequency, duty and period deviation
# ============================================================================

import numpy as np
import pytest

from quartz.search_run import code_trace, run_figures
from quartz.waveform import (F_NOMINAL, MeasurementError, clock_figures, crossings, pin_figures,
                             read_columns)

STEP = 50e-9


def square(frequency, duty, periods, jitter=None, high=1.8, edge=400e-9):
    """A trapezoid clock sampled every 50 ns, with optional delays for each period."""
    time = np.arange(0, periods / frequency, STEP)
    cycles = time * frequency
    if jitter is not None:
        index = np.minimum(cycles.astype(int), len(jitter) - 1)
        cycles = cycles - jitter[index] * frequency
    phase = cycles % 1.0
    ramp = edge * frequency
    shape = np.interp(phase, [0, ramp, duty, duty + ramp, 1], [0, 1, 1, 0, 0])
    return time, high * shape


def test_known_frequency_and_duty():
    time, clock = square(32768 * (1 + 50e-6), 0.4, 60)
    result = clock_figures(time, clock, 0.9)
    assert result["freq_raw_ppm"] == pytest.approx(50, abs=2)
    assert result["duty_pct"] == pytest.approx(40, abs=0.3)


def test_inverted_clock_reads_the_other_duty():
    time, clock = square(32768, 0.4, 60)
    result = clock_figures(time, 1.8 - clock, 0.9)
    assert result["duty_pct"] == pytest.approx(60, abs=0.3)


def test_period_deviation_from_alternating_edges():
    delays = np.where(np.arange(80) % 2 == 0, 0.0, 25e-9)
    time, clock = square(32768, 0.5, 60, jitter=delays)
    result = clock_figures(time, clock, 0.9)
    assert result["period_pp_ns"] == pytest.approx(50, abs=5)


def test_window_start_is_respected():
    time, clock = square(32768, 0.5, 60)
    clock[time < 1e-3] = 0.0
    result = clock_figures(time, clock, 0.9, start=1.1e-3)
    assert result["periods"] < 25


def test_too_few_edges_fail():
    time, clock = square(32768, 0.5, 5)
    with pytest.raises(MeasurementError, match="rising edges"):
        clock_figures(time, clock, 0.9)


def test_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([0.0, 1.0, 0.0])
    assert crossings(time, signal, 0.25)[0] == pytest.approx(0.25)
    assert crossings(time, signal, 0.25, rising=False)[0] == pytest.approx(1.75)


def test_missing_transient_output_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no transient output"):
        read_columns(tmp_path / "clock.data", 2)


def test_garbled_transient_output_fails(tmp_path):
    path = tmp_path / "clock.data"
    path.write_text("0 0\n1e-9 nan\n")
    with pytest.raises(MeasurementError):
        read_columns(path, 2)


# ----------------------------------------------------------------------------
# Search run: descent to the floor, then the clock
# ----------------------------------------------------------------------------
def search_record(codes, settle_at, periods=120, high=1.8):
    time, clock = square(32768, 0.5, periods)
    interval = len(time) // len(codes)
    code = np.array(codes).repeat(interval)
    code = np.concatenate([code, np.full(len(time) - len(code), codes[-1])])
    bits = [np.where((code >> k) & 1, high, 0.0) for k in range(4)]
    settled = np.where(time >= settle_at, high, 0.0)
    return time, clock, bits, settled


def run_of(time, clock, bits, settled):
    reference = np.sin(2 * np.pi * F_NOMINAL * time)
    return run_figures(time, clock, bits, settled, 0.9, reference, F_NOMINAL)


def test_code_trace_weights():
    bits = [np.array([1.8, 0.0]), np.array([1.8, 1.8]), np.array([0.0, 0.0]), np.array([1.8, 0.0])]
    assert list(code_trace(bits, 0.9)) == [11, 2]


def test_completed_search_gives_clock():
    codes = list(range(15, 2, -1))
    time, clock, bits, settled = search_record(codes + [3] * 14, settle_at=2.5e-3, periods=160)
    figures, steps = run_of(time, clock, bits, settled)
    assert steps == codes
    assert figures["settled_code"] == 3
    assert abs(figures["freq_error_ppm"]) < 5


def test_bit_skew_glitches_are_not_steps():
    codes = list(range(15, 2, -1))
    time, clock, bits, settled = search_record(codes + [3] * 14, settle_at=2.5e-3, periods=160)
    code = code_trace(bits, 0.9)
    for edge in np.flatnonzero(np.diff(code)) + 1:
        bits[0][edge:edge + 2] = 1.8 - bits[0][edge - 1]
    figures, steps = run_of(time, clock, bits, settled)
    assert steps == codes


def test_climb_after_descent_passes():
    codes = list(range(15, 3, -1)) + [5]
    time, clock, bits, settled = search_record(codes + [5] * 14, settle_at=2.5e-3, periods=160)
    figures, steps = run_of(time, clock, bits, settled)
    assert steps == codes
    assert figures["settled_code"] == 5


def test_search_that_never_leaves_15_fails():
    time, clock, bits, settled = search_record([15], settle_at=1.0)
    with pytest.raises(MeasurementError, match="no completed search"):
        run_of(time, clock, bits, settled)


def test_search_stuck_above_floor_fails():
    time, clock, bits, settled = search_record([15, 14, 13, 12], settle_at=2.9e-3)
    with pytest.raises(MeasurementError, match="no completed search"):
        run_of(time, clock, bits, settled)


def test_pin_mean_offset_over_whole_periods():
    time = np.linspace(0, 10.4 / F_NOMINAL, 20001)
    xi = 0.2 + 0.3 * np.sin(2 * np.pi * F_NOMINAL * time)
    xo = 0.18 - 0.15 * np.sin(2 * np.pi * F_NOMINAL * time)
    result = pin_figures(time, xi, xo, 0.0)
    assert result["mean_offset_mv"] == pytest.approx(20, abs=0.05)
    assert result["amplitude_mv"] == pytest.approx(300, rel=1e-3)


def test_pin_mean_offset_from_a_record_that_starts_late():
    time = np.linspace(2e-3, 2e-3 + 10.5 / F_NOMINAL, 20001)
    xi = 0.2 + 0.3 * np.sin(2 * np.pi * F_NOMINAL * time)
    xo = 0.18 - 0.15 * np.sin(2 * np.pi * F_NOMINAL * time)
    result = pin_figures(time, xi, xo, 0.0)
    assert result["mean_offset_mv"] == pytest.approx(20, abs=0.05)


def test_pin_figures_need_a_whole_period():
    time = np.linspace(0, 0.5 / F_NOMINAL, 101)
    with pytest.raises(MeasurementError, match="no whole period"):
        pin_figures(time, time * 0, time * 0, 0.0)
