# ---------------------------------------------------------------------------
# test_crossings.py: cases, figures and verdict of the crossings study
# ---------------------------------------------------------------------------
import math
import os
import re
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from khoret import crossings, engine
from khoret.crossings import CASES, Case, CrossingsError

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "lna24.limits.toml"
CONFIG = ROOT / "signoff" / "lna24.toml"
VALUES = Path(__file__).resolve().parent / "cases" / "crossings" / "values.csv"

RUN_CASES = {"ff_hot_1v08", "ss_hot"}


@pytest.fixture(scope="module")
def limits():
    return crossings.read_limits(LIMITS)


@pytest.fixture(scope="module")
def locked(limits):
    return crossings.locked_corners(limits)


@pytest.fixture(scope="module")
def rows(limits):
    return crossings.rows_by_figure(limits)


def case(name):
    (found,) = crossings.select([name])
    return found


def replaced(tmp_path, old, new, source=VALUES):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


# ---------------------------------------------------------------------------
# Corners of the cases
# ---------------------------------------------------------------------------
# process, res, cap, hbt, vdd, temp, tm2_sheet, via_cut, metal_sheet
EXPECTED = {
    "ss_cold":                  ("ss", "wcs", "wcs", "wcs", 1.2,  -40, 0.0145,        20, 0.103),
    "ss_hot":                   ("ss", "wcs", "wcs", "wcs", 1.2,  125, 0.0145,        20, 0.103),
    "ff_hot_1v08":              ("ff", "bcs", "bcs", "bcs", 1.08, 125, 0.0075,        5,  0.073),
    "ff_hot_1v14":              ("ff", "bcs", "bcs", "bcs", 1.14, 125, 0.0075,        5,  0.073),
    "ss_low_passives_hot":      ("ss", "bcs", "bcs", "wcs", 1.2,  125, 0.0075,        5,  0.073),
    "ff_high_passives_cold":    ("ff", "wcs", "wcs", "bcs", 1.2,  -40, 0.0145,        20, 0.103),
    "tt_low_passives_hot":      ("tt", "bcs", "bcs", "typ", 1.2,  125, 0.0075,        5,  0.073),
    "tt_high_passives_cold":    ("tt", "wcs", "wcs", "typ", 1.2,  -40, 0.0145,        20, 0.103),
    "ss_fast_hbt_hot":          ("ss", "wcs", "wcs", "bcs", 1.2,  125, 0.0145,        20, 0.103),
    "ff_slow_hbt_cold":         ("ff", "bcs", "bcs", "wcs", 1.2,  -40, 0.0075,        5,  0.073),
    "ff_cold_high_q_high_rppd": ("ff", "wcs", "bcs", "bcs", 1.2,  -40, 0.0075 / 1.5,  5,  0.073),
    "ff_cold_low_k_high_q":     ("ff", "bcs", "bcs", "bcs", 1.2,  -40, 0.0075 / 1.5,  5,  0.073),
    "ss_hot_high_k_low_q":      ("ss", "wcs", "wcs", "wcs", 1.2,  125, 0.0145 / 0.7,  20, 0.103),
}


@pytest.mark.parametrize("name", EXPECTED)
def test_case_builds_its_corner(locked, name):
    built = crossings.corner(case(name), locked, "ihp-sg13g2")
    process, res, cap, hbt, vdd, temp, sheet, via, metal = EXPECTED[name]
    assert (built["process"], built["res"], built["cap"], built["hbt"]) == (process, res, cap, hbt)
    assert (built["vdd"], built["temp"]) == (vdd, temp)
    assert built["params"]["tm2_sheet"] == pytest.approx(sheet, rel=1e-12)
    assert (built["params"]["via_cut"], built["params"]["metal_sheet"]) == (via, metal)

    # the source, load and frequencies are the transistor corner's
    own = locked[case(name).transistors]["params"]
    for key, value in own.items():
        if key not in crossings.PASSIVE_PARAMS:
            assert built["params"][key] == value


def test_locked_corners_are_left_as_they_are(locked):
    before = {name: repr(entry) for name, entry in locked.items()}
    for entry in CASES:
        crossings.corner(entry, locked, "ihp-sg13g2")
    assert {name: repr(entry) for name, entry in locked.items()} == before


