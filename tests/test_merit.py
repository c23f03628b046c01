# ---------------------------------------------------------------------------
# test_merit.py: figure of merit of eq. 4-22
# ---------------------------------------------------------------------------
import math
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
CASES  = Path(__file__).resolve().parent / "cases" / "merit"
VALUES = CASES / "values.csv"
LIMITS = CASES / "limits.toml"


def test_corner_figures_of_a_run():
    table = {name: (figures, power, merit) for name, figures, power, merit in corner_figures(VALUES, LIMITS)}
    assert list(table) == ["tt", "ss"]
    assert table["tt"][1] == pytest.approx(0.030)
    assert table["tt"][2] == pytest.approx(10.4, abs=0.05)
    # 1 mW at 0 dBm, gain 10, F - 1 = 1, 50 uA at 1.0 V
    assert table["ss"][2] == pytest.approx(1 * 10 / (1.0 * 0.05), rel=1e-4)


def replaced(tmp_path, old, new):
    path = tmp_path / "values.csv"
    text = VALUES.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("gain,ss,20,dB", "gain,ss,twenty,dB", "not a number"),
    ("iip3,ss,0,dBm", "iip3,ss,0,dB", "not dBm"),
    ("noise_figure,ss,3.0103,dB,layout\n", "", "no noise_figure at ss"),
    ("row,where,value,unit", "row,corner,value,unit", "no rows"),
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


def test_command_prints_a_table(capsys):
    assert main([str(VALUES), str(LIMITS)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].startswith("| tt |") and lines[2].endswith("| 10.39 |")
    assert main([str(VALUES)]) == 2
