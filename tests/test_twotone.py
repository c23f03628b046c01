# ---------------------------------------------------------------------------
# test_twotone.py: two-tone IIP3 measure and bench
# ---------------------------------------------------------------------------
import math
import random
import re
from pathlib import Path

import pytest

from khoret import engine, measure, render, twotone
from khoret.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SETTINGS = twotone.SETTINGS
STEPS = round(SETTINGS["window_s"] / SETTINGS["step_s"])
LOWER, UPPER = 243, 245
RSOURCE = 50.0
LOW, HIGH = SETTINGS["powers_dbm"]

# signoff takes any line of the post's output in this form as a figure
FIGURE = re.compile(r"[A-Za-z_]\w*\s*=\s*\S")


# ---------------------------------------------------------------------------
# Hand values
# ---------------------------------------------------------------------------
def emf(power_dbm, rsource=RSOURCE):
    return math.sqrt(8 * rsource * 1e-3 * 10 ** (power_dbm / 10))


def intercept_dbm(amplitude_squared, rsource=RSOURCE):
    """Available power of a source whose EMF amplitude squared is given."""
    return 10 * math.log10(amplitude_squared / (8 * rsource) / 1e-3)


def cubic_intercept_dbm(a1, a3):
    """IIP3 of y = a1 x + a3 x^3 with x the source EMF."""
    return intercept_dbm(4 * a1 / (3 * abs(a3)))


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------
def grid():
    return [SETTINGS["settle_s"] + index * SETTINGS["step_s"] for index in range(STEPS + 1)]


def tones(index, amplitudes):
    """Sum of cosines at whole-period bins, amplitudes by bin, with a phase
    of its own for each bin."""
    return sum(amplitude * math.cos(2 * math.pi * cycles * index / STEPS + 0.1 * cycles)
               for cycles, amplitude in amplitudes.items())


def cubic_wave(power, a1, a3, drift=0.0):
    """Output of an ideal cubic on a 0.44 V bias, with a creep of the given
    size and a 100 ns time constant."""
    amplitude = emf(power)
    values = []
    for index, time in enumerate(grid()):
        source = tones(index, {LOWER: amplitude, UPPER: amplitude})
        values.append(0.44 + drift * math.exp(-time / 100e-9) + a1 * source + a3 * source ** 3)
    return values


def product_wave(power, gain, lower_im3, upper_im3, floor=0.0, seed=1):
    """Tones of the given gain and IM3 products of the given coefficient
    times the EMF cubed, with a beat, and noise of RMS floor."""
    amplitude = emf(power)
    noise = random.Random(seed)
    amplitudes = {2: 1e-3, LOWER: gain * amplitude, UPPER: gain * amplitude,
                  2 * LOWER - UPPER: lower_im3 * amplitude ** 3, 2 * UPPER - LOWER: upper_im3 * amplitude ** 3}
    return [0.44 + tones(index, amplitudes) + noise.gauss(0, floor) for index in range(STEPS + 1)]


def write_source(folder, index, **changes):
    power = SETTINGS["powers_dbm"][index - 1]
    row = {"lower_periods": LOWER, "upper_periods": UPPER, "lower_fraction": 0.0, "upper_fraction": 0.0,
           "rsource": RSOURCE, "emf": emf(power), "points": STEPS + 1, **changes}
    text = " ".join(f"{float(row[name]):.12g}" for name in twotone.SOURCE_COLUMNS)
    (folder / f"iip3_source_{index}.txt").write_text(text + "\n")


def write_wave(folder, index, values, times=None):
    rows = zip(times or grid(), values)
    (folder / f"iip3_wave_{index}.txt").write_text("".join(f" {time:.10e}  {value:.10e} \n" for time, value in rows))


def write_run(folder, waves):
    """Both runs of the deck, from a wave function of the power."""
    for index, power in enumerate(SETTINGS["powers_dbm"], 1):
        write_source(folder, index)
        write_wave(folder, index, waves(power))
    return folder


def fails(folder, match, settings=SETTINGS):
    with pytest.raises(MeasureError, match=match) as caught:
        twotone.measure_iip3(folder, settings)
    assert not FIGURE.search(str(caught.value))


# a compressive cubic with its intercept at -12 dBm
A1 = 4.0
A3 = -4 * A1 / (3 * emf(-12.0) ** 2)


@pytest.fixture
def cubic_run(tmp_path):
    return write_run(tmp_path, lambda power: cubic_wave(power, A1, A3))


# ---------------------------------------------------------------------------
# Intercept of an ideal cubic
# ---------------------------------------------------------------------------
def test_available_power_of_source():
    assert twotone.available_dbm(2e-3, 50.0) == pytest.approx(-50.0, abs=1e-9)
    assert twotone.available_dbm(emf(-45.0, 75.0), 75.0) == pytest.approx(-45.0, abs=1e-9)