def test_every_case_is_named_once_and_in_the_range(limits, locked):
    names = [entry.name for entry in CASES]
    assert len(set(names)) == len(names)
    assert not set(names) & set(locked)
    temps = [temp for row in limits["spec"] for temp in row.get("at", {}).get("temp", [])]
    for entry in CASES:
        assert min(temps) <= entry.temp <= max(temps), entry.name


def test_stated_k_and_q_pairs_are_all_there():
    pairs = {(entry.transistors, entry.temp, entry.k, entry.q) for entry in CASES if entry.k is not None}
    assert pairs == {(corner, temp, k, q) for corner, temp in (("ff", -40), ("ss", 125))
                     for k in (0.6, 0.8) for q in (0.7, 1.5)}


def test_ton_and_off_run_where_asked():
    groups = crossings.plan(CASES)
    assert [[entry.name for entry in members] for key, members in groups.items() if key[2] == ("ton",)] == [["ss_cold"]]
    assert [[entry.name for entry in members] for key, members in groups.items() if key[2] == ("off",)] == \
        [["ff_high_passives_hot"]]
    for (k, temp, benches), members in groups.items():
        assert all(entry.k == k and entry.temp == temp for entry in members)


def test_unknown_case_fails(capsys, monkeypatch):
    with pytest.raises(CrossingsError, match="no case named nocase"):
        crossings.select(["ss_cold", "nocase"])
    monkeypatch.chdir(ROOT)
    assert crossings.main(["--list", "--case", "nocase"]) == 1
    assert "no case named nocase" in capsys.readouterr().err
    assert crossings.main(["--probe", "nocase"]) == 1
    assert "no case named nocase" in capsys.readouterr().err


def test_unknown_kit_fails(tmp_path, locked):
    path = tmp_path / "limits.toml"
    text = LIMITS.read_text()
    assert 'kit  = "ihp-sg13g2"' in text
    path.write_text(text.replace('kit  = "ihp-sg13g2"', 'kit  = "nokit"'))
    with pytest.raises(CrossingsError, match="not kit 'nokit'"):
        crossings.read_limits(path)
    with pytest.raises(CrossingsError, match="not kit 'nokit'"):
        crossings.corner(case("ss_cold"), locked, "nokit")


@pytest.mark.parametrize("change, match", [
    ({"transistors": "nocorner"}, "no locked corner nocorner"),
    ({"hbt": "fast"}, "hbt 'fast' is not a section"),
    ({"res": "low"}, "res 'low' is not a section"),
    ({"q": 0}, "is not above 0"),
])
def test_garbled_case_fails(locked, change, match):
    with pytest.raises(CrossingsError, match=match):
        crossings.corner(replace(case("ss_cold"), **change), locked, "ihp-sg13g2")


def test_unknown_bench_fails():
    with pytest.raises(CrossingsError, match="no bench iip4"):
        crossings.plan([Case("ss_cold", "ss", "ss", -40, more=("iip4",))])


# ---------------------------------------------------------------------------
# Scratch files
# ---------------------------------------------------------------------------
def test_scratch_limits_add_the_cases_to_the_locked_text(locked):
    built = [crossings.corner(entry, locked, "ihp-sg13g2") for entry in CASES]
    text = crossings.scratch_limits(LIMITS.read_text(), built)
    assert text.startswith(LIMITS.read_text().rstrip("\n"))
    data = tomllib.loads(text)
    assert [entry["name"] for entry in data["corner"]] == [*locked, *(entry.name for entry in CASES)]
    assert data["spec"] == tomllib.loads(LIMITS.read_text())["spec"]


def test_scratch_limits_read_as_engine_corners(tmp_path, locked):
    built = [crossings.corner(entry, locked, "ihp-sg13g2") for entry in CASES]
    path = tmp_path / "limits.toml"
    path.write_text(crossings.scratch_limits(LIMITS.read_text(), built))
    corners = engine.corners(path)
    assert corners["ff_cold_high_q_high_rppd"]["params"]["tm2_sheet"] == pytest.approx(0.005)
    assert corners["ff_hot_1v08"]["vdd"] == 1.08


def test_scratch_config_takes_the_model_as_a_variable():
    config = tomllib.loads(CONFIG.read_text())
    data = tomllib.loads(crossings.scratch_config(config, Path("build/crossings/lna24.limits.toml"), ["dc", "sp"]))
    assert data["include"] == "build/crossings/lna24.limits.toml"
    assert data["vars"]["netlist"] == "build/extracted/lna24.spice"
    assert data["vars"]["model"] == "build/models/transformer.spice"
    assert data["spice"]["include"] == ["$model"]
    assert [bench["name"] for bench in data["bench"]] == ["dc", "sp"]
    assert data["bench"][1] == next(bench for bench in config["bench"] if bench["name"] == "sp")
    assert "fault" not in data
    with pytest.raises(CrossingsError, match="no bench iip4"):
        crossings.scratch_config(config, Path("limits.toml"), ["dc", "iip4"])


