# ============================================================================
# test_impedance.py        negative resistance, load and supply shift
# ============================================================================

import math

import numpy as np
import pytest

from quartz import crystal
from quartz.impedance import (C0_TOTAL, CM_CRYSTAL, MeasurementError, end_figures, figures,
                              load_capacitance, negative_resistance, read_table, supply_shift,
                              worst_code, worst_shift, zero_crossing)

F = 32768.0
W = 2 * math.pi * F


# ----------------------------------------------------------------------------
# Series RLC with a known zero crossing
# ----------------------------------------------------------------------------
def test_series_rlc_zero_crossing(ngspice):
    arm = crystal.motional(50e3, 50000, 1e-12, 3.7e-12)
    folder = ngspice(f"""series rlc
rs a m 50k
lm m n {arm['lm']:.9e}
cm n 0 {arm['cm']:.9e}
iac 0 a dc 0 ac 1
.control
set num_threads=1
ac lin 2001 32740 32780
wrdata rlc.data real(v(a)) imag(v(a))
.endc
.end
""")
    data = np.loadtxt(folder / "rlc.data")
    frequency, real, imaginary = data[:, 0], data[:, 1], data[:, 3]
    found = zero_crossing(frequency, imaginary)
    expected = 1 / (2 * math.pi * math.sqrt(arm["lm"] * arm["cm"]))
    assert abs(found / expected - 1) < 1e-6
    assert abs(found / arm["fs"] - 1) < 1e-6

    # a lossy series arm prints a negative resistance
    at = np.argmin(abs(frequency - found))
    assert negative_resistance(complex(real[at], imaginary[at])) == pytest.approx(-50e3, rel=1e-3)


def test_zero_crossing_needs_one_sign_change():
    with pytest.raises(MeasurementError):
        zero_crossing([1, 2, 3], [1, 2, 3])


# ----------------------------------------------------------------------------
# Sign of the negative resistance
# ----------------------------------------------------------------------------
def test_negative_resistor_reads_positive():
    z = complex(-120e3, -1 / (W * 3e-12))
    assert negative_resistance(z) == pytest.approx(120e3)


def test_resistor_reads_negative():
    assert negative_resistance(complex(50e3, -1e6)) == pytest.approx(-50e3)


def test_load_capacitance_of_known_capacitor():
    z = complex(0, -1 / (W * (3.7e-12 + C0_TOTAL)))
    assert load_capacitance(z) == pytest.approx(3.7e-12, rel=1e-9)


def test_inductive_pin_impedance_fails():
    with pytest.raises(MeasurementError):
        load_capacitance(complex(-1e5, 1e6))


# ----------------------------------------------------------------------------
# Worst of two codes, in both orders
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values", [{4: 210e3, 5: 150e3}, {5: 150e3, 4: 210e3}])
def test_lowest_rneg_code_in_both_orders(values):
    assert worst_code(values, lowest=True) == (5, 150e3)


@pytest.mark.parametrize("shifts", [{4: 1.2, 9: -2.5}, {9: -2.5, 4: 1.2}])
def test_worst_shift_in_both_orders_keeps_sign(shifts):
    assert worst_shift(shifts) == -2.5


# ----------------------------------------------------------------------------
# Supply shift from two known capacitances
# ----------------------------------------------------------------------------
def test_supply_shift_formula():
    low, high = 3.0e-12, 3.1e-12
    expected = 1e6 * CM_CRYSTAL / 2 * (1 / (C0_TOTAL + low) - 1 / (C0_TOTAL + high))
    assert expected == pytest.approx(5.38, abs=0.01)
    assert supply_shift(low, high) == pytest.approx(expected, rel=1e-12)
    assert supply_shift(high, low) == pytest.approx(-expected, rel=1e-12)


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------
def write_table(path, rows):
    lines = ["code supply re im"]
    lines += [f"{code} {supply} {z.real} {z.imag}" for (code, supply), z in rows.items()]
    path.write_text("\n".join(lines) + "\n")


def synthetic_rows():
    rows = {}
    for supply in (1.62, 1.8, 1.98):
        for code in range(1, 16):
            cl = 3.9e-12 - 0.05e-12 * code - (0.001e-12 * code if supply == 1.98 else 0)
            reactance = -1 / (W * (cl + C0_TOTAL))
            rows[(code, supply)] = complex(-40e3 * code, reactance)
    return rows


def test_figures_from_table(tmp_path):
    table = tmp_path / "zin.data"
    write_table(table, synthetic_rows())
    result = figures(read_table(table), 1.8)
    assert result["rneg_max_kohm"] == pytest.approx(600)
    assert result["rneg_floor_kohm"] == pytest.approx(120)
    assert result["shift_code"] == 15
    assert result["shift_ppm"] < 0


def test_missing_ac_output_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no .ac output"):
        read_table(tmp_path / "zin.data")


def test_empty_ac_output_fails(tmp_path):
    table = tmp_path / "zin.data"
    table.write_text("code supply re im\n")
    with pytest.raises(MeasurementError, match="no .ac output"):
        read_table(table)


def test_garbled_ac_output_fails(tmp_path):
    table = tmp_path / "zin.data"
    table.write_text("code supply re im\n15 1.8 -6e5 nonsense\n")
    with pytest.raises(MeasurementError, match="cannot read"):
        read_table(table)


def test_missing_code_fails(tmp_path):
    rows = synthetic_rows()
    del rows[(9, 1.98)]
    table = tmp_path / "zin.data"
    write_table(table, rows)
    with pytest.raises(MeasurementError, match="code 9"):
        figures(read_table(table), 1.8)


def test_end_figures_from_short_sweep(tmp_path):
    rows = {key: z for key, z in synthetic_rows().items() if key in ((3, 1.8), (15, 1.8))}
    table = tmp_path / "zin.data"
    write_table(table, rows)
    result = end_figures(read_table(table), 1.8)
    assert result["rneg_max_kohm"] == pytest.approx(600)
    assert result["rneg_floor_kohm"] == pytest.approx(120)


def test_short_sweep_without_code_15_fails(tmp_path):
    table = tmp_path / "zin.data"
    write_table(table, {(3, 1.8): synthetic_rows()[(3, 1.8)]})
    with pytest.raises(MeasurementError, match="code 15"):
        end_figures(read_table(table), 1.8)
