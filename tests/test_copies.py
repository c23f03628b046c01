# ---------------------------------------------------------------------------
# test_copies.py: the wiring copy through Magic, on changed drawings
# ---------------------------------------------------------------------------
import json
import os
import shutil
import subprocess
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
