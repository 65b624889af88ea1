# ============================================================================
# model.py                 model fit and its agreement with the transistors
# ============================================================================

import sys

from quartz import blocks, deck
from quartz.units import InputError

CODES = range(4, 16)


def main(arguments):
    try:
        _, values = deck.parse(["model"] + arguments, {"model": "CORNER"})
    except InputError as error:
        print(f"make: {error}", file=sys.stderr)
        return 2

    corner = values["CORNER"]["name"]
    try:
        setup = blocks.Setup.from_environment(corner, blocks.ROOT / "build" / "make" / "model" / corner)
        parameters, sweep_error = blocks.fit_core(blocks.core_blocks(setup), setup.corner["temp"])
        transistors = blocks.transistor_impedance(setup, CODES)
        model = blocks.model_impedance(setup, parameters, CODES)
        worst, errors = blocks.agreement(model, transistors)
    except blocks.SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"corner {setup.corner['name']}, {setup.vdd} V, {setup.corner['temp']} C, extracted core")
    print(f"{'code':>4} {'transistors':>12} {'model':>9} {'error':>7}")
    print(f"{'':>4} {'kOhm':>12} {'kOhm':>9} {'%':>7}")
    for code in CODES:
        print(f"{code:>4} {-transistors[code].real / 1e3:>12.1f} {-model[code].real / 1e3:>9.1f} "
              f"{errors[code]:>+7.2f}")
    print()
    for name, value in parameters.items():
        print(f"fit_{name} = {value:.6g}")
    print(f"fit_sweep_error_pct = {sweep_error:.6g}")
    print(f"error_pct = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
