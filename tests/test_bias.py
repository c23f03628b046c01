# ---------------------------------------------------------------------------
# test_bias.py: reference, start-up and enable of lna24
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from khoret import engine, render

ROOT  = Path(__file__).resolve().parents[1]
PROBE = ROOT / "tests" / "cases" / "benches" / "start_up.sp"

# st well under the threshold of MS3 above ngate
START_UP_OFF_V = 0.1

pytestmark = pytest.mark.spice


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    render.render_all(ROOT / "spec" / "lna24.toml", root=ROOT, out=out)
    corners = engine.corners(ROOT / "signoff" / "lna24.limits.toml")
    return out, corners


def corner_at(corners, name, temp=None):
    corner = dict(corners[name])
    if temp is not None:
        corner.update(name=f"{name}_{temp}", temp=temp)
    return corner


def probe(out, corner, cells, folder):
    includes = [out / "models" / "transformer.spice", cells]
    return engine.run_bench(PROBE, corner, includes, folder, names=["v_st", "v_ngate", "v_enb"])


# ---------------------------------------------------------------------------
# Start-up branch
# ---------------------------------------------------------------------------
# The cold crossings are not corners of the specification, but the start-up
# branch stayed on there with the earlier MS2 of 1 um.
@pytest.mark.parametrize("name, temp", [("tt", None), ("ss", None), ("ff", None), ("ss", -40), ("tt", -40)])
def test_start_up_branch_is_off_when_running(build, tmp_path, name, temp):
    out, corners = build
    found = probe(out, corner_at(corners, name, temp), out / "cells" / "lna24.spice", tmp_path)
    assert found["v_st"] < START_UP_OFF_V
    assert found["v_enb"] < 0.01


def test_start_up_branch_of_the_earlier_sizes_stays_on_when_cold(build, tmp_path):
    out, corners = build
    text = (out / "cells" / "lna24.spice").read_text()
    earlier = text.replace("w=4u l=0.5u", "w=1u l=0.5u")
    assert earlier != text
    cells = tmp_path / "earlier.spice"
    cells.write_text(earlier)
    found = probe(out, corner_at(corners, "ss", -40), cells, tmp_path / "run")
    assert found["v_st"] > START_UP_OFF_V
