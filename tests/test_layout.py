# ---------------------------------------------------------------------------
# test_layout.py: RF wiring rules of the lna24 layout script
# ---------------------------------------------------------------------------
import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from khoret import render, spec

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "lna24.py"

pytestmark = pytest.mark.layout

# KLayout runs this with the layout script loaded as a module and prints one
# RESULT line of JSON.
DRIVER = """
import importlib.util
import json

import klayout.db as db

loader = importlib.util.spec_from_file_location("lna24_layout", SCRIPT)
module = importlib.util.module_from_spec(loader)
loader.loader.exec_module(module)

if MODE == "cases":
    results = []
    for case in json.load(open(CASES)):
        shapes = [(net, metal, db.DBox(*edges) if isinstance(edges, list) else edges)
                  for net, metal, edges in case["shapes"]]
        results.append(module.rf_misses(shapes, case.get("output"), case.get("quiet", [])))
    print("RESULT " + json.dumps(results))
else:
    table = module.read_table(TABLE)
    layout, labels, _ = module.build(table)
    instances = {instance["name"] for instance in table["cells"]["lna24"]["instances"]}
    nets = {net for device in module.flatten(table) for net in device[3].values()}
    print("RESULT " + json.dumps({"nets": sorted(nets), "labelled": sorted({net for net, _ in labels})}))
"""


def klayout():
    found = shutil.which("klayout")
    if found is None:
        pytest.fail("klayout is not on PATH")
    return found


def run_driver(tmp_path, **settings):
    """Exit code and the RESULT of the driver, or None when it printed none."""
    driver = tmp_path / "driver.py"
    driver.write_text(DRIVER)
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = str(spec.kits_root() / "ihp-sg13g2" / "libs.tech" / "klayout")
    command = [klayout(), "-zz", "-rd", f"SCRIPT={SCRIPT}"]
    for name, value in settings.items():
        command += ["-rd", f"{name}={value}"]
    result = subprocess.run(command + ["-r", str(driver)], env=environment, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith("RESULT ")]
    found = json.loads(lines[-1][len("RESULT "):]) if lines else None
    return result.returncode, found, result.stdout + result.stderr


def misses(tmp_path, cases):
    path = tmp_path / "cases.json"
    path.write_text(json.dumps(cases))
    code, found, output = run_driver(tmp_path, MODE="cases", CASES=path)
    assert code == 0 and found is not None, output
    return found


def pair(first, second, output=None, quiet=()):
    return {"shapes": [first, second], "output": output, "quiet": list(quiet)}


# ---------------------------------------------------------------------------
# Spacing rules, a case on each side of every limit
# ---------------------------------------------------------------------------
SPACING = [
    # two RF nets on one metal, 2 um apart at least
    (pair(["b", "Metal5", [0, 0, 0.5, 10]], ["g", "Metal5", [2.49, 0, 2.99, 10]]), 1),
    (pair(["b", "Metal5", [0, 0, 0.5, 10]], ["g", "Metal5", [2.5, 0, 3.0, 10]]), 0),
    (pair(["g", "Metal5", [2.49, 0, 2.99, 10]], ["b", "Metal5", [0, 0, 0.5, 10]]), 1),
    (pair(["b", "Metal5", [0, 0, 0.5, 0.5]], ["g", "Metal5", [1.9, 1.9, 2.4, 2.4]]), 1),
    (pair(["b", "Metal5", [0, 0, 0.5, 0.5]], ["g", "Metal5", [2.0, 2.0, 2.5, 2.5]]), 0),
    # a crossing on two metals, and one net touching itself
    (pair(["b", "Metal5", [0, 0, 0.5, 10]], ["s", "TopMetal1", [-5, 4, 5, 6]]), 0),
    (pair(["b", "Metal5", [0, 0, 0.5, 10]], ["b", "Metal5", [0.5, 0, 1.0, 10]]), 0),
    # rf_out 5 um from g on any metal
    (pair(["rf_out", "Metal5", [0, 0, 0.5, 10]], ["g", "TopMetal1", [5.49, 0, 7.13, 10]], "rf_out", ["g"]), 1),
    (pair(["rf_out", "Metal5", [0, 0, 0.5, 10]], ["g", "TopMetal1", [5.5, 0, 7.14, 10]], "rf_out", ["g"]), 0),
    (pair(["g", "TopMetal1", [5.49, 0, 7.13, 10]], ["rf_out", "Metal5", [0, 0, 0.5, 10]], "rf_out", ["g"]), 1),
    (pair(["rf_out", "Metal5", [0, 0, 0.5, 10]], ["sp", "TopMetal1", [3.5, 0, 5.14, 10]], "rf_out", ["g"]), 0),
    # side by side for 40 um at most, within 5 um
    (pair(["e", "TopMetal1", [0, 0, 40, 2]], ["s", "TopMetal1", [0, 4, 40, 6]]), 0),
    (pair(["e", "TopMetal1", [0, 0, 40.01, 2]], ["s", "TopMetal1", [0, 4, 40.01, 6]]), 1),
    (pair(["s", "TopMetal1", [0, 4, 40.01, 6]], ["e", "TopMetal1", [0, 0, 40.01, 2]]), 1),
    (pair(["e", "TopMetal1", [0, 0, 2, 100]], ["s", "TopMetal1", [6.99, 0, 8.99, 100]]), 1),
    (pair(["e", "TopMetal1", [0, 0, 2, 100]], ["s", "TopMetal1", [7.0, 0, 9.0, 100]]), 0),
]


def test_spacing_just_past_each_limit(tmp_path):
    found = misses(tmp_path, [case for case, _ in SPACING])
    counts = [len(lines) for lines in found]
    assert counts == [count for _, count in SPACING], "\n".join(map(str, found))


def test_garbled_shape_fails(tmp_path):
    path = tmp_path / "cases.json"
    path.write_text(json.dumps([pair(["b", "Metal5", [0, 0, 0.5, 10]], ["g", "Metal5", "no box"])]))
    code, found, _ = run_driver(tmp_path, MODE="cases", CASES=path)
    assert code != 0 and found is None


# ---------------------------------------------------------------------------
# The real design point
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def table(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout")
    render.render_all(ROOT / "spec" / "lna24.toml", root=ROOT, out=out)
    return out / "cells" / "lna24.json"


def test_real_design_meets_the_rules_and_labels_every_net(table, tmp_path):
    code, found, output = run_driver(tmp_path, MODE="design", TABLE=table)
    assert code == 0 and found is not None, output
    unlabelled = set(found["nets"]) - set(found["labelled"])
    assert not unlabelled, f"nets without a label in the wiring copy: {sorted(unlabelled)}"


def test_missing_table_fails(tmp_path):
    code, found, _ = run_driver(tmp_path, MODE="design", TABLE=tmp_path / "lna24.json")
    assert code != 0 and found is None


# ---------------------------------------------------------------------------
# khoret layout
# ---------------------------------------------------------------------------
def test_each_layout_run_has_a_temporary_folder_of_its_own(tmp_path, monkeypatch):
    from khoret import cli

    table = tmp_path / "cells" / "lna24.json"
    table.parent.mkdir(parents=True)
    table.write_text("{}")
    seen = []

    def run(command, env):
        folder = Path(env["TMPDIR"])
        seen.append((folder, folder.is_dir()))
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(cli.subprocess, "run", run)
    for _ in range(2):
        assert cli.main(["layout", "lna24", "--out", str(tmp_path)]) == 0
    (first, first_there), (second, second_there) = seen
    assert first_there and second_there and first != second
    assert not first.exists() and not second.exists()
