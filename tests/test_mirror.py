# ---------------------------------------------------------------------------
# test_mirror.py: replica current against mirror_ratio
# ---------------------------------------------------------------------------
import copy
import math
from pathlib import Path

import pytest

from khoret import engine, render, spec

ROOT      = Path(__file__).resolve().parents[1]
RATIOS    = (2, 3, 4, 8)
BASE      = 3
TOLERANCE = 0.01
FIGURES   = ("i_mp3_ua", "i_mp2_ua", "i_qr_ua")

pytestmark = pytest.mark.spice

# The currents are read inside the kit's subcircuits, from the PSP instance
# N<model> of each sg13_lv_pmos and the VBIC instance Qnpn13G2 of npn13G2.
OP = """lna24 replica current
Vdd      vdd     0       {vdd}
Rsource  rf_in   0       {rsource}
Cload    rf_out  0       {cload}
Xdut     rf_in   rf_out  vdd  vdd  0  lna24

.options itl1=200

.control
set num_threads=1
op

let i_mp3_ua = 1e6*@n.xdut.xbias.xmp3.nsg13_lv_pmos[ids]
let i_mp2_ua = 1e6*@n.xdut.xbias.xmp2.nsg13_lv_pmos[ids]
let i_qr_ua  = 1e6*@q.xdut.xbias.xqr.qnpn13g2[ic]
echo "i_mp3_ua = $&i_mp3_ua"
echo "i_mp2_ua = $&i_mp2_ua"
echo "i_qr_ua = $&i_qr_ua"
.endc

.end
"""


def deviation(currents, base=BASE):
    """Worst relative departure of currents by ratio from proportion to the ratio."""
    if base not in currents or len(currents) < 2:
        raise ValueError(f"need the current at ratio {base} and at least one other, got ratios {sorted(currents)}")
    for ratio, current in currents.items():
        if not math.isfinite(current) or current <= 0:
            raise ValueError(f"the current at ratio {ratio} is {current}, not a positive finite value")
    return max(abs(current / currents[base] * base / ratio - 1) for ratio, current in currents.items())


# ---------------------------------------------------------------------------
# Operating points
# ---------------------------------------------------------------------------
def fingers_only(data, ratio):
    """The design point with only the fingers of MP3 set to the ratio."""
    moved = copy.deepcopy(data)
    moved["point"]["bias"]["MP3"]["ng"] = ratio
    return moved


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    out = tmp_path_factory.mktemp("mirror")
    data = spec.load(ROOT / "spec" / "lna24.toml")
    corner = engine.corners(ROOT / "signoff" / "lna24.limits.toml")["tt"]
    render.render_model(data, ROOT, out)

    points = {"copies": {ratio: spec.set_variable(data, "mirror_ratio", ratio) for ratio in RATIOS},
              "fingers": {ratio: fingers_only(data, ratio) for ratio in RATIOS}}
    found = {}
    for mapping, by_ratio in points.items():
        found[mapping] = {}
        for ratio, point in by_ratio.items():
            folder = out / f"{mapping}_{ratio}"
            render.render_cells(point, ROOT, folder)
            includes = [out / "models" / "transformer.spice", folder / "cells" / "lna24.spice"]
            found[mapping][ratio] = engine.run(engine.deck(OP, corner, includes), folder / "run", names=FIGURES)
    return found


def by_ratio(runs, figure):
    return {ratio: figures[figure] for ratio, figures in runs.items()}


# ---------------------------------------------------------------------------
# The replica follows the ratio
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("figure", ["i_mp3_ua", "i_qr_ua"])
def test_replica_current_follows_ratio(currents, figure):
    values = by_ratio(currents["copies"], figure)
    assert deviation(values) <= TOLERANCE, values


def test_reference_current_holds(currents):
    values = by_ratio(currents["copies"], "i_mp2_ua")
    assert max(values.values()) <= min(values.values()) * (1 + TOLERANCE), values


def test_fingers_alone_fail(currents):
    values = by_ratio(currents["fingers"], "i_mp3_ua")
    assert deviation(values) > TOLERANCE, values


# ---------------------------------------------------------------------------
# The proportion check
# ---------------------------------------------------------------------------
def test_deviation_of_exact_proportion():
    assert deviation({2: 10.0, 3: 15.0, 4: 20.0}) == pytest.approx(0)


@pytest.mark.parametrize("values", [
    {2: 10.3, 3: 15.0, 4: 20.2},
    {2: 10.1, 3: 15.0, 4: 20.6},
])
def test_deviation_takes_the_worst(values):
    assert deviation(values) == pytest.approx(0.03)


@pytest.mark.parametrize("scale, passes", [(1 + TOLERANCE * 0.99, True), (1 + TOLERANCE * 1.01, False),
                                           (1 - TOLERANCE * 0.99, True), (1 - TOLERANCE * 1.01, False)])
def test_deviation_at_the_tolerance(scale, passes):
    assert (deviation({2: 10.0 * scale, 3: 15.0, 4: 20.0}) <= TOLERANCE) is passes


@pytest.mark.parametrize("values", [
    {2: 10.0, 4: 20.0},
    {3: 15.0},
    {2: 10.0, 3: 15.0, 4: 0.0},
    {2: -10.0, 3: 15.0},
    {2: float("nan"), 3: 15.0},
    {2: 10.0, 3: float("inf")},
])
def test_deviation_of_missing_or_bad_currents_fails(values):
    with pytest.raises(ValueError):
        deviation(values)