def test_scratch_config_without_the_model_fails():
    config = tomllib.loads(CONFIG.read_text())
    config["spice"]["include"] = ["build/models/other.spice"]
    with pytest.raises(CrossingsError, match="does not include build/models/transformer.spice"):
        crossings.scratch_config(config, Path("limits.toml"), ["dc"])


# ---------------------------------------------------------------------------
# Judging against the limits
# ---------------------------------------------------------------------------
def limit_cases():
    rows = crossings.rows_by_figure(crossings.read_limits(LIMITS))
    found = []
    for figure, row in rows.items():
        for side in ("min", "max"):
            if side in row:
                found.append((figure, side))
    return found


@pytest.mark.parametrize("figure, side", limit_cases())
def test_just_past_a_limit_is_a_miss_and_just_inside_is_not(rows, figure, side):
    row = rows[figure]
    step = 1e-6 * max(1.0, abs(row[side]))
    past, inside = (row[side] - step, row[side] + step) if side == "min" else (row[side] + step, row[side] - step)
    assert [miss.row for miss in crossings.judge({figure: past}, rows)] == [row["name"]]
    assert crossings.judge({figure: inside}, rows) == []
    assert crossings.judge({figure: row[side]}, rows) == []


def test_every_figure_of_the_table_has_a_row(rows):
    for figure, _, _ in crossings.COLUMNS:
        assert figure in rows


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_right_end_in_either_order(rows, order):
    gains = [(12.9, "a"), (12.1, "b"), (13.4, "c")][::order]
    currents = [(250.0, "a"), (310.0, "b"), (290.0, "c")][::order]
    assert crossings.worst(gains, rows["ac.gain_db"]) == (12.1, "b")
    assert crossings.worst(currents, rows["dc.idd_ua"]) == (310.0, "b")


@pytest.mark.parametrize("value", [math.nan, math.inf, "12.1", None])
def test_worst_refuses_a_value_that_is_not_finite(rows, value):
    with pytest.raises(CrossingsError, match="not a finite number"):
        crossings.worst([(12.9, "a"), (value, "b")], rows["ac.gain_db"])
    with pytest.raises(CrossingsError, match="no value"):
        crossings.worst([], rows["ac.gain_db"])


# ---------------------------------------------------------------------------
# Figures of a run
# ---------------------------------------------------------------------------
def figures_of(path, rows, name="ff_hot_1v08"):
    values, problems = crossings.read_values(path, 125.0, RUN_CASES)
    return crossings.collect(case(name), rows, values, problems)


def test_recorded_run_gives_every_figure(rows):
    figures, failures = figures_of(VALUES, rows)
    assert failures == []
    assert figures == {"dc.idd_ua": 342.315, "ac.gain_db": 16.0399, "noise.nf_db": 3.84561,
                       "sp.s11_db": -14.0237, "sp.k_min": 1.60308, "sp.delta_max": 0.810176}
    assert [miss.row for miss in crossings.judge(figures, rows)] == ["supply_current"]


