# ============================================================================
# test_startup.py          start-up record readers
# ============================================================================

import numpy as np
import pytest

from quartz import blocks, startup

SUPPLY   = 1.8
INTERVAL = 0.25


def steps(time, at):
    return np.where(time >= at, SUPPLY, 0.0)


def test_interval_count_reads_whole_intervals():
    time = np.arange(0, 5, 1e-3)
    enable, settled = steps(time, 0.0105), steps(time, 0.0105 + 16 * INTERVAL)
    assert startup.interval_count(time, enable, settled, SUPPLY, INTERVAL) == 16


def test_interval_count_is_not_halved_or_doubled():
    time = np.arange(0, 5, 1e-3)
    enable, settled = steps(time, 0.5), steps(time, 0.5 + 3 * INTERVAL)
    assert startup.interval_count(time, enable, settled, SUPPLY, INTERVAL) == 3


def test_settled_between_interval_ends_fails():
    time = np.arange(0, 5, 1e-3)
    enable, settled = steps(time, 0.01), steps(time, 0.01 + 4.5 * INTERVAL)
    with pytest.raises(blocks.SimulationError):
        startup.interval_count(time, enable, settled, SUPPLY, INTERVAL)


def test_settled_without_an_enable_fails():
    time = np.arange(0, 5, 1e-3)
    with pytest.raises(blocks.SimulationError):
        startup.interval_count(time, np.zeros_like(time), steps(time, 1.0), SUPPLY, INTERVAL)
