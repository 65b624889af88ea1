# ============================================================================
# test_crystal.py          crystal values, command line and start condition
# ============================================================================

import math
import subprocess
import sys

import numpy as np
import pytest

from quartz import crystal
from quartz.waveform import crossings
from tests.conftest import ROOT


def test_motional_values_of_the_specified_crystal():
    arm = crystal.motional(50e3, 50000, 1e-12, 3.7e-12)
    assert arm["fs"] == pytest.approx(32761.2, abs=0.1)
    assert arm["cm"] == pytest.approx(1.943e-15, rel=1e-3)
    assert arm["lm"] == pytest.approx(12.15e3, rel=1e-3)
    assert arm["pulling"] == pytest.approx(207e-6, rel=1e-2)
    assert arm["fs"] * (1 + arm["pulling"]) == pytest.approx(32768, rel=1e-9)


def test_gm_critical_formula():
    value = crystal.gm_critical(50e3, 1.2e-12, 5.55e-12, 11.1e-12)
    w = 2 * math.pi * 32768
    c1, c2, c0 = 5.55e-12, 11.1e-12, 1.2e-12
    assert value == pytest.approx(50e3 * w**2 * (c1 * c2 + c0 * (c1 + c2))**2 / (c1 * c2))
    assert value == pytest.approx(0.229e-6, rel=0.01)


def test_start_current_for_300_mv():
    assert crystal.start_current(0.3, 1.2e-12, 3.7e-12, 5.55e-12, 11.1e-12) == pytest.approx(
        0.45e-6, rel=0.02)


# ----------------------------------------------------------------------------
# Command line: bad input writes nothing
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("arguments, message", [
    (["RS=50k", "Q=50000", "C0=1p"], "missing value CL"),
    (["RS=50k", "Q=lots", "C0=1p", "CL=3.7p"], "not a number"),
    (["RS=-50k", "Q=50000", "C0=1p", "CL=3.7p"], "must be positive"),
    (["RS=50k", "Q=50000", "C0=1p", "CL=3.7p", "XX=1"], "unknown value XX"),
])
def test_bad_crystal_input(tmp_path, monkeypatch, arguments, message):
    target = tmp_path / "crystal.spice"
    monkeypatch.setattr(crystal, "DEFAULT_MODEL", target)
    assert crystal.main(arguments) == 2
    assert not target.exists()


def test_bad_crystal_input_message():
    result = subprocess.run([sys.executable, "-m", "quartz.crystal", "RS=50k", "Q=x", "C0=1p",
                             "CL=3.7p"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert "Q" in result.stderr


# ----------------------------------------------------------------------------
# Start at the peak motional current
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("amplitude", [0.1, 0.3])
def test_bare_crystal_starts_symmetric(ngspice, amplitude):
    model = crystal.model_text(50e3, 50000, 1e-12, 3.7e-12)
    c1 = crystal.C1_DESIGN - crystal.C_PAD
    c2 = crystal.C2_DESIGN - crystal.C_PAD
    folder = ngspice(model + f"""
.title bare crystal
xx xi xo 0 crystal ag={amplitude}
c1 xi 0 {c1:.6e}
c2 xo 0 {c2:.6e}
rdi xi 0 1e12
rdo xo 0 1e12
.control
set num_threads=1
option reltol=1e-6
tran 20n 200u 0 20n
wrdata bare.data v(xi) v(xo)
.endc
.end
""")
    data = np.loadtxt(folder / "bare.data")
    time, xi, xo = data[:, 0], data[:, 1], data[:, 3]
    assert xi.max() == pytest.approx(amplitude, rel=0.02)
    assert -xi.min() == pytest.approx(amplitude, rel=0.02)

    # mean over whole periods, and XO in antiphase at about C1/C2 of the swing
    rising = crossings(time, xi, 0.0, rising=True)
    falling = crossings(time, xi, 0.0, rising=False)
    whole = (time >= rising[0]) & (time <= rising[-1])
    assert abs(xi[whole].mean()) < 0.02 * amplitude
    ratio = crystal.C1_DESIGN / crystal.C2_DESIGN
    assert xo.max() == pytest.approx(ratio * amplitude, rel=0.1)
    assert np.corrcoef(xi, xo)[0, 1] < -0.99

    # zero crossings half a period apart from the first cycle
    half = np.diff(np.sort(np.concatenate([rising, falling])))
    assert np.ptp(half) < 0.01 * half.mean()