@pytest.mark.parametrize("old, new, message", [
    ("gain,ff_hot_1v08 temp=125.0,16.0399,dB,layout\n", "", "no gain (ac.gain_db)"),
    ("gain,ff_hot_1v08 temp=125.0,16.0399", "gain,ff_hot_1v08 temp=125.0,16.0x", "gain = '16.0x' is not a number"),
    ("gain,ff_hot_1v08 temp=125.0,16.0399", "gain,ff_hot_1v08 temp=125.0,", "gain = '' is not a number"),
    ("gain,ff_hot_1v08 temp=125.0,16.0399", "gain,ff_hot_1v08 temp=125.0,nan", "gain = nan is not finite"),
    ("gain,ff_hot_1v08 temp=125.0,16.0399", "gain,ff_hot_1v08 temp=125.0,-inf", "gain = -inf is not finite"),
    ("gain,ff_hot_1v08 temp=125.0,16.0399,dB,layout\n",
     "gain,ff_hot_1v08 temp=125.0,16.0399,dB,layout\ngain,ff_hot_1v08 temp=125.0,16.1,dB,layout\n", "appears twice"),
    ("gain,ff_hot_1v08 temp=125.0,16.0399,dB,layout", "gain,ff_hot_1v08 temp=125.0,16.0399,dB,schematic",
     "not the extracted one"),
    ("gain,ff_hot_1v08 temp=125.0,16.0399,dB,", "gain,ff_hot_1v08 temp=125.0,16.0399,mdB,", "is in 'mdB', not 'dB'"),
])
def test_missing_or_garbled_figure_fails_its_case(tmp_path, rows, old, new, message):
    figures, failures = figures_of(replaced(tmp_path, old, new), rows)
    assert "ac.gain_db" not in figures
    assert any(message in failure for failure in failures), failures

    # the other case of the run keeps its figures
    _, others = figures_of(replaced(tmp_path, old, new), rows, "ss_hot")
    assert others == []


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist", "row,corner,value,unit,netlist", "no rows with the columns"),
    ("gain,ff_hot_1v08 temp=125.0,16.0399,dB,layout", "gain,ff_hot_1v08 temp=125.0,16.0399,dB", "do not match"),
    ("gain,ff_hot_1v08 temp=125.0,", "gain,ff_hot_1v08,", "can't read the point 'ff_hot_1v08'"),
    ("gain,ff_hot_1v08 temp=125.0,", "gain,ff_hot_1v08 temp=hot,", "can't read the temperature"),
    ("gain,ff_hot_1v08 temp=125.0,", "gain,ff_hot_1v08 temp=27.0,", "ran at 27 C, not 125 C"),
    ("gain,ff_hot_1v08 temp=125.0,", "gain,ff_hot temp=125.0,", "ff_hot is no case of this run"),
])
def test_garbled_file_fails_the_run(tmp_path, old, new, message):
    with pytest.raises(CrossingsError, match=re.escape(message)):
        crossings.read_values(replaced(tmp_path, old, new), 125.0, RUN_CASES)


def test_missing_or_empty_file_fails_the_run(tmp_path):
    with pytest.raises(CrossingsError, match="can't read"):
        crossings.read_values(tmp_path / "values.csv", 125.0, RUN_CASES)
    (tmp_path / "values.csv").write_text("")
    with pytest.raises(CrossingsError, match="no rows"):
        crossings.read_values(tmp_path / "values.csv", 125.0, RUN_CASES)


def test_failed_run_fails_its_cases_without_figures(rows):
    figures, failures = crossings.collect(case("ss_cold"), rows, {}, {}, ["ton run: signoff sim timed out"])
    assert figures == {}
    assert failures == ["ton run: signoff sim timed out"]


