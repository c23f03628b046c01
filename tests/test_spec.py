# ---------------------------------------------------------------------------
# test_spec.py: spec file reading and its errors
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from khoret import spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "lna24.toml"


def variant(tmp_path, old, new, count=1):
    text = SPEC.read_text()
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
    error = error_of(variant(tmp_path, "CG   = {w = 25,   l = 25}\n", ""))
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
    ("M1   = {w = 30,   l = 0.35, ng = 15}", "M1   = {w = 30,   l = 0.12, ng = 15}", "point.core.M1.l"),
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
    error = error_of(variant(tmp_path, "M1   = {w = 30,", "M1   = {w = 41,"))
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