def test_intercept_of_cubic(cubic_run):
    assert cubic_intercept_dbm(A1, A3) == pytest.approx(-12.0, abs=1e-9)
    figures = twotone.measure_iip3(cubic_run)
    assert figures["iip3_lower_dbm"] == pytest.approx(-12.0, abs=0.01)
    assert figures["iip3_upper_dbm"] == pytest.approx(-12.0, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(-12.0, abs=0.01)
    for side in ("lower", "upper"):
        assert figures[f"iip3_fund_slope_{side}"] == pytest.approx(1, abs=0.002)
        assert figures[f"iip3_im3_slope_{side}"] == pytest.approx(3, abs=0.002)


@pytest.mark.parametrize("a1, a3, shift_db", [
    (2 * A1, A3,     10 * math.log10(2)),
    (A1,     4 * A3, -10 * math.log10(4)),
    (A1,     -A3,    0.0),
], ids=["double_gain", "four_a3", "expansive"])
def test_intercept_follows_the_cubic(tmp_path, a1, a3, shift_db):
    expected = cubic_intercept_dbm(a1, a3)
    assert expected == pytest.approx(-12.0 + shift_db, abs=1e-9)

    figures = twotone.measure_iip3(write_run(tmp_path, lambda power: cubic_wave(power, a1, a3)))
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.01)


def test_creep_of_the_bias_is_fitted_out(tmp_path):
    # 0.5 mV from the start of the deck falls by 0.12 mV across the window
    write_run(tmp_path, lambda power: cubic_wave(power, A1, A3, drift=0.5e-3))
    assert twotone.measure_iip3(tmp_path)["iip3_dbm"] == pytest.approx(-12.0, abs=0.01)

    # without the quadratic the creep leaks into the IM3 bins
    with pytest.raises(MeasureError, match="IM3 product rises"):
        twotone.measure_iip3(tmp_path, dict(SETTINGS, drift_degree=0))


# ---------------------------------------------------------------------------
# Worst side
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("lower_im3, upper_im3, worst", [(40.0, 10.0, "lower"), (10.0, 40.0, "upper")])
def test_worst_side_of_products(tmp_path, lower_im3, upper_im3, worst):
    gain = 4.0
    write_run(tmp_path, lambda power: product_wave(power, gain, lower_im3, upper_im3))
    figures = twotone.measure_iip3(tmp_path)

    lower = intercept_dbm(gain / lower_im3)
    upper = intercept_dbm(gain / upper_im3)
    assert abs(lower - upper) > 5
    assert figures["iip3_lower_dbm"] == pytest.approx(lower, abs=0.01)
    assert figures["iip3_upper_dbm"] == pytest.approx(upper, abs=0.01)
    assert figures["iip3_dbm"] == figures[f"iip3_{worst}_dbm"]


def levels(fund_slope=(1.0, 1.0), im3_slope=(3.0, 3.0), im3=(-120.0, -121.0)):
    """Product levels at the two powers with the given slopes on the lower
    and upper side."""
    rise = HIGH - LOW
    low = {"fund_lower": -43.6, "fund_upper": -43.7, "im3_lower": im3[0], "im3_upper": im3[1]}
    high = {"fund_lower": low["fund_lower"] + fund_slope[0] * rise,
            "fund_upper": low["fund_upper"] + fund_slope[1] * rise,
            "im3_lower": low["im3_lower"] + im3_slope[0] * rise,
            "im3_upper": low["im3_upper"] + im3_slope[1] * rise}
    return [low, high]


@pytest.mark.parametrize("im3, worst", [((-120.0, -121.0), "lower"), ((-121.0, -120.0), "upper")])
def test_worst_side_of_levels(im3, worst):
    figures = twotone.intercepts((LOW, HIGH), levels(im3=im3))
    assert figures["iip3_dbm"] == pytest.approx(figures[f"iip3_{worst}_dbm"])
    assert figures["iip3_dbm"] < max(figures["iip3_lower_dbm"], figures["iip3_upper_dbm"]) - 0.4
    assert figures["iip3_lower_dbm"] == pytest.approx(LOW + (-43.6 - im3[0]) / 2)
    assert figures["iip3_upper_dbm"] == pytest.approx(LOW + (-43.7 - im3[1]) / 2)


# ---------------------------------------------------------------------------
# Slope limits
# ---------------------------------------------------------------------------
FUND = SETTINGS["fund_slope_within"]
IM3 = SETTINGS["im3_slope_within"]


