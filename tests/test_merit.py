# ---------------------------------------------------------------------------
# test_merit.py: figure of merit of eq. 4-22
# ---------------------------------------------------------------------------
import math
import re
from pathlib import Path

import pytest

from khoret.merit import corner_figures, fom, main

# current-reuse LNA of the thesis's Table 4-3: 30 uW, NF 3.3 dB, gain 14.2 dB,
# IIP3 -11.6 dBm, FOM 10.4
THESIS = {"iip3_dbm": -11.6, "gain_db": 14.2, "nf_db": 3.3, "power_mw": 0.030}


def test_thesis_row():
    assert fom(**THESIS) == pytest.approx(10.4, abs=0.05)


def test_hand_value():
    # 0 dBm, 20 dB of voltage gain (10), F = 2, 1 mW
    assert fom(0.0, 20.0, 10 * math.log10(2), 1.0) == pytest.approx(10.0, rel=1e-12)


@pytest.mark.parametrize("name, change, sense", [
    ("iip3_dbm", 3.0, +1),
    ("gain_db", 6.0, +1),
    ("nf_db", 1.0, -1),
    ("power_mw", 0.030, -1),
])
def test_each_input_moves_it_the_right_way(name, change, sense):
    base = fom(**THESIS)
    moved = fom(**{**THESIS, name: THESIS[name] + change})
    assert (moved - base) * sense > 0


def test_gain_is_a_voltage_ratio():
    ratio = fom(**{**THESIS, "gain_db": THESIS["gain_db"] + 20}) / fom(**THESIS)
    assert ratio == pytest.approx(10, rel=1e-12)


def test_limits_of_noise_figure_and_power():
    assert fom(**{**THESIS, "nf_db": 1e-6}) > 0
    assert fom(**{**THESIS, "power_mw": 1e-9}) > 0
    with pytest.raises(ValueError, match="nf_db"):
        fom(**{**THESIS, "nf_db": 0.0})
    with pytest.raises(ValueError, match="power_mw"):
        fom(**{**THESIS, "power_mw": 0.0})


@pytest.mark.parametrize("value", [math.nan, math.inf, "3.3", None])
def test_garbled_input_fails(value):
    with pytest.raises(ValueError, match="finite number"):
        fom(**{**THESIS, "nf_db": value})


# ---------------------------------------------------------------------------
# Figures of a signoff run
# ---------------------------------------------------------------------------
CASES        = Path(__file__).resolve().parent / "cases" / "merit"
VALUES       = CASES / "values.csv"
LIMITS       = CASES / "limits.toml"
TEMPERATURES = CASES / "temperatures.csv"


def test_corner_figures_of_a_run():
    table = {name: (figures, power, merit) for name, figures, power, merit in corner_figures(VALUES, LIMITS)}
    assert list(table) == ["tt", "ss"]
    assert table["tt"][1] == pytest.approx(0.030)
    assert table["tt"][2] == pytest.approx(10.4, abs=0.05)
    # 1 mW at 0 dBm, gain 10, F - 1 = 1, 50 uA at 1.0 V
    assert table["ss"][2] == pytest.approx(1 * 10 / (1.0 * 0.05), rel=1e-4)


