# ---------------------------------------------------------------------------
# test_copies.py: the wiring copy through Magic, on changed drawings
# ---------------------------------------------------------------------------
import json
import math
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from khoret import extract, render, spec

ROOT = Path(__file__).resolve().parents[1]

pytestmark = pytest.mark.layout

# KLayout draws the block from a changed table, writing the GDS, its net file
# and the windings copy as the layout script does.
DRAW = """
import importlib.util
import json

loader = importlib.util.spec_from_file_location("lna24_layout", SCRIPT)
module = importlib.util.module_from_spec(loader)
loader.loader.exec_module(module)
table = json.load(open(TABLE))
table["cells"]["lna24_core"]["devices"][int(DEVICE)]["params"]["Nx"] = int(NX)
json.dump(table, open(TABLE, "w"))
module.write_layout(TABLE, OUT)
"""

# KLayout cuts a slot across one drawn RF wire of a wiring copy, on every layer.
CUT = """
import json

import klayout.db as db

layout = db.Layout()
layout.read(GDS)
top = layout.top_cell()
record = json.load(open(RECORD))
wires = [shape for shape in record["rf"] if shape[0] == NET]
net, metal, left, bottom, right, top_edge = max(wires, key=lambda s: max(s[4] - s[2], s[5] - s[3]))
middle_x, middle_y = (left + right) / 2, (bottom + top_edge) / 2
if right - left > top_edge - bottom:
    slot = db.DBox(middle_x - 0.25, bottom - 0.3, middle_x + 0.25, top_edge + 0.3)
else:
    slot = db.DBox(left - 0.3, middle_y - 0.25, right + 0.3, middle_y + 0.25)
cut = db.Region(slot.to_itype(layout.dbu))
for index in layout.layer_indexes():
    remaining = db.Region(top.shapes(index)) - cut
    texts = [shape.text for shape in top.shapes(index).each() if shape.is_text()]
    top.shapes(index).clear()
    top.shapes(index).insert(remaining)
    for text in texts:
        top.shapes(index).insert(text)
layout.write(GDS)
print("CUT " + net + " " + metal)
"""


