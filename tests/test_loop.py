# ---------------------------------------------------------------------------
# test_loop.py: stack-current loop of lna24
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import jinja2
import pytest

from khoret import engine, loop, render, spec

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "loop"

# Reference drop against the sensed drop across RSP1, and the offset that the
# design allows between them
OFFSET_MV = 2.0

OP = """lna24 loop operating point
Vdd      vdd     0       {vdd}
Rsource  rf_in   0       {rsource}
Cload    rf_out  0       {cload}
Xdut     rf_in   rf_out  vdd  vdd  0  lna24

.options itl1=200

.control
set num_threads=1
op
let idd_ua    = -1e6*i(Vdd)
let v_ref_mv  = 1e3*(v(vdd)-v(xdut.xbias.ref))
let v_mid_mv  = 1e3*(v(vdd)-v(xdut.xcore.mid))
let i_m1_ua   = -1e6*@n.xdut.xcore.xm1.nsg13_lv_pmos[ids]
echo "idd_ua = $&idd_ua"
echo "v_ref_mv = $&v_ref_mv"
echo "v_mid_mv = $&v_mid_mv"
echo "i_m1_ua = $&i_m1_ua"
.endc

.end
"""

pytestmark = pytest.mark.spice


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    render.render_all(ROOT / "spec" / "lna24.toml", root=ROOT, out=out)
    return out, engine.corners(ROOT / "signoff" / "lna24.limits.toml")


def operating_point(out, corner, cells, folder):
    bench = folder / "op.sp"
    folder.mkdir(parents=True, exist_ok=True)
    bench.write_text(OP)
    return engine.run_bench(bench, corner, [out / "models" / "transformer.spice", cells], folder,
                            names=["idd_ua", "v_ref_mv", "v_mid_mv", "i_m1_ua"])


# ---------------------------------------------------------------------------
# Loop holds the reference drop
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["tt", "ss", "ff", "ss_lowres", "ff_highres"])
@pytest.mark.parametrize("temp", [-40, 27, 125])
def test_sensed_drop_follows_the_reference(build, tmp_path, name, temp):
    out, corners = build
    found = operating_point(out, dict(corners[name], temp=temp), out / "cells" / "lna24.spice", tmp_path)
    assert abs(found["v_mid_mv"] - found["v_ref_mv"]) <= OFFSET_MV


def test_stack_current_scales_inversely_with_the_sensed_length(build, tmp_path):
    out, corners = build
    data = spec.load(ROOT / "spec" / "lna24.toml")
    currents = {}
    for length in (3.0, 4.0):
        folder = tmp_path / f"l{length}"
        cells = render.render_cells(spec.set_variable(data, "sense_length_um", length), ROOT, folder)
        currents[length] = operating_point(out, dict(corners["tt"], temp=27), cells / "lna24.spice", folder / "op")
    stack = {length: found["v_mid_mv"] for length, found in currents.items()}
    # the drop is held, so the current through RSP1 scales as 1/length
    assert stack[3.0] == pytest.approx(stack[4.0], abs=OFFSET_MV)
    ratio = currents[3.0]["i_m1_ua"] / currents[4.0]["i_m1_ua"]
    assert ratio == pytest.approx(4.0 / 3.0, rel=0.05)


# ---------------------------------------------------------------------------
# Margin measurement against a loop of known margin
# ---------------------------------------------------------------------------
def two_pole_margin(a0=1000.0, f1=10e3, f2=2e6):
    """Unity-gain frequency and phase margin of a0/((1+jf/f1)(1+jf/f2))."""
    low, high = f1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        gain = a0 / math.sqrt((1 + (middle / f1) ** 2) * (1 + (middle / f2) ** 2))
        low, high = (middle, high) if gain > 1 else (low, middle)
    fu = math.sqrt(low * high)
    return fu, 180 - math.degrees(math.atan(fu / f1) + math.atan(fu / f2))


def test_margin_macro_against_a_two_pole_loop(tmp_path):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(ROOT / "benches")), undefined=jinja2.StrictUndefined)
    control = environment.from_string(
        '{% from "margin.j2" import loop_margin %}{% from "figure.j2" import figure %}'
        '.control\n{{ loop_margin("inject", "back", "1e2", "1e9", 100) }}\n'
        '{{ figure("pm_deg") }}\n{{ figure("fu_mhz") }}\n.endc\n.end\n').render()
    deck = (CASES / "two_pole.sp").read_text() + control
    found = engine.run(deck, tmp_path, names=["pm_deg", "fu_mhz"])
    fu, pm = two_pole_margin()
    assert found["fu_mhz"] == pytest.approx(fu / 1e6, rel=0.01)
    assert found["pm_deg"] == pytest.approx(pm, abs=0.5)


# ---------------------------------------------------------------------------
# Margins at every corner
# ---------------------------------------------------------------------------
def test_loop_margins_at_every_corner(build, tmp_path):
    out, _ = build
    results = loop.run(ROOT / "signoff" / "lna24.limits.toml", out / "benches" / "loop.sp",
                       out / "cells" / "lna24.spice", out / "models" / "transformer.spice", folder=tmp_path)
    assert len(results) == 15
    assert loop.misses(results) == []


# ---------------------------------------------------------------------------
# Judgement of the margins
# ---------------------------------------------------------------------------
def figures(pm=60.0, t0=40.0):
    return {"pm_deg": pm, "fu_mhz": 1.5, "t0_db": t0}


@pytest.mark.parametrize("pm, t0, count", [
    (45.1, 30.1, 0),
    (44.9, 30.1, 1),
    (45.1, 29.9, 1),
    (44.9, 29.9, 2),
])
def test_misses_just_past_each_limit(pm, t0, count):
    results = {("tt", 27): figures(), ("ff", -40): figures(pm, t0)}
    assert len(loop.misses(results)) == count


@pytest.mark.parametrize("first, second", [(50.0, 70.0), (70.0, 50.0)])
def test_least_picks_the_smaller_margin_in_either_order(first, second):
    results = {("tt", 27): figures(first), ("ff", -40): figures(second)}
    value, point = loop.least(results, "pm_deg")
    assert value == 50.0
    assert point == (("tt", 27) if first < second else ("ff", -40))


@pytest.mark.parametrize("results, match", [
    ({}, "no loop results"),
    ({("tt", 27): {"pm_deg": float("nan"), "fu_mhz": 1.0, "t0_db": 40.0}}, "not a finite number"),
    ({("tt", 27): {"fu_mhz": 1.0, "t0_db": 40.0}}, "not a finite number"),
    ({("tt", 27): {"pm_deg": "sixty", "fu_mhz": 1.0, "t0_db": 40.0}}, "not a finite number"),
])
def test_garbled_results_fail(results, match):
    with pytest.raises(loop.LoopError, match=match):
        loop.misses(results)


def test_missing_bench_fails(build, tmp_path):
    out, _ = build
    with pytest.raises(engine.SimulationError, match="can't read the bench"):
        loop.run(ROOT / "signoff" / "lna24.limits.toml", tmp_path / "nothing.sp", out / "cells" / "lna24.spice",
                 out / "models" / "transformer.spice", folder=tmp_path)
