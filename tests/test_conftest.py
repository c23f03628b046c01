# ---------------------------------------------------------------------------
# test_conftest.py: listed misses fail only by assertion
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

CONFTEST = Path(__file__).resolve().parent / "conftest.py"

TESTS = """\
def test_short_of_its_limit():
    assert 60.7 > 75 * 0.9


def test_without_its_built_file():
    open("no/such/file")


def test_met():
    assert 75 > 75 * 0.9
"""

MARKING = f"""\
import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("project_conftest", {str(CONFTEST)!r})
project = importlib.util.module_from_spec(spec)
spec.loader.exec_module(project)


def pytest_collection_modifyitems(config, items):
    project.mark_listed_misses(items, Path(__file__).parent / "pending")
"""

PENDING = """\
# misses of the listed tests
khoret:tests:test_listed.py::test_short_of_its_limit      the resistance is short of its limit
khoret:tests:test_listed.py::test_without_its_built_file  the built file is not made yet
khoret:tests:test_listed.py::test_met                     the row is met now
"""


def run_listed(folder, name, pending=PENDING):
    (folder / "conftest.py").write_text(MARKING)
    if pending is not None:
        (folder / "pending").write_text(pending)
    (folder / "test_listed.py").write_text(TESTS)
    return subprocess.run([sys.executable, "-m", "pytest", "-p", "no:cacheprovider", f"test_listed.py::{name}"],
                          cwd=folder, capture_output=True, text=True)


@pytest.mark.parametrize("name, code, outcome", [
    ("test_short_of_its_limit", 0, "1 xfailed"),
    ("test_without_its_built_file", 1, "1 failed"),
    ("test_met", 1, "1 failed"),
])
def test_listed_miss(tmp_path, name, code, outcome):
    result = run_listed(tmp_path, name)
    assert result.returncode == code, result.stdout + result.stderr
    assert outcome in result.stdout.splitlines()[-1]


def test_crash_is_reported_as_itself(tmp_path):
    result = run_listed(tmp_path, "test_without_its_built_file")
    assert "FileNotFoundError" in result.stdout
    assert "XPASS" not in result.stdout


def test_pass_is_reported_as_strict(tmp_path):
    result = run_listed(tmp_path, "test_met")
    assert "XPASS(strict)" in result.stdout


def test_unlisted_test_is_not_marked(tmp_path):
    result = run_listed(tmp_path, "test_short_of_its_limit", PENDING.replace("test_short_of_its_limit", "test_other"))
    assert result.returncode == 1
    assert "1 failed" in result.stdout.splitlines()[-1]


def test_missing_pending_file_stops_the_run(tmp_path):
    result = run_listed(tmp_path, "test_short_of_its_limit", pending=None)
    assert result.returncode not in (0, 1)
    assert "pending" in result.stdout + result.stderr