def klayout(tmp_path, script, **settings):
    driver = tmp_path / "driver.py"
    driver.write_text(script)
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = str(spec.kits_root() / "ihp-sg13g2" / "libs.tech" / "klayout")
    command = [shutil.which("klayout") or pytest.fail("klayout is not on PATH"), "-zz"]
    for name, value in settings.items():
        command += ["-rd", f"{name}={value}"]
    result = subprocess.run(command + ["-r", str(driver)], env=environment, capture_output=True, text=True,
                            cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def magic(folder):
    """Magic's three styles on the copies in folder/build/gds; returns the folder of its netlists."""
    rc = spec.kits_root() / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    for style in extract.STYLES:
        result = subprocess.run([shutil.which("magic") or pytest.fail("magic is not on PATH"), "-dnull", "-noconsole",
                                 "-rcfile", str(rc), str(ROOT / "layout" / "extract.tcl")],
                                cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                env=dict(os.environ, STYLE=style))
        assert "EXTRACTION DONE" in result.stdout, result.stdout[-2000:]
    return folder / "build" / "extracted" / "magic"


def copies(folder):
    gds = folder / "build" / "gds"
    klayout(folder, (ROOT / "layout" / "copies.py").read_text(), gds=gds / "lna24.gds", nets=gds / "lna24_nets.json",
            out=gds / "lna24_wiring.gds")


@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    out = tmp_path_factory.mktemp("rendered")
    render.render_all(ROOT / "spec" / "lna24.toml", root=ROOT, out=out)
    return out


def test_drawn_emitter_count_reaches_the_netlist(rendered, tmp_path):
    table = json.loads((rendered / "cells" / "lna24.json").read_text())
    devices = table["cells"]["lna24_core"]["devices"]
    index = next(i for i, device in enumerate(devices) if device["name"] == "Q1")
    drawn = int(devices[index]["params"]["Nx"]) - 2
    (tmp_path / "build" / "gds").mkdir(parents=True)
    shutil.copy(rendered / "cells" / "lna24.json", tmp_path / "table.json")
    klayout(tmp_path, DRAW, SCRIPT=ROOT / "layout" / "lna24.py", TABLE=tmp_path / "table.json", DEVICE=index,
            NX=drawn, OUT=tmp_path / "build" / "gds" / "lna24.gds")
    copies(tmp_path)
    out = extract.write_extracted(magic(tmp_path), tmp_path / "build" / "gds" / "lna24_wiring.json",
                                  rendered / "cells" / "lna24.spice", tmp_path / "lna24.spice")
    q1 = next(device for device in extract.read_extracted(out).devices if device.name == "xcore_xq1")
    assert q1.parameters["nx"] == str(drawn)


@pytest.mark.parametrize("net", ["g"])
def test_cut_route_is_refused(net, tmp_path):
    gds = tmp_path / "build" / "gds"
    gds.mkdir(parents=True)
    for name in ("lna24_wiring.gds", "lna24_wiring.json", "lna24_windings.gds"):
        shutil.copy(ROOT / "build" / "gds" / name, gds / name)
    printed = klayout(tmp_path, CUT, GDS=gds / "lna24_wiring.gds", RECORD=gds / "lna24_wiring.json", NET=net)
    assert f"CUT {net}" in printed
    with pytest.raises(extract.ExtractionError, match="cut"):
        extract.write_extracted(magic(tmp_path), gds / "lna24_wiring.json", ROOT / "build" / "cells" / "lna24.spice",
                                tmp_path / "lna24.spice")


# ---------------------------------------------------------------------------
# Q1's emitter path against a hand count
# ---------------------------------------------------------------------------
# KLayout counts the cuts of each via level inside the emitter's Metal2 pin
# of the npn13G2 with the most emitters, over its whole height, where the
# emitter's stack stands.
COUNT = """
import json

import klayout.db as db

layout = db.Layout()
layout.read(GDS)
top = layout.top_cell()
emitter = layout.find_layer(33, 0)
found = None
instances = top.begin_instances_rec()
while not instances.at_end():
    cell = instances.inst_cell()
    count = db.Region(cell.begin_shapes_rec(emitter)).merged().count() if emitter is not None else 0
    if count and (found is None or count > found[0]):
        trans = instances.dtrans() * instances.inst_dtrans()
        pin = db.Region(cell.begin_shapes_rec(layout.find_layer(10, 2))).bbox().to_dtype(layout.dbu)
        found = (count, pin.transformed(trans), cell.dbbox().transformed(trans))
    instances.next()
_, pin, extent = found
window = db.DBox(pin.left, extent.bottom, pin.right, extent.top)
cuts = {}
for name, pair in (("Via2", (29, 0)), ("Via3", (49, 0)), ("Via4", (66, 0)), ("TopVia1", (125, 0))):
    region = db.Region(top.begin_shapes_rec(layout.find_layer(*pair)))
    inside = region & db.Region(window.to_itype(layout.dbu))
    cuts[name] = inside.count()
print("COUNT " + json.dumps(cuts))
"""

# typ and hrhc values of the kit's Magic rules: ohm a cut, ohm/sq of TopMetal1
CUT_OHM   = {"typ": {"Via2": 9, "Via3": 9, "Via4": 9, "TopVia1": 2.2},
             "hrhc": {"Via2": 20, "Via3": 20, "Via4": 20, "TopVia1": 4}}
TM1_SHEET = {"typ": 0.018, "hrhc": 0.021}
HAND_TOLERANCE = 0.20


def emitter_by_hand(cuts, record, style):
    """Stack cuts in parallel level by level, then the TopMetal1 run from the emitter to LA.

    The run goes across on the widest-run strap of e and up the LA lead, each
    leg counted in squares of its own drawn width.
    """
    stack = sum(CUT_OHM[style][name] / count if count else math.inf for name, count in cuts.items())
    pins = {stub["model"]: stub["pins"] for stub in record["stubs"]}
    q1 = next(stub["pins"]["e"] for stub in record["stubs"] if stub["model"] == "npn13G2"
              and stub["nx"] == max(s["nx"] for s in record["stubs"] if s["model"] == "npn13G2"))
    la = pins["inductor3"]["LA"]
    shapes = [(right - left, top - bottom) for net, metal, left, bottom, right, top in record["rf"]
              if net == "xcore_e" and metal == "TopMetal1"]
    across = max(shapes, key=lambda shape: shape[0] - shape[1])[1]
    up = max(shapes, key=lambda shape: shape[1] - shape[0])[0]
    squares = abs(q1[1] - la[1]) / across + abs(q1[2] - la[2]) / up
    return stack, squares * TM1_SHEET[style]


def emitter_path(style):
    """Q1's emitter pin to LA in the built netlist of one style."""
    netlist = extract.read_extracted(ROOT / extract.OUT, style)
    q1 = next(device for device in netlist.devices if device.name == "xcore_xq1")
    la = next(device for device in netlist.devices if device.model == "inductor3").nodes[0]
    resistors = [(a, b, ohm) for name, a, b, ohm in netlist.resistors
                 if extract.base_net(a) == "xcore_e" and extract.base_net(b) == "xcore_e"]
    return extract.effective_resistance(resistors, q1.nodes[2], la)


@pytest.fixture(scope="module")
def emitter_count(tmp_path_factory):
    out = klayout(tmp_path_factory.mktemp("count"), COUNT, GDS=ROOT / "build" / "gds" / "lna24.gds")
    cuts = json.loads(next(line for line in out.splitlines() if line.startswith("COUNT "))[len("COUNT "):])
    record = json.loads((ROOT / "build" / "gds" / "lna24_wiring.json").read_text())
    return cuts, record


def near(hand, extracted):
    return abs(extracted / hand - 1) <= HAND_TOLERANCE


@pytest.mark.parametrize("ratio, expected", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_hand_count_tolerance_just_past_limit(ratio, expected):
    assert near(1.0, ratio) is expected


def test_emitter_path_against_hand_count(emitter_count):
    cuts, record = emitter_count
    stack, run = emitter_by_hand(cuts, record, "typ")
    extracted = emitter_path("typ")
    print(f"\nemitter to LA at typ: cuts {cuts}, hand {stack:.3f} ohm of stack + {run:.3f} ohm of TopMetal1 "
          f"= {stack + run:.3f} ohm, extracted {extracted:.3f} ohm")
    assert all(count > 1 for count in cuts.values()), f"a level of the emitter stack has a single cut: {cuts}"
    assert near(stack + run, extracted)


def test_emitter_path_from_tt_to_ss_follows_the_cuts(emitter_count):
    # Via1 to Via4 go from 9 to 20 ohm, TopVia1 from 2.2 to 4 and TopMetal1
    # from 18 to 21 mohm/sq, so a swapped style (lrlc at ss) can't pass.
    cuts, record = emitter_count
    corners = {corner["name"]: corner for corner in
               tomllib.loads((ROOT / "signoff" / "lna24.limits.toml").read_text())["corner"]}
    styles = {name: extract.style_of(ROOT / extract.OUT, corners[name]["params"]["via_cut"]) for name in ("tt", "ss")}
    expected = sum(emitter_by_hand(cuts, record, "hrhc")) / sum(emitter_by_hand(cuts, record, "typ"))
    found = emitter_path(styles["ss"]) / emitter_path(styles["tt"])
    print(f"\nemitter path at ss over tt: {found:.3f}, by the cuts {expected:.3f}")
    assert abs(found / expected - 1) <= 0.10, f"the path at ss over tt is {found:.3f}, the cuts give {expected:.3f}"
