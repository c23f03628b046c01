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


def mark_listed_misses(items, path=PENDING):
    """Mark each listed test as a strict expected failure by assertion."""
    misses = listed_misses(path)
    for item in items:
        test_id = item.nodeid.split("/")[-1]
        if test_id not in misses:
            continue
        # Take only an AssertionError as the miss, so that a crash such as a
        # missing built file fails the run. strict fails a miss that passes.
        marker = pytest.mark.xfail(reason=f"listed miss: {misses[test_id]}", raises=AssertionError, strict=True)
        item.add_marker(marker)


def pytest_collection_modifyitems(config, items):
    mark_listed_misses(items)