# ---------------------------------------------------------------------------
# Calls of signoff sim
# ---------------------------------------------------------------------------
# A stand-in for signoff on PATH, which copies the recorded values.csv into
# the --out folder, exits with the code it is given, or sleeps past the time-out.
STAND_IN = """#!/bin/sh
while [ $# -gt 0 ]; do
    if [ "$1" = "--out" ]; then out=$2; fi
    shift
done
case "$STAND_IN" in
    sleep) sleep 30 ;;
    exit*) echo "signoff: stand-in"; exit "${STAND_IN#exit}" ;;
esac
mkdir -p "$out/spec"
cp "$VALUES" "$out/spec/values.csv"
echo "row supply_current, missed"
exit 1
"""


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "signoff").write_text(STAND_IN)
    (folder / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setenv("VALUES", str(VALUES))
    return tmp_path


def call(folder):
    members = crossings.select(sorted(RUN_CASES))
    return crossings.simulate(Path("config.toml"), crossings.BENCHES, members, 125, Path("model.spice"),
                              folder / "runs" / "stated_k_125C")


def test_a_run_that_misses_a_row_is_read(stand_in, monkeypatch, rows):
    monkeypatch.setenv("STAND_IN", "")
    path = call(stand_in)
    values, problems = crossings.read_values(path, 125.0, RUN_CASES)
    assert problems == {} and values["ss_hot", "gain"] == (13.3371, "dB")
    log = (stand_in / "runs" / "stated_k_125C.log").read_text()
    assert "--corner ff_hot_1v08,ss_hot" in log and "--at temp=125" in log and "-j 3" in log


def test_a_run_that_ends_in_error_fails(stand_in, monkeypatch):
    monkeypatch.setenv("STAND_IN", "exit2")
    with pytest.raises(CrossingsError, match="exited with 2"):
        call(stand_in)


def test_an_old_values_file_is_not_read_again(stand_in, monkeypatch):
    monkeypatch.setenv("STAND_IN", "")
    path = call(stand_in)
    monkeypatch.setenv("STAND_IN", "exit0")
    assert call(stand_in) == path
    with pytest.raises(CrossingsError, match="can't read"):
        crossings.read_values(path, 125.0, RUN_CASES)


def test_a_run_past_its_time_fails(stand_in, monkeypatch):
    monkeypatch.setenv("STAND_IN", "sleep")
    monkeypatch.setattr(crossings, "TIMEOUT", 0.5)
    with pytest.raises(CrossingsError, match="timed out after 0.5 s"):
        call(stand_in)


# ---------------------------------------------------------------------------
# Table and verdict
# ---------------------------------------------------------------------------
def result(name, rows, figures, failures=()):
    entry = case(name)
    cells = {key: "-" for key in ("MOS", "HBT", "R", "C", "Wiring", "TM2", "Q", "k", "T", "Vdd")}
    return crossings.Result(entry, cells, figures, list(failures), crossings.judge(figures, rows))


MET = {"dc.idd_ua": 235.7, "ac.gain_db": 13.34, "noise.nf_db": 5.09, "sp.s11_db": -15.4, "sp.k_min": 1.81,
       "sp.delta_max": 0.75}


def test_table_prints_a_failed_figure_as_a_failure(rows):
    failed = {key: value for key, value in MET.items() if key != "sp.k_min"}
    text = crossings.case_table([result("ss_hot", rows, MET),
                                 result("ff_hot_1v08", rows, failed, ["no stability_k (sp.k_min)"])], {})
    lines = {line.split()[0]: line for line in text.splitlines() if line.split()[0] in ("ss_hot", "ff_hot_1v08")}
    assert "1.810" in lines["ss_hot"] and lines["ss_hot"].endswith("none")
    assert "failed" in lines["ff_hot_1v08"] and "FAILED no stability_k" in lines["ff_hot_1v08"]


def test_table_leaves_benches_not_run_empty(rows):
    text = crossings.case_table([result("ss_cold", rows, {**MET, "ton.ton_us": 0.218})], {})
    line = next(line for line in text.splitlines() if line.startswith("ss_cold"))
    assert "0.218" in line and "--" in line


def test_verdict_asks_for_a_listed_row(rows):
    missed = result("ff_hot_1v08", rows, {**MET, "dc.idd_ua": 342.3})
    met = result("ss_hot", rows, MET)
    failed = result("ss_cold", rows, {}, ["no supply_current (dc.idd_ua)"])

    assert crossings.verdict([met], {}) == []
    assert "has no row khoret:crossings:ff_hot_1v08" in crossings.verdict([missed], {})[0]
    assert crossings.verdict([missed], {"ff_hot_1v08": "the bias"}) == []
    assert "must go" in crossings.verdict([met], {"ss_hot": "the bias"})[0]
    assert "ss_cold failed" in crossings.verdict([failed], {"ss_cold": "listed"})[0]


def test_stretch_miss_is_marked_as_stretch(rows):
    missed = result("ff_high_passives_hot", rows, {**MET, "off.ioff_na": 50.5})
    assert [miss.text for miss in missed.misses] == ["off_current (stretch) 50.5 nA, at most 50"]
    assert [miss.stretch for miss in missed.misses] == [True]
    line = next(line for line in crossings.case_table([missed], {"ff_high_passives_hot": "leak"}).splitlines()
                if line.startswith("ff_high_passives_hot"))
    assert line.endswith("off_current (stretch) 50.5 nA, at most 50 (listed)")


def test_stretch_miss_needs_a_listed_row(rows):
    limit = rows["off.ioff_na"]["max"]
    step = 1e-6 * limit
    past = result("ff_high_passives_hot", rows, {**MET, "off.ioff_na": limit + step})
    inside = result("ff_high_passives_hot", rows, {**MET, "off.ioff_na": limit - step})

    problems = crossings.verdict([past], {})
    assert len(problems) == 1
    assert "has no row khoret:crossings:ff_high_passives_hot" in problems[0]
    assert crossings.verdict([past], {"ff_high_passives_hot": "gate leak"}) == []
    assert crossings.verdict([inside], {}) == []


def test_row_of_a_case_that_meets_every_row_with_stretch_is_stale(rows):
    limit = rows["off.ioff_na"]["max"]
    met = result("ff_high_passives_hot", rows, {**MET, "off.ioff_na": limit - 1e-6 * limit})
    assert met.misses == []
    problems = crossings.verdict([met], {"ff_high_passives_hot": "gate leak"})
    assert len(problems) == 1 and "must go" in problems[0]


def test_summary_counts_a_stretch_miss(rows, monkeypatch, capsys):
    missed = result("ff_high_passives_hot", rows, {**MET, "off.ioff_na": 74.97})
    met = result("ss_hot", rows, MET)
    monkeypatch.setattr(crossings, "study", lambda names: ([missed, met], crossings.verdict([missed, met], {})))
    assert crossings.main([]) == 1
    captured = capsys.readouterr()
    assert "2 cases, 1 meet every row, 1 miss a row, 0 failed" in captured.out
    assert "ff_high_passives_hot misses off_current" in captured.err


def test_pending_rows_are_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\nkhoret:crossings:ff_hot_1v08  the bias follows temperature\n"
                    "khoret:tests:test_a.py::test_b  other\n")
    assert crossings.listed(path) == {"ff_hot_1v08": "the bias follows temperature"}
    path.write_text("khoret:crossings:nocase  a reason\n")
    with pytest.raises(CrossingsError, match="no case named nocase"):
        crossings.listed(path)
    path.write_text("khoret:crossings:ss_hot\n")
    with pytest.raises(CrossingsError, match="has no reason"):
        crossings.listed(path)


