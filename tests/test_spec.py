# ---------------------------------------------------------------------------
# test_spec.py: spec file reading and its errors
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from khoret import cli, spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "lna24.toml"
CASE = ROOT / "tests" / "cases" / "spec" / "lna24.toml"


def variant(tmp_path, old, new, count=1):
    text = CASE.read_text()
    assert text.count(old) >= 1, old
    path = tmp_path / "lna24.toml"
    path.write_text(text.replace(old, new, count))
    return path


def error_of(path):
    with pytest.raises(spec.SpecError) as caught:
        spec.load(path)
    return caught.value


# ---------------------------------------------------------------------------
# The project's spec
# ---------------------------------------------------------------------------
def test_project_spec_reads():
    data = spec.load(SPEC)
    assert data["kit"] == "ihp-sg13g2"
    assert data["variables"]["rb_ohm"]["seed"] == 75
    assert data["variables"]["turns_ratio"]["seed"] == 1.3
    assert data["variables"]["stack_current_ua"]["seed"] == 90
    assert data["point"]["core"]["Q1"]["nx"] % 2 == 0
    assert data["transformer"]["k_source"] and data["transformer"]["q_source"]


def test_seed_inputs_name_no_point():
    variables = spec.load(SPEC)["variables"]
    for name in ("rb_ohm", "turns_ratio", "stack_current_ua"):
        assert variables[name]["seed_input"] is True and "point" not in variables[name]


def test_output_ratio_is_copies_of_the_unit():
    data = spec.load(SPEC)
    bias = data["point"]["bias"]
    assert data["variables"]["output_ratio"]["point"] == "MA6.w/MA4.w"
    ratio = bias["MA6"]["w"] / bias["MA4"]["w"]
    assert ratio == int(ratio) and 1 <= ratio <= 4
    assert bias["MA6"]["ng"] == ratio * bias["MA4"]["ng"] and bias["MA6"]["l"] == bias["MA4"]["l"]


# ---------------------------------------------------------------------------
# Errors name the file, key and reason
# ---------------------------------------------------------------------------
def test_unknown_key(tmp_path):
    path = variant(tmp_path, "cell = \"lna24\"", "cell = \"lna24\"\ncolour = \"red\"")
    error = error_of(path)
    assert error.key == "colour" and "unknown" in error.reason
    assert str(path) in str(error)


def test_unknown_device(tmp_path):
    error = error_of(variant(tmp_path, "Q1   = {nx = 6}", "Q1   = {nx = 6}\nQ9   = {nx = 4}"))
    assert error.key == "point.core.Q9"


def test_unknown_device_size(tmp_path):
    error = error_of(variant(tmp_path, "Q1   = {nx = 6}", "Q1   = {nx = 6, le = 1}"))
    assert error.key == "point.core.Q1.le" and "unknown" in error.reason


def test_missing_key(tmp_path):
    error = error_of(variant(tmp_path, "q_secondary     = 10\n", ""))
    assert error.key == "transformer.q_secondary" and "missing" in error.reason


def test_missing_device(tmp_path):
    error = error_of(variant(tmp_path, "CG   = {w = 8,    l = 8}\n", ""))
    assert error.key == "point.core.CG"


def test_missing_file(tmp_path):
    error = error_of(tmp_path / "absent.toml")
    assert "can't be read" in error.reason


def test_garbled_file(tmp_path):
    error = error_of(variant(tmp_path, "outer_um        = 350", "outer_um        = = 300"))
    assert "not valid TOML" in error.reason


def test_string_for_number(tmp_path):
    error = error_of(variant(tmp_path, "outer_um        = 350", "outer_um        = \"350\""))
    assert error.key == "transformer.outer_um" and "number" in error.reason


