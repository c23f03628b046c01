# ---------------------------------------------------------------------------
# test_engine.py: corners, decks, figures and failures of ngspice runs
# ---------------------------------------------------------------------------
import re
import tempfile
from pathlib import Path

import pytest

from khoret import engine

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "lna24.limits.toml"

CORNER = """
[[corner]]
name    = "tt"
process = "tt"
res     = "typ"
cap     = "typ"
hbt     = "typ"
vdd     = 1.2
temp    = 27
"""


def probe(*lines):
    """A resistor deck with lines added to its netlist, which prints k = 1.25."""
    return "\n".join(["probe", "Vsupply a 0 1", "Rload a 0 1k", *lines, ".control", "op", "let k = 1.25",
                      'echo "k = $&k"', ".endc", ".end"]) + "\n"


def control(*lines):
    """A resistor deck whose control section runs op and then lines."""
    return "\n".join(["probe", "Vsupply a 0 1", "Rload a 0 1k", ".control", "op", *lines, ".endc", ".end"]) + "\n"


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
def test_corners_of_the_limits_file():
    found = engine.corners(LIMITS)
    assert list(found) == ["tt", "ss", "ff", "ss_lowres", "ff_highres"]
    assert [found[name]["temp"] for name in found] == [27, 125, -40, 125, -40]
    assert all({"tm2_sheet", "via_cut", "metal_sheet"} <= set(corner["params"]) for corner in found.values())


@pytest.mark.parametrize("text, match", [
    (None,                                    "can't read the corners"),
    ("[[corner]\nname = 'tt'\n",              "can't read the corners"),
    ("kind = 'analog'\n",                     "no \\[\\[corner\\]\\] entries"),
    ("corner = []\n",                         "no \\[\\[corner\\]\\] entries"),
    ("corner = 3\n",                          "array of tables"),
    ("corner = ['tt']\n",                     "array of tables"),
    (CORNER.replace('name    = "tt"\n', ""),  "corner 1 has no name"),
    (CORNER.replace("temp    = 27\n", ""),    "corner 1 has no temp"),
    (CORNER + CORNER,                         "corner tt is given twice"),
], ids=["missing", "garbled", "no_corners", "empty_array", "not_an_array", "not_tables", "no_name", "no_temp",
        "twice"])
def test_bad_limits_file_fails(tmp_path, text, match):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(engine.SimulationError, match=match):
        engine.corners(path)