def test_project_pending_list_reads():
    crossings.listed(ROOT / "signoff" / "pending")


# ---------------------------------------------------------------------------
# Probes
# ---------------------------------------------------------------------------
MODEL_LINES = """rprimary    LA         primary    rwinding  r={5.79565*tm2_sheet/0.0145}
rsecondary  LC         secondary  rwinding  r={13.4806*tm2_sheet/0.0145}
"""


def test_one_winding_back_scales_that_winding_alone():
    text = crossings.one_winding_back(MODEL_LINES, "rprimary", 1.5)
    assert "r={1.5*5.79565*tm2_sheet/0.0145}" in text
    assert "r={13.4806*tm2_sheet/0.0145}" in text
    with pytest.raises(CrossingsError, match="no single rtertiary"):
        crossings.one_winding_back(MODEL_LINES, "rtertiary", 1.5)


def test_shorter_rdq_changes_that_resistor_alone():
    text = "X8 rf_out__n1 g__n8 vss__t18 rppd l=45u w=0.5u\nX40 xcore_s__n0 vss__t21 vss__t20 rppd l=12u w=0.5u\n"
    shorter = crossings.shorter_rdq(text, 0.5)
    assert "X40 xcore_s__n0 vss__t21 vss__t20 rppd l=6u w=0.5u" in shorter
    assert "X8 rf_out__n1 g__n8 vss__t18 rppd l=45u w=0.5u" in shorter
    with pytest.raises(CrossingsError, match="holds 0 rppd"):
        crossings.shorter_rdq(text.splitlines()[0] + "\n", 0.5)


def test_probe_deck_adds_its_lines_before_endc(tmp_path):
    bench = tmp_path / "sp.sp"
    bench.write_text("title\n.control\nrun\n.endc\n.end\n")
    lines = crossings.probe_deck(bench).splitlines()
    assert lines[-2:] == [".endc", ".end"]
    assert 'echo "f_k_min_ghz = $&f_k_min_ghz"' in lines
    bench.write_text("title\n.end\n")
    with pytest.raises(CrossingsError, match="0 .endc lines"):
        crossings.probe_deck(bench)


def test_variants_take_back_one_departure_at_a_time(locked):
    titles = [title for title, _ in crossings.variants(case("ff_cold_low_k_high_q"), locked, 0.7)]
    assert titles == ["as run", "Q x 1", "k 0.7"]
    titles = [title for title, _ in crossings.variants(case("ff_hot_1v08"), locked, 0.7)]
    assert titles == ["as run", "at -40 C", "at 1.2 V"]
    titles = [title for title, _ in crossings.variants(case("tt_low_passives_hot"), locked, 0.7)]
    assert titles == ["as run", "at 27 C", "passives of tt", "res typ alone"]


