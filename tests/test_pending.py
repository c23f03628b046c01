# ---------------------------------------------------------------------------
# test_pending.py: unbuilt rows name parts that do not exist
# ---------------------------------------------------------------------------
import tomllib
from pathlib import Path

import pytest

from khoret import cli

ROOT = Path(__file__).resolve().parents[1]
PENDING = ROOT / "signoff" / "pending"
VIEWS = {"symbol": "views/lna24.sym", "lef": "views/lna24.lef", "verilog_a": "views/lna24.va",
         "datasheet": "doc/datasheet.rst"}


def rows(path=PENDING):
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise ValueError(f"{path}:{number}: {key} has no reason")
        found.append((key, reason.strip()))
    return found


def commands():
    parser = cli.build_parser()
    return set(parser._subparsers._group_actions[0].choices)


def faults(config=ROOT / "signoff" / "lna24.toml"):
    data = tomllib.loads(config.read_text())
    return {entry.get("name") or Path(entry.get("patch", "")).stem for entry in data.get("fault", [])}


def exists(kind, name):
    """Whether the part that an unbuilt row names is there."""
    if kind == "cell":
        return (ROOT / "cells" / f"{name}.spice.j2").exists()
    if kind == "bench":
        return (ROOT / "benches" / f"{name}.sp.j2").exists()
    if kind == "fault":
        return name in faults()
    if kind == "command":
        return name in commands()
    if kind == "view":
        return (ROOT / VIEWS[name]).exists()
    if kind == "study":
        return (ROOT / "doc" / f"{name}.rst").exists()
    raise ValueError(f"unbuilt row of unknown kind {kind}")


def test_every_row_has_a_reason():
    assert rows()


@pytest.mark.parametrize("key", [key for key, _ in rows() if key.startswith("unbuilt:")])
def test_unbuilt_part_does_not_exist(key):
    _, kind, name = key.split(":", 2)
    assert "*" not in name, f"{key} must name one part"
    assert not exists(kind, name), f"{key} is listed as unbuilt, but it exists"


def test_built_parts_are_seen():
    assert exists("bench", "ac")
    assert exists("cell", "lna24")
    assert exists("command", "render")


def test_unknown_kind_fails():
    with pytest.raises(ValueError, match="unknown kind"):
        exists("gizmo", "lna24")


def test_row_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("unbuilt:bench:ton\n")
    with pytest.raises(ValueError, match="no reason"):
        rows(path)
