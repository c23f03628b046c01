# ---------------------------------------------------------------------------
# test_benches.py: lna24 testbenches on stand-ins with hand values
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from khoret import engine, render

ROOT = Path(__file__).resolve().parents[1]

# typical corner of the locked limits file
PARAMS = {
    "vdd":        1.2,
    "rsource":    50.0,
    "cload":      100e-15,
    "fcenter":    2.44e9,
    "fband_low":  2.40e9,
    "fband_high": 2.48e9,
    "fstab_low":  1e9,
    "fstab_high": 10e9,
}
# Ccouple of the sp bench, and the source temperature of a noise figure
COUPLING = 10e-9
REFERENCE_KELVIN = 290.0


# ---------------------------------------------------------------------------
# Deck and run
# ---------------------------------------------------------------------------
def signoff_deck(text, temp, params):
    """The rendered deck as signoff runs it: its own title, .temp, and the
    parameters as .param lines both before and after the deck's body."""
    lines = text.splitlines()[1:]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise engine.SimulationError("the deck has no .end line")
    body = lines[:ends[-1]]
    values = [f".param {name}={float(value)!r}" for name, value in params.items()]
    header = [f"* run at test, {params['vdd']} V, {temp} C", f".temp {temp}", *values, ".include lna24.spice"]
    return "\n".join(header + body + values + [".end"]) + "\n"


def simulate(folder, bench, standin, names, temp=27, **changes):
    params = {**PARAMS, **changes}
    text = render.environment(ROOT / "benches").get_template(f"{bench}.sp.j2").render({})
    (folder / "lna24.spice").write_text(standin)
    return engine.run(signoff_deck(text, temp, params), folder, names=names)


def standin(*elements):
    return "\n".join([".subckt lna24 rf_in rf_out en vdd vss", *elements, ".ends lna24"]) + "\n"


# ---------------------------------------------------------------------------
# Hand calculations
# ---------------------------------------------------------------------------
def parallel(*impedances):
    return 1 / sum(1 / impedance for impedance in impedances)


def reflection(impedance, z0=PARAMS["rsource"]):
    return (impedance - z0) / (impedance + z0)


def db(value):
    return 20 * math.log10(abs(value))


def series(impedance):
    return ((1, impedance), (0, 1))


def shunt(admittance):
    return ((1, 0), (admittance, 1))


def cascade(*matrices):
    total = ((1, 0), (0, 1))
    for matrix in matrices:
        total = tuple(tuple(sum(total[i][k] * matrix[k][j] for k in range(2)) for j in range(2)) for i in range(2))
    return total


def two_port(omega, *core):
    """S-parameters of a core network, with the bench's load and coupling
    capacitor between it and port 2."""
    (a, b), (c, d) = cascade(*core, shunt(1j * omega * PARAMS["cload"]), series(1 / (1j * omega * COUPLING)))
    z0 = PARAMS["rsource"]
    denominator = a + b / z0 + c * z0 + d
    s11 = (a + b / z0 - c * z0 - d) / denominator
    s12 = 2 * (a * d - b * c) / denominator
    s21 = 2 / denominator
    s22 = (-a + b / z0 - c * z0 + d) / denominator
    return s11, s12, s21, s22