@pytest.mark.parametrize("side", [0, 1], ids=["lower", "upper"])
@pytest.mark.parametrize("kind, nominal, within, match", [
    ("fund_slope", 1.0, FUND, "tone rises"),
    ("im3_slope",  3.0, IM3,  "IM3 product rises"),
], ids=["fund", "im3"])
@pytest.mark.parametrize("sign", [1, -1], ids=["steep", "shallow"])
def test_slope_limits(side, kind, nominal, within, match, sign):
    def slopes(value):
        pair = [nominal, nominal]
        pair[side] = value
        return {kind: tuple(pair)}

    inside = twotone.intercepts((LOW, HIGH), levels(**slopes(nominal + sign * (within - 1e-3))))
    name = f"iip3_{kind}_{('lower', 'upper')[side]}"
    assert inside[name] == pytest.approx(nominal + sign * (within - 1e-3))

    with pytest.raises(MeasureError, match=match) as caught:
        twotone.intercepts((LOW, HIGH), levels(**slopes(nominal + sign * (within + 1e-3))))
    assert not FIGURE.search(str(caught.value))


def test_compressed_cubic_fails(tmp_path):
    a3 = -4 * A1 / (3 * emf(-40.0) ** 2)
    fails(write_run(tmp_path, lambda power: cubic_wave(power, A1, a3)), "tone rises")


def test_products_at_a_noise_floor_fail(tmp_path):
    # 1 nV of noise lies some 50 dB above the products in their bins, and is
    # the same at both powers
    fails(write_run(tmp_path, lambda power: product_wave(power, 4.0, 1e-6, 1e-6, floor=1e-9)), "IM3 product rises")


def test_powers_must_rise():
    with pytest.raises(MeasureError, match="two rising ones"):
        twotone.intercepts((HIGH, LOW), levels())


# ---------------------------------------------------------------------------
# Source checks
# ---------------------------------------------------------------------------
POWER = SETTINGS["power_within_db"]
FRACTION = SETTINGS["fraction_within"]


@pytest.mark.parametrize("changes, passes", [
    ({"emf": emf(LOW + POWER * 0.9)},     True),
    ({"emf": emf(LOW + POWER * 1.1)},     False),
    ({"emf": emf(LOW - POWER * 1.1)},     False),
    ({"lower_fraction": FRACTION * 0.9},  True),
    ({"lower_fraction": -FRACTION * 1.1}, False),
    ({"upper_fraction": FRACTION * 1.1},  False),
    ({"points": STEPS + 2},               False),
], ids=["power_inside", "power_high", "power_low", "fraction_inside", "lower_fraction", "upper_fraction",
        "step_cut"])
def test_source_limits(cubic_run, changes, passes):
    write_source(cubic_run, 1, **changes)
    if passes:
        assert twotone.measure_iip3(cubic_run)["iip3_dbm"] == pytest.approx(-12.0, abs=0.01)
    else:
        fails(cubic_run, "applied|off a whole number|cut its step")


@pytest.mark.parametrize("changes, match", [
    ({"upper_periods": 247}, "bins apart"),
    ({"lower_periods": 3, "upper_periods": 5}, "do not fit"),
    ({"emf": 0.0}, "no available power"),
    ({"rsource": -50.0}, "no available power"),
], ids=["spacing", "low_tones", "no_emf", "negative_source"])
def test_source_that_does_not_fit_fails(cubic_run, changes, match):
    write_source(cubic_run, 2, **changes)
    fails(cubic_run, match)


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["iip3_wave_1.txt", "iip3_wave_2.txt", "iip3_source_1.txt", "iip3_source_2.txt"])
@pytest.mark.parametrize("text, match", [
    (None,                 "can't read"),
    ("",                   "holds no data"),
    ("1.0e-07 garbled\n",  "columns|not a number"),
], ids=["missing", "empty", "garbled"])
def test_missing_empty_or_garbled_file_fails(cubic_run, name, text, match):
    path = cubic_run / name
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    fails(cubic_run, match)


@pytest.mark.parametrize("line, match", [
    (" 1.5e-07  nan \n",          "not finite"),
    (" 1.5e-07  0.44  0.44 \n",   "3 columns"),
    (" 1.5e-07  0,44 \n",         "not a number"),
], ids=["nan", "columns", "comma"])
def test_garbled_line_in_a_wave_fails(cubic_run, line, match):
    path = cubic_run / "iip3_wave_2.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[STEPS // 2] = line
    path.write_text("".join(lines))
    fails(cubic_run, match)


def test_two_rows_of_source_fail(cubic_run):
    path = cubic_run / "iip3_source_1.txt"
    path.write_text(path.read_text() * 2)
    fails(cubic_run, "2 rows")


