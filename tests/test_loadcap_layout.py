# ============================================================================
# test_loadcap_layout.py   pin tracks over the other pin's load plates
# ============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
SCRIPT  = ROOT / "layout" / "xo_loadcap.tcl"
FAULT   = ROOT / "tests" / "faults" / "loadcap_xi_over_c2.patch"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

# SKY130 GDS layers
METAL5       = (72, 20)
METAL5_LABEL = (72, 5)
VIA4         = (71, 44)
METAL4       = (71, 20)
VIA3         = (70, 44)
CAPM         = (89, 44)


def tool(name):
    program = shutil.which(name)
    if program is None:
        pytest.fail(f"{name} is not installed")
    return program


def draw(folder, patch=None):
    if not MAGICRC.is_file():
        pytest.fail(f"no Magic startup file at {MAGICRC}")
    script = folder / "layout" / SCRIPT.name
    script.parent.mkdir(parents=True)
    shutil.copy(SCRIPT, script)

    if patch is not None:
        applied = subprocess.run([tool("git"), "apply", str(patch)], cwd=folder,
                                 capture_output=True, text=True, timeout=60)
        if applied.returncode != 0:
            pytest.fail(f"{patch.name} does not apply:\n{applied.stderr}")

    drawn = subprocess.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                           cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                           timeout=300)
    gds = folder / "xo_loadcap.gds"
    if drawn.returncode != 0 or not gds.is_file():
        pytest.fail(f"Magic did not draw xo_loadcap:\n{drawn.stdout[-2000:]}\n{drawn.stderr[-2000:]}")
    return gds


def crossings(gds):
    """Metal5 of each pin over the other pin's top plates, in um2."""
    try:
        from klayout import db
    except ImportError:
        pytest.fail("the klayout Python module is not installed")

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    top.flatten(True)

    # top plates to metal5 only, so that bottom plates and dummies stay apart
    trace  = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metal5 = trace.make_layer(layout.layer(*METAL5), "metal5")
    label  = trace.make_text_layer(layout.layer(*METAL5_LABEL), "label")
    via4   = trace.make_layer(layout.layer(*VIA4), "via4")
    metal4 = trace.make_layer(layout.layer(*METAL4), "metal4")
    capm   = trace.make_layer(layout.layer(*CAPM), "capm")
    via3   = trace.make_layer(layout.layer(*VIA3), "via3") & capm
    trace.register(via3, "top_via3")
    for layer in (metal5, via4, metal4, via3, capm):
        trace.connect(layer)
    for lower, upper in ((capm, via3), (via3, metal4), (metal4, via4), (via4, metal5)):
        trace.connect(lower, upper)
    trace.connect(metal5, label)
    trace.extract_netlist()

    circuit = trace.netlist().circuit_by_name(top.name)
    nets = {name: circuit.net_by_name(name) for name in ("XI", "XO")}
    if None in nets.values():
        pytest.fail(f"no XI or XO label on metal5 in {gds.name}")
    plates = {name: trace.shapes_of_net(net, capm, True) for name, net in nets.items()}
    tracks = {name: trace.shapes_of_net(net, metal5, True) for name, net in nets.items()}
    assert (plates["XI"].count(), plates["XO"].count()) == (3, 6)

    scale = layout.dbu ** 2
    return {"XI over C2": (tracks["XI"] & plates["XO"]).area() * scale,
            "XO over C1": (tracks["XO"] & plates["XI"]).area() * scale}


def test_drawn_array_keeps_each_pin_over_its_own_plates(tmp_path):
    assert crossings(draw(tmp_path)) == {"XI over C2": 0, "XO over C1": 0}


def test_planted_xi_track_over_c2_is_found(tmp_path):
    found = crossings(draw(tmp_path, FAULT))
    assert found["XI over C2"] > 0
    assert found["XO over C1"] == 0