def rollett(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def omegas(low, high, points=4001):
    return [2 * math.pi * (low + (high - low) * index / (points - 1)) for index in range(points)]


def argmax(values):
    return max(range(len(values)), key=values.__getitem__)


def argmin(values):
    return min(range(len(values)), key=values.__getitem__)


# ---------------------------------------------------------------------------
# Stand-ins
# ---------------------------------------------------------------------------
# The divider hangs from en and the amplifier's transconductance follows
# v(en), so both read their hand values only when a bench drives en high.
DIVIDER = standin("Rtop     en     rf_out  10k",
                  "Rbottom  rf_out vss     10k",
                  "Rthrough rf_in  rf_out  1k")
AMPLIFIER = standin("Rin    rf_in   vss  1k",
                    "Cin    rf_in   vss  1p",
                    "Bpath  rf_out  vss  i = 1m*v(en)*v(rf_in)",
                    "Rout   rf_out  vss  1k")


def divider_bias(vdd):
    lower = parallel(10e3, 1e3 + PARAMS["rsource"])
    return vdd / (10e3 + lower) * 1e6, vdd * lower / (10e3 + lower)


def amplifier(omega):
    """Transconductance, input and output impedance of the amplifier."""
    return 1e-3 * PARAMS["vdd"], parallel(1e3, capacitor(1e-12)(omega)), parallel(1e3, capacitor(PARAMS["cload"])(omega))


def capacitor(capacitance):
    return lambda omega: 1 / (1j * omega * capacitance)


# ---------------------------------------------------------------------------
# dc
# ---------------------------------------------------------------------------
@pytest.mark.spice
@pytest.mark.parametrize("vdd", [1.2, 1.0])
def test_supply_current_of_resistor(tmp_path, vdd):
    result = simulate(tmp_path, "dc", standin("Rsupply vdd vss 10k", "Rout rf_out vss 1k"), ["idd_ua", "v_rf_out"], vdd=vdd)
    assert result["idd_ua"] == pytest.approx(vdd / 10e3 * 1e6, rel=1e-5)
    assert result["v_rf_out"] == pytest.approx(0, abs=1e-9)


@pytest.mark.spice
def test_output_bias_of_divider(tmp_path):
    idd, bias = divider_bias(1.2)
    result = simulate(tmp_path, "dc", DIVIDER, ["idd_ua", "v_rf_out"])
    assert result["idd_ua"] == pytest.approx(idd, rel=1e-5)
    assert result["v_rf_out"] == pytest.approx(bias, rel=1e-5)


# ---------------------------------------------------------------------------
# ac
# ---------------------------------------------------------------------------
@pytest.mark.spice
def test_gain_and_input_impedance_of_divider(tmp_path):
    omega = 2 * math.pi * PARAMS["fcenter"]
    lower = parallel(300, capacitor(PARAMS["cload"])(omega))
    gain = lower / (100 + lower)
    zin = 100 + lower

    result = simulate(tmp_path, "ac", standin("Rseries rf_in rf_out 100", "Rshunt rf_out vss 300"),
                      ["gain_db", "zin_re", "zin_im"])
    assert result["gain_db"] == pytest.approx(db(gain), abs=1e-4)
    assert result["zin_re"] == pytest.approx(zin.real, rel=1e-5)
    assert result["zin_im"] == pytest.approx(zin.imag, rel=1e-5)


@pytest.mark.spice
def test_gain_and_input_impedance_of_amplifier(tmp_path):
    transconductance, zin, zout = amplifier(2 * math.pi * PARAMS["fcenter"])
    result = simulate(tmp_path, "ac", AMPLIFIER, ["gain_db", "zin_re", "zin_im"])
    assert result["gain_db"] == pytest.approx(db(transconductance * zout), abs=1e-4)
    assert result["zin_re"] == pytest.approx(zin.real, rel=1e-5)
    assert result["zin_im"] == pytest.approx(zin.imag, rel=1e-5)


@pytest.mark.spice
def test_gain_without_input_voltage_fails(tmp_path):
    with pytest.raises(engine.SimulationError, match="divide"):
        simulate(tmp_path, "ac", standin("Vshort rf_in vss 0", "Rout rf_out vss 100"), ["gain_db"])


# ---------------------------------------------------------------------------
# noise
# ---------------------------------------------------------------------------
# matched 50 ohm T attenuator with a loss of 4 (6.02 dB)
LOSS = 4.0
ATTENUATOR = standin("Rarm1  rf_in  mid  16.6666667",
                     "Rleg   mid    vss  66.6666667",
                     "Rarm2  mid    rf_out 16.6666667")


@pytest.mark.spice
@pytest.mark.parametrize("temp", [125, 27])
def test_noise_figure_of_attenuator(tmp_path, temp):
    kelvin = temp + 273.15
    expected = 10 * math.log10(1 + (LOSS - 1) * kelvin / REFERENCE_KELVIN)
    source_at_die = 10 * math.log10(LOSS * kelvin / REFERENCE_KELVIN)

    result = simulate(tmp_path, "noise", ATTENUATOR, ["nf_db"], temp=temp)
    assert result["nf_db"] == pytest.approx(expected, abs=2e-3)
    assert abs(source_at_die - expected) > 0.03


# Rin's share of the noise figure is Rs/Rin at any frequency, Rout's share
# follows the source impedance at rf_in, which Cin makes vary.
@pytest.mark.spice
@pytest.mark.parametrize("temp, source", [(125, 50.0), (27, 50.0), (27, 75.0)])
def test_noise_figure_of_amplifier(tmp_path, temp, source):
    transconductance, zin, zout = amplifier(2 * math.pi * PARAMS["fcenter"])
    at_source = abs(parallel(source, zin))
    factor = 1 + (temp + 273.15) / REFERENCE_KELVIN * (source / 1e3 + source / (1e3 * transconductance ** 2 * at_source ** 2))

    result = simulate(tmp_path, "noise", AMPLIFIER, ["nf_db"], temp=temp, rsource=source)
    assert result["nf_db"] == pytest.approx(10 * math.log10(factor), abs=2e-3)


@pytest.mark.spice
def test_noise_figure_without_gain_fails(tmp_path):
    with pytest.raises(engine.SimulationError, match="exit code 1"):
        simulate(tmp_path, "noise", standin("Rin rf_in vss 50", "Rout rf_out vss 50"), ["nf_db"])


# ---------------------------------------------------------------------------
# sp: stability
# ---------------------------------------------------------------------------
# The lossy branch of each T turns from resistive to reactive across the
# sweep, so K and |delta| have their extremes at opposite ends for the two.
INDUCTIVE_T = standin("Rarm1  rf_in  mid     50",
                      "Rleg   mid    leg     100",
                      "Lleg   leg    vss     2n",
                      "Rarm2  mid    rf_out  50")
CAPACITIVE_T = standin("Rarm1  rf_in  arm     50",
                       "Carm1  arm    mid     1p",
                       "Rleg   mid    leg     100",
                       "Cleg   leg    vss     1p",
                       "Rarm2  mid    rf_out  50")


def inductive_t(omega):
    return series(50), shunt(1 / (100 + 1j * omega * 2e-9)), series(50)


def capacitive_t(omega):
    return series(50 + 1 / (1j * omega * 1e-12)), shunt(1 / (100 + 1 / (1j * omega * 1e-12))), series(50)


@pytest.mark.spice
@pytest.mark.parametrize("network, core, end", [(INDUCTIVE_T, inductive_t, -1), (CAPACITIVE_T, capacitive_t, 0)],
                         ids=["inductive", "capacitive"])
def test_stability_of_passive_t(tmp_path, network, core, end):
    sweep = [rollett(*two_port(omega, *core(omega))) for omega in omegas(PARAMS["fstab_low"], PARAMS["fstab_high"])]
    k = [point[0] for point in sweep]
    delta = [point[1] for point in sweep]
    extreme = range(len(sweep))[end]
    assert argmin(k) == extreme and argmax(delta) == extreme
    assert abs(k[0] - k[-1]) > 0.5 and abs(delta[0] - delta[-1]) > 0.04

    result = simulate(tmp_path, "sp", network, ["k_min", "delta_max"])
    assert result["k_min"] == pytest.approx(min(k), rel=1e-4)
    assert result["delta_max"] == pytest.approx(max(delta), rel=1e-4)


@pytest.mark.spice
def test_stability_without_reverse_path_fails(tmp_path):
    with pytest.raises(engine.SimulationError, match="divide"):
        simulate(tmp_path, "sp", standin("Rin rf_in vss 50", "Rout rf_out vss 50"), ["k_min"])


@pytest.mark.spice
def test_output_bias_under_ports(tmp_path):
    bias = divider_bias(1.2)[1]
    result = simulate(tmp_path, "sp", DIVIDER, ["v_rf_out_op"])
    assert result["v_rf_out_op"] == pytest.approx(bias, rel=1e-5)


# ---------------------------------------------------------------------------
# sp: input reflection for the real load
# ---------------------------------------------------------------------------
# A weak path to rf_out keeps S12 S21 from zero, where K has no value.
WEAK = 1e8


def band(impedance, source=PARAMS["rsource"]):
    return [db(reflection(impedance(omega), source)) for omega in omegas(PARAMS["fband_low"], PARAMS["fband_high"])]


@pytest.mark.spice
@pytest.mark.parametrize("resistance, source", [(100.0, 50.0), (20.0, 50.0), (100.0, 75.0)])
def test_reflection_of_resistor(tmp_path, resistance, source):
    gamma = band(lambda omega: parallel(resistance, WEAK + capacitor(PARAMS["cload"])(omega)), source)
    assert max(gamma) == pytest.approx(db((resistance - source) / (resistance + source)), abs=1e-3)

    result = simulate(tmp_path, "sp", standin(f"Rin rf_in vss {resistance}", f"Rweak rf_in rf_out {WEAK}"), ["s11_db"],
                      rsource=source)
    assert result["s11_db"] == pytest.approx(max(gamma), abs=1e-3)


@pytest.mark.spice
def test_reflection_takes_the_open_port(tmp_path):
    def loaded(load):
        return lambda omega: 30 + parallel(200, capacitor(PARAMS["cload"])(omega), load(omega))

    open_port = max(band(loaded(lambda omega: math.inf)))
    matched = max(band(loaded(lambda omega: 50 + capacitor(COUPLING)(omega))))
    shorted = max(band(loaded(capacitor(COUPLING))))

    result = simulate(tmp_path, "sp", standin("Rseries rf_in rf_out 30", "Rshunt rf_out vss 200"), ["s11_db"])
    assert result["s11_db"] == pytest.approx(open_port, abs=1e-3)
    assert abs(result["s11_db"] - matched) > 1
    assert abs(result["s11_db"] - shorted) > 1


@pytest.mark.spice
@pytest.mark.parametrize("element, impedance, edge", [
    ("Lin rf_leg vss 0.65n", lambda omega: 50 + 1j * omega * 0.65e-9, -1),
    ("Cin rf_leg vss 6.5p", lambda omega: 50 + 1 / (1j * omega * 6.5e-12), 0),
], ids=["rising", "falling"])
def test_reflection_worst_of_band(tmp_path, element, impedance, edge):
    def loaded(omega):
        return parallel(impedance(omega), WEAK + capacitor(PARAMS["cload"])(omega))

    gamma = band(loaded)
    assert argmax(gamma) == range(len(gamma))[edge]
    assert abs(gamma[0] - gamma[-1]) > 0.05
    outside = [db(reflection(loaded(omega))) for omega in omegas(PARAMS["fstab_low"], PARAMS["fstab_high"])]
    assert max(outside) > max(gamma) + 3

    result = simulate(tmp_path, "sp", standin("Rin rf_in rf_leg 50", element, f"Rweak rf_in rf_out {WEAK}"), ["s11_db"])
    assert result["s11_db"] == pytest.approx(max(gamma), abs=1e-3)
