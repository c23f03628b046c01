# ---------------------------------------------------------------------------
# test_targets.py: design targets on the extracted netlist
# ---------------------------------------------------------------------------
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from khoret import engine, render, spec

ROOT     = Path(__file__).resolve().parents[1]
SIGNOFF  = ROOT / "signoff" / "lna24.toml"
LIMITS   = ROOT / "signoff" / "lna24.limits.toml"
CORNERS  = ("tt", "ss", "ff")
TEMPS    = ("-40", "27", "125")
SAMPLES  = 40

# The design's own targets, tighter than the specification's limits
GAIN_FLOOR_DB  = 12.0
GAIN_SIGMAS    = 3
TARGET_NF_DB   = 5.0
TARGET_S11_DB  = -12.0
TARGET_K       = 1.2

# The specification's limits, for the runs at another stated k
LIMITS_AT_K = {"gain_db": (12.0, None), "nf_db": (None, 5.5), "s11_db": (None, -10.0),
               "k_min": (1.0, None), "delta_max": (None, 1.0)}

pytestmark = pytest.mark.spice

NOMINAL  = re.compile(r"^(\w+) (\w+) temp=(\S+): (.*)$")
SPREAD   = re.compile(r"^(\w+) (\w+) temp=(\S+) mismatch: (.*)$")
FIGURE   = re.compile(r"^(\w+)=(\S+)$")
RANGE    = re.compile(r"^(\w+)=(\S+)\.\.(\S+)\(sigma (\S+)\)$")


# ---------------------------------------------------------------------------
# Reading signoff sim
# ---------------------------------------------------------------------------
def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"can't read '{text}' in: {line}") from None
    if not math.isfinite(value):
        raise ValueError(f"'{text}' is not finite in: {line}")
    return value


def read_sim(text, benches, corners, spread=()):
    """Nominal figures {(bench, corner, temp): {name: value}} and mismatch spreads
    {(bench, corner, temp): {name: (least, greatest, sigma)}} from signoff sim's
    printout. Every bench and corner asked for must be there at every temperature."""
    nominal, mismatch = {}, {}
    for line in text.splitlines():
        found = SPREAD.match(line)
        if found and found.group(1) in benches and found.group(2) in corners:
            values = {}
            for item in found.group(4).split(", "):
                parts = RANGE.match(item)
                if not parts:
                    raise ValueError(f"can't read a spread in: {line}")
                values[parts.group(1)] = tuple(number(parts.group(n), line) for n in (2, 3, 4))
            mismatch[found.group(1), found.group(2), found.group(3)] = values
            continue
        found = NOMINAL.match(line)
        if found and found.group(1) in benches and found.group(2) in corners:
            values = {}
            for item in found.group(4).split(", "):
                parts = FIGURE.match(item)
                if not parts:
                    raise ValueError(f"can't read a figure in: {line}")
                values[parts.group(1)] = number(parts.group(2), line)
            nominal[found.group(1), found.group(2), found.group(3)] = values
    for bench in benches:
        for corner in corners:
            for temp in TEMPS:
                if (bench, corner, temp) not in nominal:
                    raise ValueError(f"signoff sim printed no figures of {bench} at {corner} temp={temp}")
                if bench in spread and (bench, corner, temp) not in mismatch:
                    raise ValueError(f"signoff sim printed no mismatch spread of {bench} at {corner} temp={temp}")
    return nominal, mismatch


def worst(found, bench, corner, name, pick):
    """The least or greatest figure over the three temperatures of a corner."""
    return pick(found[bench, corner, temp][name] for temp in TEMPS)


