# ============================================================================
# couplings.py             extracted detector couplings against their budgets
# ============================================================================

import sys
from pathlib import Path

NETLIST = Path(__file__).resolve().parent.parent / "build" / "extracted" / "xo_detector.spice"

# The design review's budgets, section "Review of the three cells still to
# be drawn" (P1 and P2), in fF, with TA's at the 3 fF that the drawing keeps
# instead of 5 fF, since 5 fF on TA alone moves the mean error by 1.09 mV at
# ss. TA's total counts every extracted capacitor on TA, whatever its other
# net, since each other net is a supply, a bias or a signal that moves far
# less than TA.
BUDGETS = {
    "XI to PB": (("xi", "pb"), 0.5),
    "TA to PB": (("ta", "pb"), 0.5),
    "XI to XM": (("xi", "xm"), 0.5),
    "TA total": (("ta", None), 3.0),
}


def capacitors(path):
    """Extracted capacitors as (net, net, fF), net names in lower case."""
    found = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][:1] in ("C", "c"):
            found.append((fields[1].lower(), fields[2].lower(), float(fields[3]) * 1e15))
    return found


def couplings(path=NETLIST):
    """Each budgeted figure in fF, from the extracted netlist."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"no extracted netlist at {path}")
    found = capacitors(path)
    figures = {}
    for name, ((net, other), _) in BUDGETS.items():
        figures[name] = sum(value for a, b, value in found
                            if (a == net and (other is None or b == other))
                            or (b == net and (other is None or a == other)))
    return figures


def main(arguments):
    path = Path(arguments[0]) if arguments else NETLIST
    try:
        figures = couplings(path)
    except FileNotFoundError as error:
        print(f"couplings: {error}", file=sys.stderr)
        return 1

    over = 0
    print(f"{'Coupling':<10} {'Extracted':>10} {'Budget':>8}")
    for name, value in figures.items():
        budget = BUDGETS[name][1]
        status = "met" if value <= budget else "over"
        over += value > budget
        print(f"{name:<10} {value:>7.3f} fF {budget:>5.1f} fF  {status}")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
