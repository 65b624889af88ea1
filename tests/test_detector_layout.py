# ============================================================================
# test_detector_layout.py  detector couplings and tracks over its plates
# ============================================================================

from pathlib import Path

import pytest

from quartz.couplings import BUDGETS, NETLIST, couplings

ROOT = Path(__file__).resolve().parent.parent
GDS  = ROOT / "build" / "layout" / "xo_detector.gds"

# SKY130 GDS layers, from locali up to metal4, and the MIM top plate
CONDUCTORS = {
    "li":     (67, 20),
    "mcon":   (67, 44),
    "metal1": (68, 20),
    "via":    (68, 44),
    "metal2": (69, 20),
    "via2":   (69, 44),
    "metal3": (70, 20),
    "via3":   (70, 44),
    "metal4": (71, 20),
}
LABELS = [(67, 5), (68, 5), (69, 5), (70, 5), (71, 5)]
CAPM   = (89, 44)


def load(gds):
    try:
        from klayout import db
    except ImportError:
        pytest.fail("the klayout Python module is not installed")
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().flatten(True)
    return layout


def over_plates(layout):
    """Metal of XI and TA over a MIM plate of the cell, in um2 per net."""
    from klayout import db

    top    = layout.top_cell()
    trace  = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: trace.make_layer(layout.layer(*number), name) for name, number in CONDUCTORS.items()}
    order  = list(layers.values())
    for layer in order:
        trace.connect(layer)
    for lower, upper in zip(order, order[1:]):
        trace.connect(lower, upper)
    for index, number in enumerate(LABELS):
        text = trace.make_text_layer(layout.layer(*number), f"label{index}")
        trace.connect(layers[("li", "metal1", "metal2", "metal3", "metal4")[index]], text)
    trace.extract_netlist()

    # Top plates, and the metal3 bottom plates under them
    capm   = db.Region(top.begin_shapes_rec(layout.layer(*CAPM)))
    metal3 = db.Region(top.begin_shapes_rec(layout.layer(*CONDUCTORS["metal3"])))
    plates = capm + metal3.interacting(capm)
    assert not capm.is_empty(), "no MIM plate in the drawn cell"

    circuit = trace.netlist().circuit_by_name(top.name)
    found = {}
    for name in ("XI", "TA"):
        net = circuit.net_by_name(name)
        if net is None:
            pytest.fail(f"no {name} label in the drawn cell")
        metal = db.Region()
        for layer in layers.values():
            metal += trace.shapes_of_net(net, layer, True)
        found[name] = (metal & plates).area() * layout.dbu ** 2
    return found


@pytest.fixture(scope="module")
def drawn():
    if not GDS.is_file():
        pytest.fail(f"no drawn detector at {GDS}; run make layout-gds")
    return GDS


def test_extracted_couplings_within_budget():
    if not NETLIST.is_file():
        pytest.fail(f"no extracted netlist at {NETLIST}; run make extracted")
    figures = couplings(NETLIST)
    over = {name: round(value, 3) for name, value in figures.items() if value > BUDGETS[name][1]}
    assert not over, f"over budget (fF): {over}"


def test_xi_and_ta_stay_off_the_plates(drawn):
    assert over_plates(load(drawn)) == {"XI": 0, "TA": 0}


def test_xi_track_over_a_plate_is_found(drawn):
    """The check sees a planted XI track that runs up into CA."""
    from klayout import db

    layout = load(drawn)
    layer  = layout.layer(*CONDUCTORS["metal1"])
    layout.top_cell().shapes(layer).insert(db.DBox(0.4, 40.7, 5.0, 60.0))
    assert over_plates(layout)["XI"] > 0