def simulate(benches, samples, out):
    command = ["signoff", "sim", str(SIGNOFF), *benches, "--corner", ",".join(CORNERS),
               "--samples", str(samples), "--out", str(out), "-j", str(min(4, os.cpu_count() or 1))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result.stdout + result.stderr


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    out = tmp_path_factory.mktemp("targets")
    text = simulate(("noise", "sp"), 0, out / "nominal")
    nominal, _ = read_sim(text, ("noise", "sp"), CORNERS)
    text = simulate(("dc", "ac"), SAMPLES, out / "mismatch")
    more, mismatch = read_sim(text, ("dc", "ac"), CORNERS, spread=("dc", "ac"))
    nominal.update(more)
    return nominal, mismatch


# ---------------------------------------------------------------------------
# Targets at each corner
# ---------------------------------------------------------------------------
# Each target holds at every temperature of the corner, with the sigma of
# that temperature.
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("temp", TEMPS)
def test_gain_above_floor_plus_three_sigma(extracted, corner, temp):
    nominal, mismatch = extracted
    sigma = mismatch["ac", corner, temp]["gain_db"][2]
    assert nominal["ac", corner, temp]["gain_db"] >= GAIN_FLOOR_DB + GAIN_SIGMAS * sigma


@pytest.mark.parametrize("corner", CORNERS)
def test_noise_figure_target(extracted, corner):
    nominal, _ = extracted
    assert worst(nominal, "noise", corner, "nf_db", max) <= TARGET_NF_DB


@pytest.mark.parametrize("corner", CORNERS)
def test_input_match_target(extracted, corner):
    nominal, _ = extracted
    assert worst(nominal, "sp", corner, "s11_db", max) <= TARGET_S11_DB


@pytest.mark.parametrize("corner", CORNERS)
def test_stability_target(extracted, corner):
    nominal, _ = extracted
    assert worst(nominal, "sp", corner, "k_min", min) >= TARGET_K


@pytest.mark.parametrize("corner", CORNERS)
def test_mismatch_gain_inside_the_limit(extracted, corner):
    _, mismatch = extracted
    assert min(mismatch["ac", corner, temp]["gain_db"][0] for temp in TEMPS) >= GAIN_FLOOR_DB


# ---------------------------------------------------------------------------
# Stated coupling of the transformer
# ---------------------------------------------------------------------------
# k is stated, not measured, so the extracted netlist is run with the model
# rendered at the two ends of the range of the thesis.
@pytest.fixture(scope="module")
def at_stated_k(tmp_path_factory):
    out = tmp_path_factory.mktemp("stated_k")
    corners = engine.corners(LIMITS)
    netlist = ROOT / "build" / "extracted" / "lna24.spice"
    figures = {}
    for k in (0.6, 0.8):
        data = spec.load(ROOT / "spec" / "lna24.toml")
        data["transformer"]["k"] = k
        folder = out / f"k{k}"
        render.render_model(data, ROOT, folder)
        for corner in ("ff", "ss"):
            found = {}
            for bench in ("ac", "noise", "sp"):
                found.update(engine.run_bench(ROOT / "build" / "benches" / f"{bench}.sp", corners[corner],
                                              [folder / "models" / "transformer.spice", netlist],
                                              folder / f"{corner}_{bench}"))
            figures[k, corner] = found
    return figures


@pytest.mark.parametrize("k", [0.6, 0.8])
@pytest.mark.parametrize("corner", ["ff", "ss"])
def test_limits_hold_at_stated_k(at_stated_k, k, corner):
    found = at_stated_k[k, corner]
    missed = [f"{name} {found[name]:.3g}" for name, (least, greatest) in LIMITS_AT_K.items()
              if (least is not None and found[name] < least) or (greatest is not None and found[name] > greatest)]
    assert not missed, f"k = {k} at {corner}: {', '.join(missed)}"


# ---------------------------------------------------------------------------
# The reader itself
# ---------------------------------------------------------------------------
GOOD = "".join(f"""ac tt temp={temp}: gain_db=14.2, zin_re=55.1, zin_im=-3.2
ac tt temp={temp} mismatch: gain_db=13.1..15.0(sigma 0.41), zin_re=50..60(sigma 2)
""" for temp in TEMPS) + "row gain, met: 14.2 dB (at least 12) at tt temp=125\n"


def test_reader_takes_figures_and_spreads():
    nominal, mismatch = read_sim(GOOD, ("ac",), ("tt",), spread=("ac",))
    assert nominal["ac", "tt", "27"]["gain_db"] == 14.2
    assert mismatch["ac", "tt", "125"]["gain_db"] == (13.1, 15.0, 0.41)


@pytest.mark.parametrize("low, high", [("13.9", "14.3"), ("14.3", "13.9")])
def test_worst_takes_the_least_in_either_order(low, high):
    text = GOOD.replace("temp=-40: gain_db=14.2", f"temp=-40: gain_db={low}").replace(
        "temp=125: gain_db=14.2", f"temp=125: gain_db={high}")
    nominal, _ = read_sim(text, ("ac",), ("tt",))
    assert worst(nominal, "ac", "tt", "gain_db", min) == 13.9
    assert worst(nominal, "ac", "tt", "gain_db", max) == 14.3


@pytest.mark.parametrize("text, match", [
    (GOOD.replace("ac tt temp=27: ", "ac ss temp=27: "), "no figures of ac at tt temp=27"),
    (GOOD.replace("ac tt temp=125 mismatch", "ac ss temp=125 mismatch"), "no mismatch spread of ac at tt temp=125"),
    (GOOD.replace("gain_db=14.2,", "gain_db=fourteen,", 1), "can't read"),
    (GOOD.replace("gain_db=14.2,", "gain_db=nan,", 1), "not finite"),
    (GOOD.replace("(sigma 0.41)", "(spread 0.41)", 1), "can't read a spread"),
    (GOOD.replace("gain_db=14.2, ", "gain_db 14.2, ", 1), "can't read a figure"),
    ("ac tt temp=27: build/extracted/lna24.spice is not an extraction of this cell\n", "can't read a figure"),
    ("", "no figures of ac at tt"),
])
def test_reader_refuses_a_garbled_printout(text, match):
    with pytest.raises(ValueError, match=match):
        read_sim(text, ("ac",), ("tt",), spread=("ac",))
