# ---------------------------------------------------------------------------
# test_design.py: the design point against the hand budget
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from khoret import engine, render, spec, transformer

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
RPPD_SHEET = 260.0       # ohm per square, typical
RPPD_HEAD = 35.0         # ohm um, each end
OUTPUT_DEVICES = 40e-15  # Q1 collector, M1 drain and wiring at rf_out

pytestmark = pytest.mark.spice


@pytest.fixture(scope="module")
def design(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    data = render.render_all(ROOT / "spec" / "lna24.toml", root=ROOT, out=out)
    includes = [out / "models" / "transformer.spice", out / "cells" / "lna24.spice"]
    corners = engine.corners(ROOT / "signoff" / "lna24.limits.toml")
    figures = {}
    for corner in ("tt", "ss"):
        figures[corner] = {}
        for bench in ("dc", "ac", "sp"):
            figures[corner].update(engine.run_bench(out / "benches" / f"{bench}.sp", corners[corner], includes,
                                                    out / "runs" / f"{corner}_{bench}"))
        figures[corner].update(engine.run_bench(CASES / "e_node.sp", corners[corner], includes,
                                                out / "runs" / f"{corner}_e"))
    return data, corners, figures


def rppd(size):
    return RPPD_SHEET * size["l"] / size["w"] + 2 * RPPD_HEAD / size["w"]


def hand_gain_db(data, corner):
    """Gain of the architecture's budget: (1 - RB G_loss)/sqrt(Rs RB) into the output node."""
    point, stated = data["point"], data["transformer"]
    model = transformer.model_parameters(stated, stated)
    omega = 2 * math.pi * corner["params"]["fcenter"]
    hot = 1 + model["tc1"] * (corner["temp"] - model["tnom"])
    ratio = model["turns_ratio"]
    rb = data["variables"]["rb_ohm"]["seed"]
    loss = (1 / (stated["q_primary"] / hot * omega * model["l_primary"])
            + ratio ** 2 / (stated["q_secondary"] / hot * omega * model["l_secondary"])
            + ratio ** 2 / rppd(point["core"]["RB"])
            + 1 / rppd(point["core"]["RSP"]))
    transconductance = (1 - rb * loss) / math.sqrt(corner["params"]["rsource"] * rb)
    output = complex(1 / rppd(point["core"]["RD"]), omega * (corner["params"]["cload"] + OUTPUT_DEVICES))
    return 20 * math.log10(transconductance / abs(output))


# ---------------------------------------------------------------------------
# DR1, DR3: the match sets the resistance at e
# ---------------------------------------------------------------------------
def test_resistance_at_e_is_rb(design):
    data, _, figures = design
    rb = data["variables"]["rb_ohm"]["seed"]
    assert figures["tt"]["r_e_ohm"] == pytest.approx(rb, rel=0.10)


# ---------------------------------------------------------------------------
# DR2: gain against the hand estimate with the loss at e
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_gain_against_hand_estimate(design, corner):
    data, corners, figures = design
    assert figures[corner]["gain_db"] == pytest.approx(hand_gain_db(data, corners[corner]), abs=1.5)


def test_hand_estimate_sees_the_loss(design):
    data, corners, _ = design
    lossless = dict(data, transformer=dict(data["transformer"], q_primary=1e6, q_secondary=1e6))
    assert hand_gain_db(lossless, corners["tt"]) > hand_gain_db(data, corners["tt"]) + 1


# ---------------------------------------------------------------------------
# DR8: port 2 of the sp bench leaves the bias alone
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sp_operating_point_equals_dc(design, corner):
    _, _, figures = design
    assert abs(figures[corner]["v_rf_out_op"] - figures[corner]["v_rf_out"]) < 0.010
    assert figures[corner]["v_rf_out"] > 0.35