def replaced(tmp_path, old, new, source=VALUES):
    path = tmp_path / source.name
    text = source.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("gain,ss,20,dB", "gain,ss,twenty,dB", "not a number"),
    ("iip3,ss,0,dBm", "iip3,ss,0,dB", "not dBm"),
    ("noise_figure,ss,3.0103,dB,layout\n", "", "no noise_figure at ss"),
    ("row,where,value,unit", "row,corner,value,unit", "no rows"),
    ("gain,tt,14.2,dB,layout", "gain,tt,14.2,dB", "do not match the header"),
    ("gain,tt,14.2,dB,layout", "gain,tt,14.2,dB,layout,layout", "do not match the header"),
    ("gain,tt,14.2,dB,layout", "gain, ,14.2,dB,layout", "gain has no where"),
    ("gain,tt,14.2,dB,layout", "gain,tt,14.2,dB,", "gain at tt is on netlist ''"),
    ("gain,tt,14.2,dB,layout", "gain,tt,14.2,dB,Layout", "gain at tt is on netlist 'Layout'"),
    (",layout\n", ",schematic\n", "on the extracted netlist"),
])
def test_corner_figures_fail_on_a_garbled_run(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        corner_figures(replaced(tmp_path, old, new), LIMITS)


def test_corner_figures_fail_without_a_file(tmp_path):
    with pytest.raises(ValueError, match="can't read"):
        corner_figures(tmp_path / "values.csv", LIMITS)
    (tmp_path / "values.csv").write_text("")
    with pytest.raises(ValueError, match="no rows"):
        corner_figures(tmp_path / "values.csv", LIMITS)


# ---------------------------------------------------------------------------
# Extracted rows alone
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("new", [
    "gain,tt,30,dB,schematic\ngain,tt,14.2,dB,layout\n",
    "gain,tt,14.2,dB,layout\ngain,tt,30,dB,schematic\n",
])
def test_schematic_row_is_left_out(tmp_path, new):
    path = replaced(tmp_path, "gain,tt,14.2,dB,layout\n", new)
    table = {name: (figures, merit) for name, figures, _, merit in corner_figures(path, LIMITS)}
    assert table["tt"][0]["gain_db"] == 14.2
    assert table["tt"][1] == pytest.approx(10.4, abs=0.05)


@pytest.mark.parametrize("new", [
    "gain,tt,14.2,dB,layout\ngain,tt,14.2,dB,layout\n",
    "gain,tt,14.2,dB,layout\ngain,tt,30,dB,layout\n",
    "gain,tt,30,dB,layout\ngain,tt,14.2,dB,layout\n",
])
def test_repeated_row_fails(tmp_path, new):
    path = replaced(tmp_path, "gain,tt,14.2,dB,layout\n", new)
    with pytest.raises(ValueError, match=re.escape(f"{path}: gain at tt appears twice")):
        corner_figures(path, LIMITS)


def test_file_without_netlist_column_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text().replace(",netlist\n", "\n").replace(",layout\n", "\n"))
    with pytest.raises(ValueError, match=re.escape(f"{path}: no rows with the columns row, where, value, unit and netlist")):
        corner_figures(path, LIMITS)


# ---------------------------------------------------------------------------
# Temperature points
# ---------------------------------------------------------------------------
def limits_with_temperatures(tmp_path):
    path = tmp_path / "limits.toml"
    text = LIMITS.read_text()
    assert text.count("vdd  = 1.2\n") == 1 and text.count("vdd  = 1.0\n") == 1
    path.write_text(text.replace("vdd  = 1.2\n", "vdd  = 1.2\ntemp = 27\n").replace("vdd  = 1.0\n", "vdd  = 1.0\ntemp = 125\n"))
    return path


def test_corner_figures_at_own_temperature(tmp_path):
    table = {name: (figures, power, merit)
             for name, figures, power, merit in corner_figures(TEMPERATURES, limits_with_temperatures(tmp_path))}
    assert list(table) == ["tt", "ss"]
    assert table["tt"][0] == {"supply_ua": 25, "gain_db": 14.2, "nf_db": 3.3, "iip3_dbm": -11.6}
    assert table["tt"][2] == pytest.approx(10.4, abs=0.05)
    assert table["ss"][0] == {"supply_ua": 50, "gain_db": 20, "nf_db": 3.0103, "iip3_dbm": 0}
    assert table["ss"][2] == pytest.approx(1 * 10 / (1.0 * 0.05), rel=1e-4)


def test_own_temperature_as_a_decimal(tmp_path):
    path = replaced(tmp_path, "gain,tt temp=27,14.2", "gain,tt temp=27.0,14.2", TEMPERATURES)
    table = {name: figures for name, figures, _, _ in corner_figures(path, limits_with_temperatures(tmp_path))}
    assert table["tt"]["gain_db"] == 14.2


@pytest.mark.parametrize("old, new, message", [
    ("gain,tt temp=27,14.2", "gain,tt temp=27.1,14.2", "no gain at tt"),
    ("gain,tt temp=27,14.2", "gain,tt temp=hot,14.2", "temp of 'tt temp=hot' is not a number"),
    ("gain,tt temp=27,14.2", "gain,tt temp27,14.2", "can't read the condition 'temp27'"),
    ("iip3,tt,-11.6,dBm,layout\n", "iip3,tt,-11.6,dBm,layout\niip3,tt temp=27,-11,dBm,layout\n",
     "iip3 at tt appears twice"),
])
def test_temperature_points_fail_when_garbled(tmp_path, old, new, message):
    path = replaced(tmp_path, old, new, TEMPERATURES)
    with pytest.raises(ValueError, match=re.escape(message)):
        corner_figures(path, limits_with_temperatures(tmp_path))


def test_corner_without_temperature_takes_bare_rows_alone():
    with pytest.raises(ValueError, match="no gain, noise_figure, supply_current at tt"):
        corner_figures(TEMPERATURES, LIMITS)


def test_command_prints_a_table(capsys):
    assert main([str(VALUES), str(LIMITS)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].startswith("| tt |") and lines[2].endswith("| 10.39 |")
    assert main([str(VALUES)]) == 2
