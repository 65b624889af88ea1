# ============================================================================
# test_warp.py             integrator warp from the reference crystal
# ============================================================================

import math
import re
import subprocess
import sys

import numpy as np
import pytest

from quartz import crystal
from quartz.waveform import F_NOMINAL, MeasurementError, clock_figures, remove_warp, warp_ppm
from tests.conftest import ROOT

CASES   = ROOT / "tests" / "cases"
BENCHES = {"run": "run.data", "clock": "clock.data", "ripple": "ripple.data"}
OMEGA   = 2 * math.pi * F_NOMINAL


def sine(frequency, stop, step=50e-9, amplitude=0.4):
    time = np.arange(0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * frequency * time)


def clock_of(time, frequency, high=1.8):
    return np.where((time * frequency) % 1.0 < 0.5, high, 0.0)


# ----------------------------------------------------------------------------
# Exact frequency of the reference
# ----------------------------------------------------------------------------
def test_reference_rings_at_the_nominal_frequency():
    exact = crystal.ring_frequency(crystal.model_values())
    assert exact == pytest.approx(F_NOMINAL, rel=0.1e-6)


def test_reference_load_is_the_specified_one():
    values = crystal.model_values()
    leg = values["cpadi"] + crystal.REFERENCE_LEG
    assert values["c0"] + values["cpins"] + leg / 2 == pytest.approx(1e-12 + 3.7e-12)


def test_lossless_ring_frequency():
    values = {"rs": 0.0, "lm": 10e3, "cm": 2e-15, "c0": 1e-12, "cpins": 0.0,
              "cpadi": 0.0, "cpado": 0.0}
    load = 1e-12 + 3e-12 / 2
    series = 2e-15 * load / (2e-15 + load)
    expected = 1 / (2 * math.pi * math.sqrt(10e3 * series))
    assert crystal.ring_frequency(values, leg=3e-12, shunt=math.inf) == pytest.approx(expected, rel=1e-12)


def test_model_without_its_inductor_fails():
    with pytest.raises(ValueError, match="no value for lm"):
        crystal.model_values(CASES / "crystal_no_lm.spice")


# ----------------------------------------------------------------------------
# Warp and corrected figure
# ----------------------------------------------------------------------------
def test_warp_of_a_slow_reference():
    time, reference = sine(F_NOMINAL * (1 - 9e-6), 2e-3)
    assert warp_ppm(time, reference, 0.5e-3, F_NOMINAL) == pytest.approx(-9, abs=0.05)


def test_warp_is_read_after_the_window_start():
    time, reference = sine(F_NOMINAL * (1 - 40e-6), 2e-3)
    reference[time < 1e-3] = -0.4
    assert warp_ppm(time, reference, 1e-3, F_NOMINAL) == pytest.approx(-40, abs=0.1)


def test_reference_with_too_few_crossings_fails():
    time, reference = sine(F_NOMINAL, 0.2e-3)
    with pytest.raises(MeasurementError, match="rising edges"):
        warp_ppm(time, reference, 0.0, F_NOMINAL)


def test_corrected_figure_is_the_raw_less_the_warp():
    time = np.arange(0, 2e-3, 10e-9)
    clock = clock_of(time, F_NOMINAL * (1 + 11e-6))
    _, reference = sine(F_NOMINAL * (1 - 9e-6), 2e-3, step=10e-9)
    figures = clock_figures(time, clock, 0.9, 0.2e-3)
    remove_warp(figures, warp_ppm(time, reference, 0.2e-3, F_NOMINAL))
    assert figures["freq_raw_ppm"] == pytest.approx(11, abs=0.5)
    assert figures["freq_warp_ppm"] == pytest.approx(-9, abs=0.05)
    assert figures["freq_error_ppm"] == pytest.approx(20, abs=0.5)


def test_clock_command_prints_the_three_figures(tmp_path):
    time = np.arange(0, 2e-3, 10e-9)
    clock = clock_of(time, F_NOMINAL)
    xi = 0.2 + 0.3 * np.sin(OMEGA * time)
    xo = 0.2 - 0.15 * np.sin(OMEGA * time)
    reference = 0.2 * np.sin(OMEGA * (1 - 30e-6) * time)
    np.savetxt(tmp_path / "clock.data", np.column_stack([time, clock, xi, xo, reference, -reference]))
    result = subprocess.run([sys.executable, "-m", "quartz.waveform", "clock.data", "0"], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    raw, warp, error = (float(figures[name]) for name in ["freq_raw_ppm", "freq_warp_ppm",
                                                          "freq_error_ppm"])
    assert warp == pytest.approx(-30, abs=0.2)
    assert error == pytest.approx(raw - warp)


def test_clock_command_without_the_reference_fails(tmp_path):
    time = np.arange(0, 2e-3, 10e-9)
    np.savetxt(tmp_path / "clock.data", np.column_stack([time, clock_of(time, F_NOMINAL),
                                                         0 * time, 0 * time]))
    result = subprocess.run([sys.executable, "-m", "quartz.waveform", "clock.data", "0"], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "freq_error_ppm" not in result.stdout


# ----------------------------------------------------------------------------
# Benches carry the reference and write its pins
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("bench, data", BENCHES.items())
def test_bench_writes_the_reference(bench, data):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert re.search(r"^xref\s+ref_i\s+ref_o\s+0\s+crystal\b", text, re.M)
    legs = re.findall(r"^cref\d\s+(ref_[io])\s+0\s+(\S+)$", text, re.M)
    assert sorted(node for node, _ in legs) == ["ref_i", "ref_o"]
    for _, value in legs:
        assert float(value.rstrip("p")) * 1e-12 == pytest.approx(crystal.REFERENCE_LEG)
    shunts = re.findall(r"^rref\d\s+(ref_[io])\s+0\s+(\S+)$", text, re.M)
    assert sorted(node for node, _ in shunts) == ["ref_i", "ref_o"]
    for _, value in shunts:
        assert float(value.rstrip("g")) * 1e9 == pytest.approx(crystal.REFERENCE_SHUNT)
    written = re.findall(rf"^wrdata\s+{re.escape(data)}\s+(.*)$", text, re.M)
    assert written and all(line.split()[-2:] == ["ref_i", "ref_o"] for line in written)


# ----------------------------------------------------------------------------
# The bench crystal alone shows the trapezoidal warp
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("step", [50e-9, 100e-9])
def test_reference_reads_the_trapezoidal_warp(ngspice, step):
    model = (ROOT / "benches" / "crystal.spice").read_text()
    folder = ngspice(model + f"""
.title reference crystal alone
.options reltol=1e-4 trtol=1
xref  ref_i ref_o 0 crystal ag=0.27
cref1 ref_i 0     {crystal.REFERENCE_LEG:.6e}
cref2 ref_o 0     {crystal.REFERENCE_LEG:.6e}
rref1 ref_i 0     {crystal.REFERENCE_SHUNT:.6e}
rref2 ref_o 0     {crystal.REFERENCE_SHUNT:.6e}
.control
set num_threads=1
tran {step:g} 1.5m 0 {step:g}
set wr_singlescale
wrdata reference.data ref_i ref_o
.endc
.end
""")
    data = np.loadtxt(folder / "reference.data")
    exact = crystal.ring_frequency(crystal.model_values())
    warp = warp_ppm(data[:, 0], data[:, 1] - data[:, 2], 0.2e-3, exact)
    assert warp == pytest.approx(-1e6 * (OMEGA * step)**2 / 12, abs=0.3)
