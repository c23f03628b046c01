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


def test_input_match_at_tt(design):
    _, _, figures = design
    assert figures["tt"]["s11_db"] <= -10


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


def test_gain_at_ss_meets_the_specification(design):
    _, _, figures = design
    assert figures["ss"]["gain_db"] >= 12


# ---------------------------------------------------------------------------
# DR8: port 2 of the sp bench leaves the bias alone
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sp_operating_point_equals_dc(design, corner):
    _, _, figures = design
    assert abs(figures[corner]["v_rf_out_op"] - figures[corner]["v_rf_out"]) < 0.010
    assert figures[corner]["v_rf_out"] > 0.35


# ---------------------------------------------------------------------------
# Margins beyond the locked corners
# ---------------------------------------------------------------------------
def low_resistance_model(data, folder):
    """The transformer with its stated Q moved to the low-end TopMetal2 sheet resistance."""
    stated = dict(data["transformer"])
    scale = transformer.SHEET_HIGH_OHM / transformer.SHEET_LOW_OHM
    bound = transformer.q_margins(stated, stated, transformer.SHEET_LOW_OHM)
    stated["q_primary"] = min(stated["q_primary"] * scale, bound["q_dc_primary"])
    stated["q_secondary"] = min(stated["q_secondary"] * scale, bound["q_dc_secondary"])
    text = render.environment(ROOT / "models").get_template("transformer.spice.j2").render(
        transformer.model_parameters(stated, stated))
    path = folder / "transformer_low.spice"
    path.write_text(text)
    return path, stated


def test_low_resistance_model_has_higher_q(design, tmp_path):
    data, _, _ = design
    _, stated = low_resistance_model(data, tmp_path)
    assert stated["q_primary"] > data["transformer"]["q_primary"]
    assert stated["q_secondary"] > data["transformer"]["q_secondary"]


def test_stability_at_ff_with_low_winding_resistance(design, tmp_path):
    data, corners, _ = design
    model, _ = low_resistance_model(data, tmp_path)
    out = tmp_path / "build"
    render.render_cells(data, ROOT, out)
    render.render_benches(ROOT, out)
    figures = engine.run_bench(out / "benches" / "sp.sp", corners["ff"], [model, out / "cells" / "lna24.spice"],
                               tmp_path / "run")
    assert figures["k_min"] > 1


def test_gain_at_ss_with_wiring_at_the_output(design, tmp_path):
    data, corners, _ = design
    out = tmp_path / "build"
    render.render_all(ROOT / "spec" / "lna24.toml", root=ROOT, out=out)
    corner = dict(corners["ss"], params=dict(corners["ss"]["params"]))
    corner["params"]["cload"] += 10e-15
    figures = engine.run_bench(out / "benches" / "ac.sp", corner,
                               [out / "models" / "transformer.spice", out / "cells" / "lna24.spice"], tmp_path / "run")
    assert figures["gain_db"] >= 12