def test_one_corner_is_read(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(CORNER)
    assert engine.corners(path)["tt"]["hbt"] == "typ"


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def test_deck_header(tmp_path):
    corner = engine.corners(LIMITS)["ss"]
    models = engine.kit_folder() / "models"
    includes = [tmp_path / "transformer.spice", tmp_path / "lna24.spice"]

    text = engine.deck("lna24 dc bench\nRload a 0 1k\n.end\n", corner, includes)
    assert text.splitlines() == [
        "* ss, 1.2 V, 125 C",
        f".lib {models / 'cornerMOSlv.lib'} mos_ss",
        f".lib {models / 'cornerRES.lib'} res_wcs",
        f".lib {models / 'cornerCAP.lib'} cap_wcs",
        f".lib {models / 'cornerHBT.lib'} hbt_wcs",
        ".temp 125",
        ".param vdd=1.2",
        ".param rsource=50",
        ".param cload=1e-13",
        ".param fcenter=2440000000.0",
        ".param fband_low=2400000000.0",
        ".param fband_high=2480000000.0",
        ".param fstab_low=1000000000.0",
        ".param fstab_high=10000000000.0",
        ".param tm2_sheet=0.0145",
        ".param via_cut=20",
        ".param metal_sheet=0.103",
        f".include {includes[0]}",
        f".include {includes[1]}",
        "Rload a 0 1k",
        ".end",
    ]

    # every section named is one of the kit's
    for line in text.splitlines()[1:5]:
        _, library, section = line.split()
        assert f".lib {section}\n" in Path(library).read_text().lower() + "\n"


@pytest.mark.parametrize("body", ["", "lna24 dc bench\n", "lna24 dc bench\n \n\n"], ids=["nothing", "title", "blank"])
def test_empty_deck_fails(body):
    with pytest.raises(engine.SimulationError, match="empty deck"):
        engine.deck(body, engine.corners(LIMITS)["tt"], [])


def test_deck_of_one_line_after_the_title():
    text = engine.deck("lna24 dc bench\n.end\n", engine.corners(LIMITS)["tt"], [])
    assert text.splitlines()[-2:] == [".param metal_sheet=0.088", ".end"]


def test_empty_run_fails():
    with pytest.raises(engine.SimulationError, match="empty deck"):
        engine.run(" \n\n")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def test_figures_are_read():
    output = ("Circuit: * tt, 1.2 v, 27 c\n"
              "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
              "No. of Data Rows : 1801\n"
              " Reference value :  2.44000e+09\n"
              "k_min = 1.25\n"
              "  delta_max =  -5.0E-01  \n")
    assert engine.parse(output, ["k_min", "delta_max"]) == {"k_min": 1.25, "delta_max": -0.5}


REPORT = """Total analysis time (seconds) = 0.000164838
Total elapsed time (seconds) = 0.006
Total DRAM available = 24103.809 MB.
Maximum ngspice program size =   16.809 MB.
Shared ngspice pages =    8.969 MB.
Stack = 0 bytes.
Library pages =    1.883 MB.
"""


def test_resource_report_is_no_figure():
    assert engine.parse("gain_db = 13.5\n" + REPORT, ["gain_db"]) == {"gain_db": 13.5}


@pytest.mark.parametrize("line", ["Stack = 0 kbytes.", "Stack = 0 bytes", "stack_size = 0 bytes."])
def test_lines_near_the_report_fail(line):
    with pytest.raises(engine.SimulationError, match="is not a number"):
        engine.parse(line + "\n")


@pytest.mark.spice
def test_run_with_operating_point_card(tmp_path):
    deck = "op card\nr1 a 0 1k\nv1 a 0 1\n.op\n.control\nrun\nlet current_ma = -1e3*i(v1)\necho \"current_ma = $&current_ma\"\n.endc\n.end\n"
    assert engine.run(deck, tmp_path, names=["current_ma"]) == {"current_ma": pytest.approx(1.0)}


@pytest.mark.parametrize("text", ["1.7976931348623157e+308", "-1.7976931348623157e+308", "1.79769E+308"],
                         ids=["largest", "least", "largest_printed"])
def test_largest_finite_figure_passes(text):
    assert engine.parse(f"k_min = {text}\n") == {"k_min": float(text)}


@pytest.mark.parametrize("text", ["INF", "-INF", "NAN", "-NAN", "1.7976931348623159e+308", "-1e309"],
                         ids=["inf", "minus_inf", "nan", "minus_nan", "past_largest", "past_least"])
def test_non_finite_figure_fails(text):
    with pytest.raises(engine.SimulationError, match=re.escape(f"k_min = {text} is not finite")):
        engine.parse(f"k_min = {text}\n")


@pytest.mark.parametrize("line", ["k_min = 1.2.5", "k_min = ", "k_min =", "k_min = 1.25 0.5", "k_min = 1.25,0.5",
                                  "k_min = 1.25dB"],
                         ids=["two_points", "blank", "nothing", "two_values", "complex", "unit"])
def test_garbled_figure_fails(line):
    with pytest.raises(engine.SimulationError, match="k_min = .* is not a number"):
        engine.parse(f"delta_max = 0.5\n{line}\n")


def test_repeated_figure_fails():
    with pytest.raises(engine.SimulationError, match="k_min is printed twice"):
        engine.parse("k_min = 1.25\nk_min = 1.5\n")


def test_missing_figure_fails():
    assert engine.parse("delta_max = 0.5\n") == {"delta_max": 0.5}
    with pytest.raises(engine.SimulationError, match="k_min not printed"):
        engine.parse("delta_max = 0.5\n", ["delta_max", "k_min"])


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
@pytest.mark.spice
def test_run_returns_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    assert engine.run(probe()) == {"k": 1.25}
    assert engine.run(probe(), tmp_path, names=("k",)) == {"k": 1.25}
    assert "k = 1.25" in (tmp_path / "run.out").read_text()


@pytest.mark.spice
def test_error_only_at_the_start_of_a_line(tmp_path):
    assert engine.run(control('echo "no Error in this line"', 'echo "k = 1"'), tmp_path / "word") == {"k": 1.0}
    with pytest.raises(engine.SimulationError, match="Error: planted"):
        engine.run(control('echo "  Error: planted"', 'echo "k = 1"'), tmp_path / "start")


@pytest.mark.spice
@pytest.mark.parametrize("deck, match", [
    (probe("Rbad a 0"),                             "not a valid resistor instance line"),
    (probe(".foo bar"),                             "exit code 1; .*unimplemented dot command '.foo'"),
    (probe("Rbad a 0 {nosuch}"),                    "exit code 1; ERROR: fatal error"),
    (probe("Qbad a a 0 nomodel"),                   "qbad a a 0 nomodel could not find a valid modelname"),
    (probe("Xbad a 0 nosub"),                       "unknown subckt"),
    (probe(".include nothere.spice"),               "Could not find include file"),
    (control("let k = v(nowhere)", 'echo "k = 1"'), "RHS \"v\\(nowhere\\)\" invalid"),
    (control("nosuch", 'echo "k = 1"'),             "nosuch: no such command available"),
    (control('echo "k = 1"', "quit 1"),             "exit code 1"),
], ids=["instance_without_value", "unknown_dot_command", "undefined_parameter", "undefined_model",
        "undefined_subcircuit", "missing_include", "undefined_node", "unknown_command", "quit"])
def test_failed_run_fails(tmp_path, deck, match):
    with pytest.raises(engine.SimulationError, match=match):
        engine.run(deck, tmp_path)


@pytest.mark.spice
@pytest.mark.parametrize("value, printed", [("1e300*1e300", "INF"), ("-1e300*1e300", "-INF"),
                                            ("1e300*1e300 - 1e300*1e300", "-NAN"),
                                            ("-(1e300*1e300 - 1e300*1e300)", "NAN")],
                         ids=["inf", "minus_inf", "minus_nan", "nan"])
def test_run_with_non_finite_figure_fails(tmp_path, value, printed):
    with pytest.raises(engine.SimulationError, match=f"k = {printed} is not finite"):
        engine.run(control(f"let k = {value}", 'echo "k = $&k"'), tmp_path)


@pytest.mark.spice
def test_run_with_missing_figure_fails(tmp_path):
    with pytest.raises(engine.SimulationError, match="gain_db not printed"):
        engine.run(probe(), tmp_path, names=("k", "gain_db"))


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(engine.SimulationError, match="can't start ngspice"):
        engine.run(probe(), tmp_path / "run")


def test_run_without_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(engine.SimulationError, match="can't find the kit"):
        engine.run(probe(), tmp_path / "run")


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------
@pytest.mark.spice
def test_bench_runs_at_a_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    corner = engine.corners(LIMITS)["ff"]
    (tmp_path / "load.spice").write_text(".subckt load a b\nRload a b {2*rsource}\n.ends load\n")
    (tmp_path / "bench.sp").write_text("\n".join([
        "load bench", "Vsupply a 0 {vdd}", "Xload a 0 load", ".control", "op",
        "let current_ma = -1e3*i(Vsupply)", 'echo "current_ma = $&current_ma"', ".endc", ".end"]) + "\n")

    figures = engine.run_bench(tmp_path / "bench.sp", corner, [tmp_path / "load.spice"], tmp_path / "positional")
    assert figures["current_ma"] == pytest.approx(1.2 / 100 * 1e3, rel=1e-6)
    assert engine.run_bench(tmp_path / "bench.sp", corner, [tmp_path / "load.spice"],
                            names=("current_ma",)) == figures
    with pytest.raises(engine.SimulationError, match="temp_c not printed"):
        engine.run_bench(tmp_path / "bench.sp", corner, [tmp_path / "load.spice"], tmp_path / "missing",
                         names=("current_ma", "temp_c"))


def test_missing_bench_fails(tmp_path):
    with pytest.raises(engine.SimulationError, match="can't read the bench"):
        engine.run_bench(tmp_path / "nothere.sp", engine.corners(LIMITS)["tt"], [])