# ---------------------------------------------------------------------------
# Limits, just past each side
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("old, new, key", [
    ("k               = 0.7", "k               = 0.951", "transformer.k"),
    ("k               = 0.7", "k               = 0.299", "transformer.k"),
    ("space_um        = 2.5", "space_um        = 1.99", "transformer.space_um"),
    ("Q1   = {nx = 6}", "Q1   = {nx = 12}", "point.core.Q1.nx"),
    ("M1   = {w = 16,   l = 0.13, ng = 8}", "M1   = {w = 16,   l = 0.12, ng = 8}", "point.core.M1.l"),
])
def test_out_of_range(tmp_path, old, new, key):
    error = error_of(variant(tmp_path, old, new))
    assert error.key == key
    assert re.search("below|above", error.reason)


@pytest.mark.parametrize("old, new", [
    ("k               = 0.7", "k               = 0.95"),
    ("space_um        = 2.5", "space_um        = 2.0"),
])
def test_at_the_limit(tmp_path, old, new):
    spec.load(variant(tmp_path, old, new))


def test_seed_outside_range(tmp_path):
    error = error_of(variant(tmp_path, "seed = 75,", "seed = 151,"))
    assert error.key == "variables.rb_ohm.seed"


def test_seed_off_grid(tmp_path):
    error = error_of(variant(tmp_path, "seed = 1.3,", "seed = 1.33,"))
    assert error.key == "variables.turns_ratio.seed" and "grid" in error.reason


def test_point_outside_variable(tmp_path):
    error = error_of(variant(tmp_path, "M1   = {w = 16,", "M1   = {w = 41,"))
    assert "variables.m1_width_um" in error.reason


def test_odd_emitter_count(tmp_path):
    path = variant(tmp_path, "Q1   = {nx = 6}", "Q1   = {nx = 3}")
    error = error_of(path)
    assert error.key in ("point.core.Q1.nx", "point: Q1.nx")


def test_secondary_fewer_turns(tmp_path):
    error = error_of(variant(tmp_path, "turns_secondary = 4", "turns_secondary = 1"))
    assert error.key == "transformer.turns_secondary"


def test_kit_not_installed(tmp_path):
    error = error_of(variant(tmp_path, "kit  = \"ihp-sg13g2\"", "kit  = \"nokit\""))
    assert error.key == "kit" and "nokit" in error.reason


# ---------------------------------------------------------------------------
# A variable names a point or is a seed input
# ---------------------------------------------------------------------------
def test_point_and_seed_input(tmp_path):
    error = error_of(variant(tmp_path, "seed_input = true}", "seed_input = true, point = \"M1.w\"}"))
    assert error.key == "variables.rb_ohm" and "only one" in error.reason


def test_neither_point_nor_seed_input(tmp_path):
    error = error_of(variant(tmp_path, "to secondary\", seed_input = true}", "to secondary\"}"))
    assert error.key == "variables.turns_ratio" and "seed input" in error.reason


def test_seed_input_false(tmp_path):
    error = error_of(variant(tmp_path, "seed_input = true}", "seed_input = false}"))
    assert error.key == "variables.rb_ohm.seed_input"


def test_seed_input_not_boolean(tmp_path):
    error = error_of(variant(tmp_path, "seed_input = true}", "seed_input = \"yes\"}"))
    assert error.key == "variables.rb_ohm.seed_input" and "true or false" in error.reason


# ---------------------------------------------------------------------------
# Ratio references
# ---------------------------------------------------------------------------
MA6 = "MA6  = {w = 24,   l = 2,    ng = 6}"


@pytest.mark.parametrize("new, key, reason", [
    ("MA6  = {w = 10,   l = 2,    ng = 6}", "point.bias.MA6.w", "grid"),
    ("MA6  = {w = 36,   l = 2,    ng = 9}", "point.bias.MA6.w", "outside"),
    ("MA6  = {w = 4,    l = 2,    ng = 1}", "point.bias.MA6.w", "outside"),
    ("MA6  = {w = 24,   l = 2,    ng = 5}", "point.bias.MA6.ng", "copies"),
    ("MA6  = {w = 24,   l = 2,    ng = 7}", "point.bias.MA6.ng", "copies"),
    ("MA6  = {w = 24,   l = 1,    ng = 6}", "point.bias.MA6.l", "copies"),
    ("MA6  = {w = 24,   l = 3,    ng = 6}", "point.bias.MA6.l", "copies"),
])
def test_ratio_point_fails(tmp_path, new, key, reason):
    error = error_of(variant(tmp_path, MA6, new))
    assert error.key == key and reason in error.reason
    assert "output_ratio" in error.reason


