# ---------------------------------------------------------------------------
# test_bias.py: reference, start-up and enable of lna24
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from khoret import engine, render

ROOT  = Path(__file__).resolve().parents[1]
PROBE  = ROOT / "tests" / "cases" / "benches" / "start_up.sp"
ENABLE = ROOT / "tests" / "cases" / "benches" / "enable.sp"

# st well under the threshold of MS3 above vssb
START_UP_OFF_V = 0.1

# least ratio of the peak supply current at enable to its final value
OVERSHOOT = 2.0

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
    return engine.run_bench(PROBE, corner, includes, folder, names=["v_st", "v_ng", "v_enb"])


# ---------------------------------------------------------------------------
# Start-up branch
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name, temp", [("tt", None), ("ss", None), ("ff", None), ("ss", -40), ("ff", -40),
                                        ("ss_lowres", 125), ("ff_highres", 125)])
def test_start_up_branch_is_off_when_running(build, tmp_path, name, temp):
    out, corners = build
    found = probe(out, corner_at(corners, name, temp), out / "cells" / "lna24.spice", tmp_path)
    assert found["v_st"] < START_UP_OFF_V
    assert found["v_enb"] < 0.01


# MS2 must outrun the weak pull-up MS1 at the reference's own current, so a
# long narrow MS2 leaves the start-up device on.
def test_start_up_branch_with_a_weak_detector_stays_on(build, tmp_path):
    out, corners = build
    text = (out / "cells" / "lna24.spice").read_text()
    weak = re.sub(r"^(XMS2 .*)w=8u l=4u ng=1", r"\1w=0.3u l=10u ng=1", text, flags=re.M)
    assert weak != text
    cells = tmp_path / "weak.spice"
    cells.write_text(weak)
    found = probe(out, corner_at(corners, "ff", 125), cells, tmp_path / "run")
    assert found["v_st"] > START_UP_OFF_V


# ---------------------------------------------------------------------------
# Enable edge
# ---------------------------------------------------------------------------
# The second stage starts with its input at vss, so the loop turns on fast but
# the stack current overshoots before the loop has settled.
@pytest.mark.parametrize("name, temp", [("tt", 27), ("ff", -40), ("ss", 125), ("ff_highres", -40)])
def test_enable_overshoot_stays_under_twice_the_final_current(build, tmp_path, name, temp):
    out, corners = build
    includes = [out / "models" / "transformer.spice", out / "cells" / "lna24.spice"]
    found = engine.run_bench(ENABLE, corner_at(corners, name, temp), includes, tmp_path,
                             names=["i_final_ua", "i_peak_ua", "v_out_least"])
    assert found["i_peak_ua"] <= OVERSHOOT * found["i_final_ua"]
