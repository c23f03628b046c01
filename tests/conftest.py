# ---------------------------------------------------------------------------
# conftest.py: listed misses from signoff/pending
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PENDING = ROOT / "signoff" / "pending"


def listed_misses(path=PENDING):
    """Test ids of the rows khoret:tests:ID, with their reasons."""
    misses = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if key.startswith("khoret:tests:"):
            misses[key[len("khoret:tests:"):]] = reason.strip()
    return misses


def pytest_collection_modifyitems(config, items):
    misses = listed_misses()
    for item in items:
        test_id = item.nodeid.split("/")[-1]
        if test_id in misses:
            # strict, so that a miss that starts to pass must leave the list
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {misses[test_id]}", strict=True))
