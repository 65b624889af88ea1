# ============================================================================
# impedance.py             negative resistance and load from pin impedance
# ============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

from quartz.crystal import C_PINS, F_NOMINAL

C0_CRYSTAL  = 1.0e-12          # F, crystal shunt capacitance
C0_TOTAL    = C0_CRYSTAL + C_PINS
CM_CRYSTAL  = 1.943e-15        # F, motional capacitance of the specified crystal
FLOOR_CODE  = 3
SHIFT_CODES = range(4, 16)


class MeasurementError(RuntimeError):
    pass


def negative_resistance(z):
    """Rneg = -Re(Z), so a lossy load gives a negative value."""
    return -z.real


def load_capacitance(z, frequency=F_NOMINAL, c0=C0_TOTAL):
    """CL = -1/(w Im(Z)) - C0."""
    if z.imag >= 0:
        raise MeasurementError(f"pin impedance {z:.4g} is not capacitive")
    return -1 / (2 * math.pi * frequency * z.imag) - c0


def zero_crossing(frequency, reactance):
    """Frequency where the reactance changes sign, by linear interpolation."""
    frequency = np.asarray(frequency, dtype=float)
    reactance = np.asarray(reactance, dtype=float)
    change = np.nonzero(np.sign(reactance[:-1]) != np.sign(reactance[1:]))[0]
    if len(change) != 1:
        raise MeasurementError(f"reactance changes sign {len(change)} times, expected once")
    i = change[0]
    f0, f1 = frequency[i], frequency[i + 1]
    x0, x1 = reactance[i], reactance[i + 1]
    return f0 - x0 * (f1 - f0) / (x1 - x0)


def supply_shift(cl_low_supply, cl_high_supply, cm=CM_CRYSTAL, c0=C0_TOTAL):
    """Frequency shift in ppm, (Cm/2) (1/(C0 + CL,1.62 V) - 1/(C0 + CL,1.98 V))."""
    return 1e6 * cm / 2 * (1 / (c0 + cl_low_supply) - 1 / (c0 + cl_high_supply))


def worst_shift(shifts):
    """The shift of largest magnitude, keeping its sign."""
    if not shifts:
        raise MeasurementError("no codes to compare")
    return max(shifts.values(), key=abs)


def worst_code(values, lowest=True):
    """The code whose value is lowest (or highest), and that value."""
    if not values:
        raise MeasurementError("no codes to compare")
    pick = min if lowest else max
    code = pick(values, key=lambda c: values[c])
    return code, values[code]


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------
def read_table(path):
    """Rows of code, supply, Re(Z), Im(Z) written by the zin bench."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no .ac output")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].lower() == "code":
            continue
        try:
            code, supply, real, imaginary = (float(f) for f in fields[:4])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if len(fields) != 4 or not all(np.isfinite([code, supply, real, imaginary])):
            raise MeasurementError(f"{path}:{number}: cannot read '{line.strip()}'")
        rows[(int(code), round(supply, 3))] = complex(real, imaginary)
    if not rows:
        raise MeasurementError(f"{path}: no .ac output")
    return rows


def impedance_at(rows, code, supply):
    """Pin impedance of one code at one supply from the zin table."""
    try:
        return rows[(code, round(supply, 3))]
    except KeyError:
        raise MeasurementError(f"no .ac result for code {code} at {supply} V") from None


def end_figures(rows, supply):
    """Negative resistance and load at code 15 and at the floor code."""
    top, floor = impedance_at(rows, 15, supply), impedance_at(rows, FLOOR_CODE, supply)
    return {
        "rneg_max_kohm":   negative_resistance(top) / 1e3,
        "rneg_floor_kohm": negative_resistance(floor) / 1e3,
        "cl_max_code_pf":  load_capacitance(top) * 1e12,
        "cl_floor_pf":     load_capacitance(floor) * 1e12,
    }


def figures(rows, supply):
    for code in range(1, 16):
        impedance_at(rows, code, supply)
    shifts = {code: supply_shift(load_capacitance(impedance_at(rows, code, 1.62)),
                                 load_capacitance(impedance_at(rows, code, 1.98)))
              for code in SHIFT_CODES}
    return end_figures(rows, supply) | {
        "shift_ppm":  worst_shift(shifts),
        "shift_code": max(shifts, key=lambda c: abs(shifts[c])),
    }


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = arguments[0] if arguments else folder / "zin.data"
    supply = float(arguments[1]) if len(arguments) > 1 else float(os.environ.get("SIGNOFF_VDD", "1.8"))

    # The bench's short sweep (full_sweep = 0) gives codes 3 and 15 at the
    # corner's supply alone, for the mismatch rows.
    short = os.environ.get("SIGNOFF_FULL_SWEEP", "1").strip() in ("0", "0.0")
    try:
        result = (end_figures if short else figures)(read_table(table), supply)
    except MeasurementError as error:
        print(f"zin: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