def test_unit_fingers_scale_the_copy(tmp_path):
    error = error_of(variant(tmp_path, "MA4  = {w = 4,    l = 2,    ng = 1}", "MA4  = {w = 4,    l = 2,    ng = 2}"))
    assert error.key == "point.bias.MA6.ng" and "must be 12" in error.reason


@pytest.mark.parametrize("new", ["MA6  = {w = 8,    l = 2,    ng = 2}", "MA6  = {w = 32,   l = 2,    ng = 8}"])
def test_ratio_at_the_limit(tmp_path, new):
    spec.load(variant(tmp_path, MA6, new))


@pytest.mark.parametrize("reference, reason", [
    ("MA6.w/",        "neither"),
    ("MA6 w",         "neither"),
    ("MA6.w*MA4.w",   "neither"),
    (" ",             "non-empty"),
    ("MP9.w/MA4.w",   "MP9 is no device"),
    ("MA6.w/MP9.w",   "MP9 is no device"),
    ("MA6.nx/MA4.nx", "no size nx"),
    ("MA6.w/MA6.w",   "two devices"),
    ("CDEC.w/CIN.w",  "two MOS devices"),
    ("Q1.nx/MA4.nx",  "two MOS devices"),
    ("MA6.w/MA4.l",   "same size"),
    ("MA6.l/MA4.l",   "add up over copies"),
])
def test_garbled_reference(tmp_path, reference, reason):
    error = error_of(variant(tmp_path, "point = \"MA6.w/MA4.w\"", f"point = \"{reference}\""))
    assert error.key == "variables.output_ratio.point" and reason in error.reason


@pytest.mark.parametrize("new, fails", [
    ("MA3  = {w = 20,   l = 2,    ng = 2}", False),
    ("MA3  = {w = 20.5, l = 2,    ng = 2}", True),
    ("MA3  = {w = 21,   l = 2,    ng = 2}", True),
])
def test_finger_width_past_the_model_range(tmp_path, new, fails):
    path = variant(tmp_path, "MA3  = {w = 20,   l = 2,    ng = 4}", new)
    if not fails:
        spec.load(path)
        return
    error = error_of(path)
    assert error.key == "point.bias.MA3.ng" and "at most 10 um a finger" in error.reason


@pytest.mark.parametrize("length, fails", [(10, False), (10.5, True)])
def test_mos_length_past_the_model_range(tmp_path, length, fails):
    path = variant(tmp_path, "MA1A = {w = 1,    l = 10,   ng = 1}", f"MA1A = {{w = 1,    l = {length},   ng = 1}}")
    if not fails:
        spec.load(path)
        return
    error = error_of(path)
    assert error.key == "point.bias.MA1A.l" and "above" in error.reason


def test_direct_point_off_grid(tmp_path):
    error = error_of(variant(tmp_path, "M1   = {w = 16,", "M1   = {w = 16.5,"))
    assert error.key == "point.core.M1.w" and "grid" in error.reason


def test_direct_reference_to_no_device(tmp_path):
    error = error_of(variant(tmp_path, "point = \"M1.w\"", "point = \"M9.w\""))
    assert error.key == "variables.m1_width_um.point" and "M9" in error.reason


# ---------------------------------------------------------------------------
# Moving a variable
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("ratio", [2, 4, 8])
def test_set_ratio_draws_copies(ratio):
    data = spec.load(CASE)
    moved = spec.set_variable(data, "output_ratio", ratio)
    assert moved["point"]["bias"]["MA6"] == {"w": 4 * ratio, "l": 2, "ng": ratio}
    assert isinstance(moved["point"]["bias"]["MA6"]["ng"], int)
    assert data["point"]["bias"]["MA6"] == {"w": 24, "l": 2, "ng": 6}