@pytest.mark.parametrize("cut", [1, STEPS // 2], ids=["last_sample", "half"])
def test_short_wave_fails(cubic_run, cut):
    path = cubic_run / "iip3_wave_1.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-cut]))
    fails(cubic_run, "samples, expected")


@pytest.mark.parametrize("shift, passes", [(0.9e-3, True), (1.1e-3, False)], ids=["inside", "outside"])
def test_sample_off_the_grid(cubic_run, shift, passes):
    times = grid()
    times[STEPS // 3] += shift * SETTINGS["step_s"]
    write_wave(cubic_run, 1, cubic_wave(LOW, A1, A3), times)
    if passes:
        assert twotone.measure_iip3(cubic_run)["iip3_dbm"] == pytest.approx(-12.0, abs=0.01)
    else:
        fails(cubic_run, "off the grid")


def test_window_from_the_wrong_start_fails(cubic_run):
    times = [time + SETTINGS["step_s"] for time in grid()]
    write_wave(cubic_run, 2, cubic_wave(HIGH, A1, A3), times)
    fails(cubic_run, "off the grid")


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
def test_command_prints_figures(cubic_run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(cubic_run))
    assert measure.main(["iip3"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["iip3_dbm"]) == pytest.approx(-12.0, abs=0.01)
    assert set(printed) == set(twotone.measure_iip3(cubic_run))


def test_command_failure_prints_no_figure(cubic_run, monkeypatch, capsys):
    (cubic_run / "iip3_wave_2.txt").write_text(" 1.0e-07  garbled \n")
    monkeypatch.setenv("SIGNOFF_DIR", str(cubic_run))
    assert measure.main(["iip3"]) == 1
    captured = capsys.readouterr()
    assert "not a number" in captured.err
    assert not any(FIGURE.search(line) for line in (captured.out + captured.err).splitlines())


# ---------------------------------------------------------------------------
# Bench on a behavioural cubic
# ---------------------------------------------------------------------------
# The stand-in takes v(rf_in), which is half the EMF when Rin matches the
# source, so its intercept in EMF is twice that of the cubic in v(rf_in).
PARAMS = {"vdd": 1.2, "rsource": RSOURCE, "cload": 100e-15, "fcenter": 2.44e9}


def cubic_standin(a1, a3, rin):
    return "\n".join([".subckt lna24 rf_in rf_out en vdd vss",
                      f"Rin    rf_in   vss  {rin}",
                      f"Bcubic rf_out  vss  v = {a1!r}*v(rf_in) + {a3!r}*v(rf_in)*v(rf_in)*v(rf_in)",
                      ".ends lna24"]) + "\n"


def run_bench(folder, standin):
    text = render.environment(ROOT / "benches").get_template("iip3.sp.j2").render(measure.settings())
    lines = text.splitlines()[1:]
    header = ["* iip3 at test", *(f".param {name}={value!r}" for name, value in PARAMS.items()), ".include lna24.spice"]
    (folder / "lna24.spice").write_text(standin)
    engine.run("\n".join(header + lines) + "\n", folder)
    return twotone.measure_iip3(folder)


# a cubic in v(rf_in) with its intercept at -12 dBm, in EMF
BENCH_A3 = -16 * A1 / (3 * emf(-12.0) ** 2)


@pytest.mark.spice
def test_bench_on_matched_cubic(tmp_path):
    expected = intercept_dbm(4 * 4 * A1 / (3 * abs(BENCH_A3)))
    assert expected == pytest.approx(-12.0, abs=1e-9)

    figures = run_bench(tmp_path, cubic_standin(A1, BENCH_A3, RSOURCE))
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.05)
    assert figures["iip3_upper_dbm"] == pytest.approx(expected, abs=0.05)


@pytest.mark.spice
def test_bench_on_open_cubic_reads_6_db_lower(tmp_path):
    # with rf_in open, v(rf_in) is the whole EMF, so the matched value is wrong
    matched = intercept_dbm(4 * 4 * A1 / (3 * abs(BENCH_A3)))
    figures = run_bench(tmp_path, cubic_standin(A1, BENCH_A3, 1e9))
    assert figures["iip3_dbm"] == pytest.approx(matched - 20 * math.log10(2), abs=0.05)
    assert abs(figures["iip3_dbm"] - matched) > 5


@pytest.mark.spice
def test_bench_on_linear_standin_fails(tmp_path):
    with pytest.raises(MeasureError, match="IM3 product rises|nothing at bin"):
        run_bench(tmp_path, cubic_standin(A1, 0.0, RSOURCE))


@pytest.mark.spice
def test_bench_on_compressed_cubic_fails(tmp_path):
    a3 = -16 * A1 / (3 * emf(-40.0) ** 2)
    with pytest.raises(MeasureError, match="tone rises"):
        run_bench(tmp_path, cubic_standin(A1, a3, RSOURCE))