SCHEMATIC_LINES = """.subckt top a b en vdd vss
XCORE a b vdd vss core
XBIAS en b vdd vss bias
.ends top
.subckt core a b vdd vss
XQ1   b  a  e  vss  npn13G2  Nx=8
XM1   b  g  s  s    sg13_lv_pmos  w=12u l=0.13u ng=6
.ends core
.subckt bias en b vdd vss
XMA1A oa ref pa vss sg13_lv_nmos w=1u l=10u ng=1
XMA1B pa ref tail vss sg13_lv_nmos w=1u l=10u ng=1
XMC2  ng en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMEN  b  en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMEX  b  en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends bias
"""

EXTRACTED_LINES = """X1 xbias_oa__t5 xbias_ref__t3 xbias_pa__t1 vss__t33 sg13_lv_nmos ad=0.34p w=1u l=10u
X2 xbias_tail__t0 xbias_ref__t1 xbias_pa__t2 vss__t3 sg13_lv_nmos ad=0.34p w=1u l=10u
X3 xcore_s__t1 xcore_g__t3 b__t0 xcore_s__t2 sg13_lv_pmos w=2u l=0.13u
X4 b__t1 xcore_g__t3 xcore_s__t5 xcore_s__t2 sg13_lv_pmos w=2u l=0.13u
X5 xbias_ng__t1 en__t0 vss__t1 vss__t2 sg13_lv_nmos w=0.5u l=0.13u
X6 b__t2 en__t1 vss__t4 vss__t5 sg13_lv_nmos w=0.5u l=0.13u
X7 xbias_oa__t1 xbias_ref__t2 vss__t6 vss__t7 sg13_lv_nmos w=1u l=9u
X8 a__t0 xcore_b__t1 vss__t9 rppd l=20u w=0.5u
xcore_xq1 b__npn13G2_1_c a__npn13G2_1_b xcore_e__npn13G2_1_e vss npn13G2 Nx=8
"""


def test_schematic_names_name_each_extracted_device():
    names = crossings.schematic_names(SCHEMATIC_LINES)
    devices = crossings.extracted_devices(EXTRACTED_LINES)
    found = [names.get(crossings.device_key(kind, nets, length), instance)
             for instance, kind, nets, length in devices]

    # MEN and MEX share their key, and X7 has no schematic device
    assert found == ["MA1A", "MA1B", "M1", "M1", "MC2", "X6", "X7", "Q1"]


def test_extracted_netlist_without_mos_fails():
    with pytest.raises(CrossingsError, match="no MOS"):
        crossings.extracted_devices("X8 a__t0 b__t1 vss__t9 rppd l=20u w=0.5u\n")


def test_off_probe_reads_gate_and_channel_of_each_device():
    devices = crossings.extracted_devices(EXTRACTED_LINES)
    lines = crossings.off_probe_lines(devices).splitlines()
    assert lines[1:3] == ["alter @Ven[dc] = 0", "op"]
    assert "let ig_x3 = @n.xdut.x3.nsg13_lv_pmos[ige]" in lines
    assert "let ich_x3 = @n.xdut.x3.nsg13_lv_pmos[ids]" in lines
    assert 'echo "ig_x3 = $&ig_x3"' in lines
    assert "let ig_xcore_xq1 = @q.xdut.xcore_xq1.qnpn13g2[ib]" in lines
    assert "let ich_xcore_xq1 = @q.xdut.xcore_xq1.qnpn13g2[ic]" in lines
    assert not any("x8" in line for line in lines)


def test_leaks_sum_the_fingers_and_the_gate_nets():
    devices = crossings.extracted_devices(EXTRACTED_LINES)
    names = crossings.schematic_names(SCHEMATIC_LINES)
    figures = {f"off.{figure}_{instance.lower()}": 0.0 for instance, _, _, _ in devices for figure in ("ig", "ich")}
    figures.update({"off.ig_x1": 15e-9, "off.ig_x2": 14e-9, "off.ich_x3": -2e-9, "off.ich_x4": 3e-9})
    by_device, by_gate = crossings.leaks(figures, devices, names)
    assert by_device["M1"]["channel"] == pytest.approx(5.0)
    assert by_device["MA1A"]["gate"] == pytest.approx(15.0)
    assert by_gate["xbias_ref"] == pytest.approx(29.0)
    del figures["off.ich_x4"]
    with pytest.raises(CrossingsError, match="printed no off.ich_x4"):
        crossings.leaks(figures, devices, names)