def test_set_ratio_from_a_unit_of_two_fingers(tmp_path):
    path = variant(tmp_path, "MA4  = {w = 4,    l = 2,    ng = 1}", "MA4  = {w = 4,    l = 1,    ng = 2}")
    path.write_text(path.read_text().replace(MA6, "MA6  = {w = 24,   l = 1,    ng = 12}"))
    moved = spec.set_variable(spec.load(path), "output_ratio", 4)
    assert moved["point"]["bias"]["MA6"] == {"w": 16, "l": 1, "ng": 8}


@pytest.mark.parametrize("name, value, device, size", [
    ("m1_width_um", 20, "M1", "w"),
    ("m1_length_um", 0.13, "M1", "l"),
    ("nx", 8, "Q1", "nx"),
])
def test_set_direct_size(name, value, device, size):
    moved = spec.set_variable(spec.load(SPEC), name, value)
    group = "core" if device in moved["point"]["core"] else "bias"
    assert moved["point"][group][device][size] == value


@pytest.mark.parametrize("name, value, key, reason", [
    ("output_ratio", 2.5, "variables.output_ratio", "grid"),
    ("output_ratio", 9, "variables.output_ratio", "above"),
    ("output_ratio", 0, "variables.output_ratio", "below"),
    ("output_ratio", "4", "variables.output_ratio", "number"),
    ("output_ratio", True, "variables.output_ratio", "number"),
    ("rb_ohm", 80, "variables.rb_ohm", "seed input"),
    ("colour", 1, "variables.colour", "unknown"),
])
def test_set_variable_fails(name, value, key, reason):
    with pytest.raises(spec.SpecError) as caught:
        spec.set_variable(spec.load(SPEC), name, value)
    assert caught.value.key == key and reason in caught.value.reason


def test_set_ratio_past_the_device_limit(tmp_path):
    path = variant(tmp_path, "MA4  = {w = 4,    l = 2,    ng = 1}", "MA4  = {w = 40,   l = 2,    ng = 4}")
    path.write_text(path.read_text().replace(MA6, "MA6  = {w = 120,  l = 2,    ng = 12}"))
    with pytest.raises(spec.SpecError) as caught:
        spec.set_variable(spec.load(path), "output_ratio", 6)
    assert caught.value.key == "point.bias.MA6.w" and "above" in caught.value.reason


def test_set_ratio_to_part_of_a_finger(tmp_path):
    path = variant(tmp_path, "max = 8,    step = 1,    seed = 3,", "max = 8,    step = 0.5,  seed = 3,")
    with pytest.raises(spec.SpecError) as caught:
        spec.set_variable(spec.load(path), "output_ratio", 2.5)
    assert caught.value.key == "point.bias.MA6.ng" and "whole number" in caught.value.reason


# ---------------------------------------------------------------------------
# PDK_ROOT
# ---------------------------------------------------------------------------
def test_kits_root_reads_the_environment(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert spec.kits_root() == tmp_path


@pytest.mark.parametrize("value", [None, "", "  "])
def test_pdk_root_unset_or_empty(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(spec.KitError, match="PDK_ROOT"):
        spec.kits_root()
    error = error_of(SPEC)
    assert error.key == "kit" and "PDK_ROOT" in error.reason


def test_pdk_root_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spec.KitError, match="ihp-sg13g2 is not under PDK_ROOT"):
        spec.kits_root()
    error = error_of(SPEC)
    assert error.key == "kit" and "PDK_ROOT" in error.reason and "ihp-sg13g2" in error.reason


def test_kit_name_not_under_pdk_root():
    with pytest.raises(spec.KitError, match="nokit is not under PDK_ROOT"):
        spec.kits_root("nokit")


@pytest.mark.parametrize("empty_folder", [False, True])
def test_render_without_the_kit_prints_one_line(tmp_path, monkeypatch, capsys, empty_folder):
    if empty_folder:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    else:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    code = cli.main(["render", str(SPEC), "--out", str(tmp_path / "out")])
    message = capsys.readouterr().err.strip()
    assert code != 0
    assert len(message.splitlines()) == 1 and "PDK_ROOT" in message
    assert not (tmp_path / "out").exists()
